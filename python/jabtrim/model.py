"""Error model of the jabtrim core."""

from dataclasses import dataclass, replace

import numpy as np
from scipy.interpolate import CubicSpline

from . import trim

BOLTZMANN_V_PER_K = 8.617333e-5
KELVIN = 273.15
TRIM_TEMP_C = 27
BIPOLARS = ("q1", "q2", "q3", "q4", "q5")
RESISTORS = ("r1", "r2", "r3", "r4_fixed", "r5")
TRIM_BITS = 5

# Temperatures at which the device spreads are read; a spread in between is
# the quadratic through these three
SPREAD_TEMPS = (-40.0, 27.0, 85.0)

# Fixed point of the core's two loops: stop when no current moves by more
# than this share, and fail after the count
SOLVE_TOLERANCE = 1e-12
SOLVE_ITERATIONS = 400


def thermal_voltage(temp_c):
    """kT/q in volts."""
    return BOLTZMANN_V_PER_K * (np.asarray(temp_c, dtype=float) + KELVIN)


def junction_voltage(block_vbe, slope, current, block_current, area=1.0):
    """VBE of a device at a current, from its block reading and its slope per e-fold of current."""
    return block_vbe + slope * np.log(current / block_current) - slope * np.log(area)


def ideal_vref(vbe, delta_vbe, k_ratio, r4_r5):
    """VREF of the ideal core, (1 + R4/R5) VBE + 4 K delta-VBE."""
    return (1 + r4_r5) * vbe + 4 * k_ratio * delta_vbe


def offset_gains(junction_resistance, r1, r2, r3, r4, r5):
    """Gains from A1's and A2's input offsets to VREF, with unit mirrors.

    junction_resistance is dVBE/dI of one junction at the unit current. The
    offsets move the stack currents, and both stacks' VBE follow, so the
    gains differ from the plain resistor ratios.
    """
    r = junction_resistance
    vbe_gain = 1 + r4 / r5
    stack_a = vbe_gain * r + r4
    denominator = ((r1 - 2 * r) * (r2 + r3) + 4 * r * r3) / (2 * r2)
    gain_a1 = -stack_a / denominator
    gain_a2 = vbe_gain + stack_a * (r1 + 2 * r) / (2 * r2 * denominator)
    return gain_a1, gain_a2


def box_tc_ppm(temps_c, vref_v, v_nominal):
    """Box-method TC of each row of vref_v, in ppm/C, against each row's v_nominal."""
    vref_v = np.atleast_2d(vref_v)
    span = np.ptp(np.asarray(temps_c, dtype=float))
    if not span > 0:
        raise ValueError("temperature sweep has no span")
    return np.ptp(vref_v, axis=1) / (np.asarray(v_nominal) * span) * 1e6


def through_three(values, temps_c, at_c=SPREAD_TEMPS):
    """Quadratic through values at three temperatures, evaluated at temps_c (last axis)."""
    values = np.asarray(values, dtype=float)
    temps_c = np.asarray(temps_c, dtype=float)
    t0, t1, t2 = at_c
    weights = (
        (temps_c - t1) * (temps_c - t2) / ((t0 - t1) * (t0 - t2)),
        (temps_c - t0) * (temps_c - t2) / ((t1 - t0) * (t1 - t2)),
        (temps_c - t0) * (temps_c - t1) / ((t2 - t0) * (t2 - t1)),
    )
    return sum(values[..., i, None] * weights[i] for i in range(3))


def ladder_resistance(ladder, code, bit_errors=None):
    """Ladder resistance at each code, each bit's segment off by its relative error."""
    codes = np.asarray(code)
    if np.any((codes < 0) | (codes >= ladder.shape[0])):
        raise ValueError(f"trim code outside 0 to {ladder.shape[0] - 1}")
    resistance = ladder[codes]
    if bit_errors is not None:
        for bit in range(TRIM_BITS):
            segment = ladder[1 << bit] - ladder[0]
            on = ((codes >> bit) & 1)[..., None]
            resistance = resistance + on * segment * bit_errors[..., bit, None]
    return resistance


def integrated_noise(frequency, density, low, high):
    """RMS of a noise density from low to high, taken as a power law between points."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    if np.any(np.diff(frequency) <= 0) or np.any(power <= 0):
        raise ValueError("spectrum must have rising frequencies and positive density")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    f, p = frequency[inside], power[inside]
    ratio = f[1:] / f[:-1]
    slope = np.log(p[1:] / p[:-1]) / np.log(ratio)
    flat = np.isclose(slope, -1)
    area = np.where(
        flat,
        p[:-1] * f[:-1] * np.log(ratio),
        p[:-1] * f[:-1] / np.where(flat, 1, slope + 1) * (ratio ** (slope + 1) - 1),
    )
    return float(np.sqrt(area.sum()))


def spot_density(frequency, density, at_hz):
    """Noise density at one frequency, interpolated on log scales."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise ValueError(f"{at_hz:g} Hz is outside the spectrum")
    return float(np.exp(np.interp(np.log(at_hz), np.log(frequency), np.log(density))))


