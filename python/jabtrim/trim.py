"""Production trim procedure for jabtrim."""

CODES = 32
MIDDLE_CODE = 16

# Zero-TC voltage and step of the typical corner, from
# `python3 -m jabtrim.trim_bench --characterise` at tt (see the README), and
# VBE as the trim bench reads it through the test pin at tt.
V_STAR = 1.2279
VBE_TYP = 0.66022
STEP_V = 3.88e-3

# Change of the zero-TC voltage per volt of VBE, from the same run with the
# bipolar models at their two corners (V* 1.22134 and 1.23284 V at VBE 0.66871
# and 0.65458 V). Trimming R4 also scales the VBE term, so a part with a high
# VBE has a lower V*.
V_STAR_PER_VBE = -0.814


def part_v_star(vbe_v, v_star=V_STAR, vbe_typ=VBE_TYP, slope=V_STAR_PER_VBE):
    """Zero-TC voltage of one part, from its VBE read at 27 C."""
    if vbe_v != vbe_v or not 0.3 < vbe_v < 1.0:
        raise ValueError(f"no valid VBE reading: {vbe_v}")
    return v_star + slope * (vbe_v - vbe_typ)


def pick_code(reading_v, v_star=V_STAR, step_v=STEP_V, middle=MIDDLE_CODE):
    """Code whose VREF lies nearest V*, from a reading at the middle code."""
    if not step_v > 0:
        raise ValueError(f"trim step must be positive, got {step_v}")
    if reading_v != reading_v or reading_v <= 0:
        raise ValueError(f"no valid VREF reading: {reading_v}")
    code = middle + round((v_star - reading_v) / step_v)
    return min(max(code, 0), CODES - 1)


def box_tc_ppm(temps_c, vref_v, v_nominal=None):
    """Box-method temperature coefficient in ppm/C."""
    if len(temps_c) != len(vref_v) or len(temps_c) < 2:
        raise ValueError("temperature sweep needs matching lists of two or more points")
    span = max(temps_c) - min(temps_c)
    if span <= 0:
        raise ValueError("temperature sweep has no span")
    if v_nominal is None:
        v_nominal = sum(vref_v) / len(vref_v)
    if not v_nominal > 0:
        raise ValueError(f"nominal VREF must be positive, got {v_nominal}")
    return (max(vref_v) - min(vref_v)) / (v_nominal * span) * 1e6


def range_pct(v_low, v_middle, v_high):
    """Smaller of the downward and upward trim reach, in percent of the middle code."""
    if not v_middle > 0:
        raise ValueError(f"VREF at the middle code must be positive, got {v_middle}")
    down = v_middle - v_low
    up = v_high - v_middle
    return min(down, up) / v_middle * 100


def zero_tc_voltage(codes, vref_27_v, slopes_v_per_c):
    """VREF at 27 C where the slope crosses zero, interpolated between codes."""
    points = sorted(zip(codes, vref_27_v, slopes_v_per_c))
    for (_, v0, s0), (_, v1, s1) in zip(points, points[1:]):
        if s0 == 0:
            return v0
        if (s0 < 0) != (s1 < 0):
            return v0 + (v1 - v0) * s0 / (s0 - s1)
    if points and points[-1][2] == 0:
        return points[-1][1]
    raise ValueError("the slope does not cross zero within the codes given")