@dataclass
class Blocks:
    """Block readings over temperature, each array along temps_c."""

    temps_c: np.ndarray
    resistors: dict
    ladder: np.ndarray
    vbe: dict
    vbe_slope: dict
    unit_current: np.ndarray
    mirror_a: np.ndarray
    mirror_y: np.ndarray
    offset_a1: np.ndarray
    offset_a2: np.ndarray

    def at(self, temps_c):
        """The same readings at other temperatures, by cubic spline."""
        temps_c = np.asarray(temps_c, dtype=float)
        low, high = self.temps_c[0], self.temps_c[-1]
        if np.any(temps_c < low - 1e-9) or np.any(temps_c > high + 1e-9):
            raise ValueError(f"block readings cover {low:g} to {high:g} C only")

        def spline(values):
            return CubicSpline(self.temps_c, values, axis=-1)(temps_c)

        return Blocks(
            temps_c=temps_c,
            resistors={name: spline(values) for name, values in self.resistors.items()},
            ladder=spline(self.ladder),
            vbe={name: spline(values) for name, values in self.vbe.items()},
            vbe_slope={name: spline(values) for name, values in self.vbe_slope.items()},
            unit_current=spline(self.unit_current),
            mirror_a=spline(self.mirror_a),
            mirror_y=spline(self.mirror_y),
            offset_a1=spline(self.offset_a1),
            offset_a2=spline(self.offset_a2),
        )

    def check(self):
        """Refuse readings that are missing, not finite or of the wrong sign."""
        count = len(self.temps_c)
        arrays = {
            "unit current": self.unit_current, "A1 offset": self.offset_a1, "A2 offset": self.offset_a2,
            "mirror a": self.mirror_a, "mirror y": self.mirror_y,
            **{f"resistor {name}": values for name, values in self.resistors.items()},
            **{f"VBE {name}": values for name, values in self.vbe.items()},
            **{f"VBE slope {name}": values for name, values in self.vbe_slope.items()},
        }
        missing = (set(RESISTORS) - set(self.resistors)) | (set(BIPOLARS) - set(self.vbe)) \
            | (set(BIPOLARS) - set(self.vbe_slope))
        if missing:
            raise ValueError(f"block readings lack {', '.join(sorted(missing))}")
        for name, values in arrays.items():
            values = np.asarray(values)
            if values.shape != (count,) or not np.all(np.isfinite(values)):
                raise ValueError(f"{name}: {count} finite readings expected")
        if self.ladder.shape != (2 ** TRIM_BITS, count) or not np.all(np.isfinite(self.ladder)):
            raise ValueError(f"ladder: {2 ** TRIM_BITS} codes of {count} finite readings expected")
        positive = {"unit current": self.unit_current, "mirror a": self.mirror_a, "mirror y": self.mirror_y,
                    **{f"resistor {name}": values for name, values in self.resistors.items()},
                    **{f"VBE {name}": values for name, values in self.vbe.items()},
                    **{f"VBE slope {name}": values for name, values in self.vbe_slope.items()}}
        for name, values in positive.items():
            if not np.all(np.asarray(values) > 0):
                raise ValueError(f"{name} must be positive")
        if np.any(self.ladder < 0):
            raise ValueError("ladder resistance must not be negative")


@dataclass
class DeviceSpread:
    """Figures that move with independent threshold and current-factor draws of devices.

    vt_coefficient and beta_coefficient have the shape (figures, devices, 3):
    the change of each figure per volt of threshold shift and per unit of
    relative current-factor error, at SPREAD_TEMPS.
    """

    vt_sigma: np.ndarray
    beta_sigma: np.ndarray
    vt_coefficient: np.ndarray
    beta_coefficient: np.ndarray

    def draw(self, rng, count):
        """Each figure at SPREAD_TEMPS for count draws, shape (figures, count, 3)."""
        devices = len(self.vt_sigma)
        vt = rng.standard_normal((count, devices)) * self.vt_sigma
        beta = rng.standard_normal((count, devices)) * self.beta_sigma
        return (np.einsum("nd,fdt->fnt", vt, self.vt_coefficient)
                + np.einsum("nd,fdt->fnt", beta, self.beta_coefficient))

    def sigma(self):
        """Standard deviation of each figure at SPREAD_TEMPS, shape (figures, 3)."""
        return np.sqrt(np.einsum("d,fdt->ft", self.vt_sigma ** 2, self.vt_coefficient ** 2)
                       + np.einsum("d,fdt->ft", self.beta_sigma ** 2, self.beta_coefficient ** 2))


@dataclass
class Spreads:
    """Mismatch of each model input: mean and sigma of relative errors, or device spreads."""

    area: dict
    resistors: dict
    ladder_bits: np.ndarray
    offset_a1: DeviceSpread
    offset_a2: DeviceSpread
    mirror: DeviceSpread


@dataclass
class Mismatch:
    """Drawn errors of count parts; offsets and mirror errors at SPREAD_TEMPS."""

    area: dict
    resistors: dict
    ladder_bits: np.ndarray
    offset_a1: np.ndarray
    offset_a2: np.ndarray
    mirror_a: np.ndarray
    mirror_y: np.ndarray

    @property
    def count(self):
        return len(self.ladder_bits)


def draw_mismatch(spreads, count, seed):
    """count parts drawn from the spreads with a fixed seed."""
    rng = np.random.default_rng(seed)
    area = {name: mean + sigma * rng.standard_normal(count) for name, (mean, sigma) in spreads.area.items()}
    resistors = {name: mean + sigma * rng.standard_normal(count)
                 for name, (mean, sigma) in spreads.resistors.items()}
    means, sigmas = spreads.ladder_bits[:, 0], spreads.ladder_bits[:, 1]
    ladder_bits = means + sigmas * rng.standard_normal((count, TRIM_BITS))
    offset_a1 = spreads.offset_a1.draw(rng, count)[0]
    offset_a2 = spreads.offset_a2.draw(rng, count)[0]
    mirror_a, mirror_y = spreads.mirror.draw(rng, count)
    return Mismatch(area, resistors, ladder_bits, offset_a1, offset_a2, mirror_a, mirror_y)


@dataclass
class CoreParameters:
    """Everything the core's equations take, as arrays that broadcast together."""

    temps_c: np.ndarray
    vbe: dict
    vbe_slope: dict
    block_current: np.ndarray
    area: dict
    r1: np.ndarray
    r2: np.ndarray
    r3: np.ndarray
    r4: np.ndarray
    r5: np.ndarray
    mirror_a: np.ndarray
    mirror_y: np.ndarray
    offset_a1: np.ndarray
    offset_a2: np.ndarray


def core_parameters(blocks, code, mismatch=None):
    """Parameters of the core at the temperatures of blocks, at one code or one code a part."""
    temps = blocks.temps_c
    if mismatch is None:
        bit_errors = None
        area = {name: 1.0 for name in BIPOLARS}
        errors = {name: 0.0 for name in RESISTORS}
        offset_a1, offset_a2 = blocks.offset_a1, blocks.offset_a2
        mirror_a, mirror_y = blocks.mirror_a, blocks.mirror_y
    else:
        def column(values):
            return np.asarray(values)[:, None]

        bit_errors = mismatch.ladder_bits
        area = {name: column(mismatch.area[name]) for name in BIPOLARS}
        errors = {name: column(mismatch.resistors[name]) for name in RESISTORS}
        offset_a1 = blocks.offset_a1 + through_three(mismatch.offset_a1, temps)
        offset_a2 = blocks.offset_a2 + through_three(mismatch.offset_a2, temps)
        mirror_a = blocks.mirror_a * (1 + through_three(mismatch.mirror_a, temps))
        mirror_y = blocks.mirror_y * (1 + through_three(mismatch.mirror_y, temps))
    resistors = {name: blocks.resistors[name] * (1 + errors[name]) for name in RESISTORS}
    r4 = resistors["r4_fixed"] + ladder_resistance(blocks.ladder, code, bit_errors)
    return CoreParameters(
        temps_c=temps, vbe=blocks.vbe, vbe_slope=blocks.vbe_slope, block_current=blocks.unit_current,
        area=area, r1=resistors["r1"], r2=resistors["r2"], r3=resistors["r3"], r4=r4, r5=resistors["r5"],
        mirror_a=mirror_a, mirror_y=mirror_y, offset_a1=offset_a1, offset_a2=offset_a2,
    )


@dataclass
class CoreState:
    """Currents and node voltages of the solved core."""

    unit_current: np.ndarray
    stack_a_current: np.ndarray
    q5_current: np.ndarray
    a1: np.ndarray
    a2: np.ndarray
    b2: np.ndarray
    e5: np.ndarray
    x: np.ndarray
    y: np.ndarray
    vref: np.ndarray

    @property
    def delta_vbe(self):
        """delta-VBE of one pair, half of what A1 holds across R1 and the offset."""
        return (self.a2 - self.b2) / 2


def solve_core(p):
    """Currents and voltages of the core where both loops settle.

    I_B is MB's current through R1 and stack B, I_5 the current of Q5 and R2,
    and stack A carries I_A = 2 m_A I_B - I_5. A1 holds b3 = a2 - Vos1 and
    A2 holds x = a1 + Vos2; the sink at y takes I_Y = 2 m_Y I_B.
    """
    def vbe(name, current):
        return junction_voltage(p.vbe[name], p.vbe_slope[name], current, p.block_current, p.area[name])

    unit_current = np.ones(np.broadcast(p.r1, p.r4, p.offset_a1, p.mirror_a).shape) * p.block_current
    q5_current = unit_current.copy()
    for _ in range(SOLVE_ITERATIONS):
        stack_a_current = 2 * p.mirror_a * unit_current - q5_current
        if np.any(stack_a_current <= 0) or np.any(q5_current <= 0):
            raise ArithmeticError("the core solution left the running state")
        a1 = vbe("q2", stack_a_current)
        a2 = a1 + vbe("q1", stack_a_current)
        b2 = vbe("q3", unit_current) + vbe("q4", unit_current)
        e5 = b2 - vbe("q5", q5_current)
        x = a1 + p.offset_a2
        sink_current = 2 * p.mirror_y * unit_current

        # Loop 1 sets I_B by R1, node y shares the sink between R2 and R3
        new_unit = (a2 - p.offset_a1 - b2) / p.r1
        new_q5 = (e5 - x + p.r3 * sink_current) / (p.r2 + p.r3)
        change = max(np.max(np.abs(new_unit / unit_current - 1)), np.max(np.abs(new_q5 / q5_current - 1)))
        unit_current, q5_current = new_unit, new_q5
        if not np.isfinite(change):
            raise ArithmeticError("the core solution is not finite")
        if change < SOLVE_TOLERANCE:
            break
    else:
        raise ArithmeticError(f"the core did not settle in {SOLVE_ITERATIONS} steps")

    stack_a_current = 2 * p.mirror_a * unit_current - q5_current
    a1 = vbe("q2", stack_a_current)
    a2 = a1 + vbe("q1", stack_a_current)
    b2 = vbe("q3", unit_current) + vbe("q4", unit_current)
    e5 = b2 - vbe("q5", q5_current)
    x = a1 + p.offset_a2
    y = e5 - p.r2 * q5_current
    vref = (1 + p.r4 / p.r5) * x + (p.r4 / p.r3) * (x - y)
    return CoreState(unit_current, stack_a_current, q5_current, a1, a2, b2, e5, x, y, vref)


def vref_gains(p, step_v=1e-4):
    """Change of VREF per volt of each op-amp's offset, by solving the core either side."""
    gains = []
    for name in ("offset_a1", "offset_a2"):
        up = solve_core(replace(p, **{name: getattr(p, name) + step_v})).vref
        down = solve_core(replace(p, **{name: getattr(p, name) - step_v})).vref
        gains.append((up - down) / (2 * step_v))
    return tuple(gains)


def sweep_vref(blocks, code, temps_c, mismatch=None):
    """VREF over temps_c at one code, or at one code a part."""
    return solve_core(core_parameters(blocks.at(temps_c), code, mismatch)).vref


def trim_parts(blocks, sweep_temps_c, mismatch):
    """Run the production trim on each drawn part and sweep it at its code.

    Each part is read at 27 C and the middle code (VREF and VBE at a1), its
    code is picked by the procedure of the trim module, and its VREF over
    sweep_temps_c gives the box TC against VREF at 27 C. Returns the
    readings, VBE readings, codes, VREF (one row a part) and TC.
    """
    temps = np.asarray(sweep_temps_c, dtype=float)
    trim_index = np.flatnonzero(np.isclose(temps, TRIM_TEMP_C))
    if len(trim_index) != 1:
        raise ValueError(f"the sweep must hold {TRIM_TEMP_C} C once")

    reading = solve_core(core_parameters(blocks.at([TRIM_TEMP_C]), trim.MIDDLE_CODE, mismatch))
    readings, vbe_readings = reading.vref[:, 0], reading.a1[:, 0]
    codes = np.array([
        trim.pick_code(float(vref), v_star=trim.part_v_star(float(vbe)))
        for vref, vbe in zip(readings, vbe_readings)
    ])

    vref = sweep_vref(blocks, codes, temps, mismatch)
    return readings, vbe_readings, codes, vref, box_tc_ppm(temps, vref, vref[:, trim_index[0]])
