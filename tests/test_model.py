import math
from dataclasses import replace

import numpy as np
import pytest

from jabtrim import model, model_bench, trim

TEMPS = np.arange(-40.0, 86.0, 5.0)
R1 = 22e3
LN8 = math.log(8)


def ideal_blocks(r4_fixed=80e3, r5=500e3, step_ohm=600.0, vbe27=0.66022, vbe_per_c=-1.9e-3):
    """Blocks of an ideal core: exponential junctions with slope kT/q, unit mirrors, no offsets."""
    vt = model.thermal_voltage(TEMPS)
    q2 = vbe27 + vbe_per_c * (TEMPS - 27)
    q1 = q2 + vt * math.log(6 / 4)
    vbe = {"q1": q1, "q2": q2, "q3": q1 - vt * LN8, "q4": q2 - vt * LN8, "q5": q1}
    ones = np.ones_like(TEMPS)
    return model.Blocks(
        temps_c=TEMPS,
        resistors={"r1": R1 * ones, "r2": R1 * ones, "r3": 2 * R1 * ones, "r4_fixed": r4_fixed * ones, "r5": r5 * ones},
        ladder=np.outer(np.arange(32) * step_ohm, ones),
        vbe=vbe,
        vbe_slope={name: vt for name in model.BIPOLARS},
        unit_current=2 * vt * LN8 / R1,
        mirror_a=ones.copy(), mirror_y=ones.copy(),
        offset_a1=0 * ones, offset_a2=0 * ones,
    )


def quiet_spreads():
    silent = model.DeviceSpread(np.zeros(1), np.zeros(1), np.zeros((1, 1, 3)), np.zeros((1, 1, 3)))
    mirror = model.DeviceSpread(np.zeros(1), np.zeros(1), np.zeros((2, 1, 3)), np.zeros((2, 1, 3)))
    return model.Spreads(
        area={name: (1.0, 0.0) for name in model.BIPOLARS},
        resistors={name: (0.0, 0.0) for name in model.RESISTORS},
        ladder_bits=np.zeros((model.TRIM_BITS, 2)),
        offset_a1=silent, offset_a2=silent, mirror=mirror,
    )


def test_thermal_voltage():
    print("kT/q is 25.85 mV at 27 C and 20.08 mV at -40 C")
    assert model.thermal_voltage(27) == pytest.approx(0.025865, abs=1e-6)
    assert model.thermal_voltage(-40) == pytest.approx(0.020091, abs=1e-6)


def test_junction_voltage_follows_current_and_area():
    print("e times the current adds one slope, twice the area takes off slope ln 2")
    assert model.junction_voltage(0.7, 0.026, math.e * 5e-6, 5e-6) == pytest.approx(0.726)
    assert model.junction_voltage(0.7, 0.026, 5e-6, 5e-6, area=2.0) == pytest.approx(0.7 - 0.026 * math.log(2))
    assert model.junction_voltage(0.7, 0.026, 2.5e-6, 5e-6) < 0.7


def test_ideal_vref():
    print("(1 + 0.2) 0.7 + 4 2 0.05 = 1.24")
    assert model.ideal_vref(0.7, 0.05, 2.0, 0.2) == pytest.approx(1.24)
    assert model.ideal_vref(0.7, 0.05, 1.0, 0.2) == pytest.approx(1.04)


def test_offset_gains_without_junctions():
    print("with no junction resistance A1 reaches VREF by -R4/(1.5 R1) and A2 by 1 + R4/R5 + R4/(3 R1)")
    gain_a1, gain_a2 = model.offset_gains(0.0, R1, R1, 2 * R1, 90e3, 500e3)
    assert gain_a1 == pytest.approx(-90e3 / (1.5 * R1))
    assert gain_a2 == pytest.approx(1 + 90e3 / 500e3 + 90e3 / (3 * R1))


def test_solved_core_is_the_ideal_bandgap():
    print("an ideal core gives (1 + R4/R5) VBE + 4 K delta-VBE at every temperature")
    blocks = ideal_blocks()
    state = model.solve_core(model.core_parameters(blocks, 16))
    r4 = 80e3 + 16 * 600.0
    vt = model.thermal_voltage(TEMPS)
    expected = model.ideal_vref(blocks.vbe["q2"], vt * LN8, r4 / (2 * R1), r4 / 500e3)
    assert np.allclose(state.vref, expected, atol=1e-9)
    assert np.allclose(state.delta_vbe, vt * LN8, atol=1e-12)
    assert np.allclose(state.x - state.y, 4 * vt * LN8, atol=1e-9)


def test_solved_core_keeps_its_currents():
    print("the sink carries 2 m_Y I_B and stack A 2 m_A I_B - I_5, with both mirrors off by a few %")
    blocks = replace(ideal_blocks(), mirror_a=np.full(len(TEMPS), 1.03), mirror_y=np.full(len(TEMPS), 0.97))
    p = model.core_parameters(blocks, 9)
    state = model.solve_core(p)
    sink = (state.x - state.y) / p.r3 + (state.e5 - state.y) / p.r2
    assert np.allclose(sink, 2 * 0.97 * state.unit_current, rtol=1e-9)
    assert np.allclose(state.stack_a_current, 2 * 1.03 * state.unit_current - state.q5_current, rtol=1e-12)
    a1 = model.junction_voltage(p.vbe["q2"], p.vbe_slope["q2"], state.stack_a_current, p.block_current)
    assert np.allclose(state.a1, a1, atol=1e-12)
    assert np.allclose((state.a2 - state.b2) / p.r1, state.unit_current, rtol=1e-9)


def test_offsets_reach_vref_with_the_closed_form_gains():
    print("A1's offset lowers VREF and A2's raises it, as the small-signal gains say")
    blocks = ideal_blocks()
    p = model.core_parameters(blocks.at([27.0]), 16)
    gain_a1, gain_a2 = model.vref_gains(p)
    current = float(p.block_current[0])
    junction = float(model.thermal_voltage(27)) / current
    expected = model.offset_gains(junction, R1, R1, 2 * R1, 80e3 + 16 * 600.0, 500e3)
    assert float(gain_a1[0]) == pytest.approx(expected[0], rel=2e-3)
    assert float(gain_a2[0]) == pytest.approx(expected[1], rel=2e-3)
    assert float(gain_a1[0]) < -2 and float(gain_a2[0]) > 2


def test_box_tc_matches_the_trim_module():
    print("1 mV over 125 C at 1 V is 8 ppm/C, as trim.box_tc_ppm gives")
    temps = np.arange(-40, 86)
    ramp = 1.0 + 1e-3 * (temps + 40) / 125
    assert model.box_tc_ppm(temps, ramp, ramp[67])[0] == pytest.approx(8.0, rel=1e-3)
    assert model.box_tc_ppm(temps, ramp, ramp[67])[0] == pytest.approx(trim.box_tc_ppm(list(temps), list(ramp), ramp[67]))
    with pytest.raises(ValueError):
        model.box_tc_ppm([27, 27], [1.0, 1.0], 1.0)


def test_through_three_is_exact_for_a_quadratic():
    print("a quadratic through -40, 27 and 85 C is found again at any temperature")
    def curve(t):
        return 1e-3 + 2e-5 * t - 3e-7 * t ** 2
    values = np.array([[curve(t) for t in model.SPREAD_TEMPS]])
    at = np.array([-40.0, 0.0, 50.0, 85.0])
    assert np.allclose(model.through_three(values, at), curve(at))


def test_ladder_resistance_adds_bit_errors():
    print("code 5 takes bits 0 and 2, and a 10 % error on bit 2 adds 10 % of that segment")
    ladder = np.outer(np.arange(32) * 100.0, np.ones(2))
    assert np.allclose(model.ladder_resistance(ladder, 5), 500.0)
    errors = np.zeros((1, model.TRIM_BITS))
    errors[0, 2] = 0.1
    assert np.allclose(model.ladder_resistance(ladder, np.array([5]), errors), 540.0)
    assert np.allclose(model.ladder_resistance(ladder, np.array([3]), errors), 300.0)
    with pytest.raises(ValueError):
        model.ladder_resistance(ladder, 32)


def test_integrated_noise_of_white_and_flicker_noise():
    print("10 nV/rtHz from 10 Hz to 100 kHz is 3.162 uV; 1/f noise integrates to A ln(f2/f1)")
    frequency = np.logspace(1, 5, 41)
    white = np.full(41, 10e-9)
    assert model.integrated_noise(frequency, white, 10, 100e3) == pytest.approx(10e-9 * math.sqrt(99990), rel=1e-9)
    flicker = np.sqrt(1e-12 / frequency)
    assert model.integrated_noise(frequency, flicker, 10, 100e3) == pytest.approx(math.sqrt(1e-12 * math.log(1e4)), rel=1e-9)
    with pytest.raises(ValueError):
        model.integrated_noise(frequency, white, 1, 100e3)
    with pytest.raises(ValueError):
        model.integrated_noise(frequency, np.where(frequency > 1e3, 0.0, white), 10, 100e3)


def test_spot_density_on_log_scales():
    print("between 1 and 100 nV/rtHz a decade apart, the geometric middle reads 10")
    assert model.spot_density([1e3, 1e5], [1e-9, 100e-9], 1e4) == pytest.approx(10e-9)
    with pytest.raises(ValueError):
        model.spot_density([1e3, 1e5], [1e-9, 100e-9], 1e6)


def test_blocks_refuse_missing_or_garbled_readings():
    print("a missing resistor, a NaN VBE, a short array or a negative resistor must fail")
    good = ideal_blocks()
    good.check()
    resistors = dict(good.resistors)
    del resistors["r5"]
    with pytest.raises(ValueError):
        replace(good, resistors=resistors).check()
    with pytest.raises(ValueError):
        replace(good, vbe={**good.vbe, "q2": np.where(TEMPS > 0, np.nan, good.vbe["q2"])}).check()
    with pytest.raises(ValueError):
        replace(good, unit_current=good.unit_current[:-1]).check()
    with pytest.raises(ValueError):
        replace(good, resistors={**good.resistors, "r3": -good.resistors["r3"]}).check()
    with pytest.raises(ValueError):
        replace(good, ladder=good.ladder[:16]).check()


def test_blocks_interpolate_inside_their_range_only():
    print("a cubic over temperature is read back at 1 C steps, and 90 C is refused")
    cubic = 1 + 1e-3 * TEMPS + 1e-6 * TEMPS ** 3
    blocks = replace(ideal_blocks(), offset_a1=cubic)
    assert np.allclose(blocks.at([-38.0, 27.0, 84.0]).offset_a1, 1 + 1e-3 * np.array([-38, 27, 84.0]) + 1e-6 * np.array([-38, 27, 84.0]) ** 3)
    with pytest.raises(ValueError):
        blocks.at([90.0])


def test_device_spread_adds_in_quadrature():
    print("3 mV and 4 mV of offset from two devices give 5 mV")
    vt = np.zeros((1, 2, 3))
    vt[0, 0], vt[0, 1] = 3.0, 4.0
    spread = model.DeviceSpread(np.array([1e-3, 1e-3]), np.zeros(2), vt, np.zeros((1, 2, 3)))
    assert np.allclose(spread.sigma(), 5e-3)
    drawn = spread.draw(np.random.default_rng(3), 20000)
    assert drawn.shape == (1, 20000, 3)
    assert np.std(drawn[0, :, 1]) == pytest.approx(5e-3, rel=0.03)


def test_draws_repeat_with_the_seed():
    print("the same seed gives the same parts, another seed other parts")
    spreads = replace(quiet_spreads(), area={name: (1.0, 0.04) for name in model.BIPOLARS})
    first = model.draw_mismatch(spreads, 50, 1)
    assert np.array_equal(first.area["q2"], model.draw_mismatch(spreads, 50, 1).area["q2"])
    assert not np.array_equal(first.area["q2"], model.draw_mismatch(spreads, 50, 2).area["q2"])
    assert np.std(model.draw_mismatch(spreads, 20000, 1).area["q2"]) == pytest.approx(0.04, rel=0.03)


def test_larger_q2_counts_through_both_loops():
    print("Q2 with 2 % more area drops a1 and a2 by kT/q ln 1.02, which reaches VREF as both offsets do")
    parts = model.draw_mismatch(quiet_spreads(), 1, 1)
    parts.area["q2"] = np.array([1.02])
    blocks = ideal_blocks().at([27.0])
    nominal = model.solve_core(model.core_parameters(blocks, 16))
    p = model.core_parameters(blocks, 16, parts)
    larger = model.solve_core(p)
    a1 = model.junction_voltage(p.vbe["q2"], p.vbe_slope["q2"], larger.stack_a_current, p.block_current, 1.02)
    assert np.allclose(larger.a1, a1, atol=1e-12)
    shift = float(model.thermal_voltage(27)) * math.log(1.02)
    junction = float(model.thermal_voltage(27) / blocks.unit_current[0])
    gain_a1, gain_a2 = model.offset_gains(junction, R1, R1, 2 * R1, 80e3 + 16 * 600.0, 500e3)
    assert float(larger.vref[0, 0] - nominal.vref[0]) == pytest.approx(-shift * (gain_a2 - gain_a1), rel=0.02)


def test_trim_picks_the_code_toward_v_star():
    print("a part 3 steps below V* with the typical VBE is trimmed 3 codes up")
    blocks = ideal_blocks()
    at = blocks.at([27.0])
    vt = float(model.thermal_voltage(27))
    r3, r5, step_ohm = 2 * R1, 500e3, 600.0
    current = vt * LN8 * 4 / r3 + trim.VBE_TYP / r5
    step_v = step_ohm * current
    target = trim.V_STAR - 3 * step_v
    r4 = (target - trim.VBE_TYP) / (trim.VBE_TYP / r5 + 4 * vt * LN8 / r3)
    blocks = ideal_blocks(r4_fixed=r4 - 16 * step_ohm)
    assert float(model.solve_core(model.core_parameters(blocks.at([27.0]), 16)).vref[0]) == pytest.approx(target, abs=1e-6)
    parts = model.draw_mismatch(quiet_spreads(), 4, 1)
    readings, vbe, codes, vref, tc = model.trim_parts(blocks, list(range(-40, 86)), parts)
    assert step_v == pytest.approx(trim.STEP_V, rel=0.1)
    assert np.all(codes == 19)
    assert np.allclose(vbe, trim.VBE_TYP, atol=1e-9)
    assert vref.shape == (4, 126)
    assert np.allclose(tc, model.box_tc_ppm(range(-40, 86), vref, vref[:, 67]))
    assert at.vbe["q2"][0] == pytest.approx(trim.VBE_TYP)


# Bench readers

SERIES = [("a", "n1", 1.0, 20.0), ("n1", "n2", 1.0, 20.0), ("n2", "n3", 1.0, 20.0), ("n3", "b", 1.0, 20.0)]


def test_series_units_share_the_error():
    print("four equal units in series: each moves the resistor by a quarter")
    networks = model_bench.resistor_networks(SERIES, {"a", "b"})
    group, sensitivity = networks[frozenset(("a", "b"))]
    assert np.allclose(sensitivity, 0.25)
    mean, sigma = model_bench.resistor_spread(group, sensitivity, lambda w, l: (0.01, 0.02))
    assert mean == pytest.approx(0.01)
    assert sigma == pytest.approx(0.01)


def test_parallel_pair_in_series():
    print("one unit in series with two in parallel: 2/3 and 1/6 each")
    units = [("a", "m", 1.0, 20.0), ("m", "b", 1.0, 20.0), ("m", "b", 1.0, 20.0), ("c", "d", 1.0, 20.0)]
    networks = model_bench.resistor_networks(units, {"a", "b", "c", "d"})
    group, sensitivity = networks[frozenset(("a", "b"))]
    assert sorted(np.round(sensitivity, 9)) == pytest.approx([1 / 6, 1 / 6, 2 / 3])
    assert frozenset(("c", "d")) in networks


ARRAY = """.subckt bipolar_array a2 a1 b2 b1 e5 vss
X0 a2 a2 a1 vss npn13g2 nx=1 selft=0
X1 a1 a1 vss vss npn13g2 nx=1 selft=0
X2 a1 a1 vss vss npn13g2 nx=1 selft=0
X3 b2 b2 b1 vss npn13g2 nx=1 selft=0
X4 b1 b1 vss vss npn13g2 nx=1 selft=0
X5 a2 b2 e5 vss npn13g2 nx=1 selft=0
X6 vss vss vss vss npn13g2 nx=1 selft=0
.ends
"""


def test_bipolar_units_by_role():
    print("units are counted by collector, base and emitter, dummies left out")
    assert model_bench.bipolar_units(ARRAY) == {"q1": 1, "q2": 2, "q3": 1, "q4": 1, "q5": 1}


def test_bipolar_units_refuse_a_stray_device():
    print("a device on nets of no role, a lost device or a two-unit device must fail")
    with pytest.raises(ValueError):
        model_bench.bipolar_units(ARRAY.replace("X4 b1 b1 vss", "X4 b1 b2 vss"))
    with pytest.raises(ValueError):
        model_bench.bipolar_units(ARRAY.replace("X5 a2 b2 e5 vss npn13g2 nx=1 selft=0\n", ""))
    with pytest.raises(ValueError):
        model_bench.bipolar_units(ARRAY.replace("X0 a2 a2 a1 vss npn13g2 nx=1", "X0 a2 a2 a1 vss npn13g2 nx=2"))


LADDER = """.subckt trim_ladder vref r4 t0 t1 vdd vss
XR1 vref tap1 vss rppd w=0.5e-6 l=3.4e-6 m=1 b=0
XM0 tap1 g0 vref vref sg13_hv_pmos w=400u l=0.4u ng=40 m=1
XRG0 t0 g0 vss rppd w=0.5e-6 l=194e-6 m=1 b=0
XR2 tap1 s1 vss rppd w=0.5e-6 l=3.4e-6 m=1 b=0
XR3 s1 r4 vss rppd w=0.5e-6 l=3.4e-6 m=1 b=0
XM1 r4 g1 tap1 vref sg13_hv_pmos w=400u l=0.4u ng=40 m=1
XRG1 t1 g1 vss rppd w=0.5e-6 l=194e-6 m=1 b=0
.ends
"""


def test_ladder_bits_by_their_switch(monkeypatch):
    print("bit 1's segment of two units has half the sigma squared of bit 0's one unit")
    monkeypatch.setattr(model, "TRIM_BITS", 2)
    bits = model_bench.ladder_spreads(LADDER, lambda w, l: (0.0, 0.02))
    assert bits[0, 1] == pytest.approx(0.02)
    assert bits[1, 1] == pytest.approx(0.02 / math.sqrt(2))


def test_kit_gaussians():
    print("agauss gives an absolute sigma, gauss one relative to the nominal")
    text = "qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))' nsmm_rsh='gauss(2, 0.5, (mm_ok != 1 ? 0 : 1))'"
    assert model_bench.gaussian(text, "qarea") == (1.0, 0.1)
    assert model_bench.gaussian(text, "nsmm_rsh") == (2.0, 1.0)
    with pytest.raises(ValueError):
        model_bench.gaussian("qarea=1", "qarea")


def test_rppd_unit_error():
    print("1.5 %um over 1 by 21.3 um is 0.325 %, with w and l terms beside it")
    kit = {"rppd_smm_rsh": 1.5, "rppd_smm_w": 0.0, "rppd_smm_l": 0.0,
           "rppd_n_rsh": (0.0, 1.0), "rppd_n_w": (0.0, 1.0), "rppd_n_l": (0.0, 1.0)}
    assert model_bench.rppd_unit_error(kit)(1.0, 21.3) == pytest.approx((0.0, 0.015 / math.sqrt(21.3)))
    kit.update(rppd_smm_w=0.01, rppd_n_w=(1.0, 1.0), rppd_smm_rsh=0.0)
    mean, sigma = model_bench.rppd_unit_error(kit)(1.0, 25.0)
    assert mean == pytest.approx(-0.002)
    assert sigma == pytest.approx(0.002)


def test_mos_sigmas_follow_the_area():
    print("7 mV um over 4 um2 is 3.5 mV")
    kit = {"nmos_delvto": 0.007, "nmos_factuo": 0.005, "nmos_dw": 0.0, "nmos_dl": 0.0}
    device = {"model": "sg13_hv_nmos", "w": 2e-6, "l": 2e-6, "m": 1}
    vt, beta = model_bench.mos_sigmas(kit, device)
    assert vt == pytest.approx(3.5e-3)
    assert beta == pytest.approx(2.5e-3)


def test_kit_files_give_their_mismatch():
    print("the kit on this machine draws npn13G2 area with 10 % and hv NMOS threshold with 7 mV um")
    kit = model_bench.kit_mismatch(model_bench.Path(model_bench.os.environ.get("PDK_ROOT", "/opt/pdk"))
                                   / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models")
    assert kit["hbt_area"] == (1.0, 0.1)
    assert kit["nmos_delvto"] == pytest.approx(0.007)
    assert kit["pmos_delvto"] == pytest.approx(0.0045)
    assert kit["rppd_smm_rsh"] > 0


def test_read_table_refuses_garbled_files(tmp_path):
    print("a missing file, a short header, a NaN or a wrong row count must fail")
    path = tmp_path / "table.txt"
    path.write_text(" temp-sweep r1 r2\n-40 1 2\n-35 1 2\n")
    temps, table = model_bench.read_table(path, ["r1", "r2"], 2)
    assert list(temps) == [-40, -35] and list(table["r2"]) == [2, 2]
    with pytest.raises(ValueError):
        model_bench.read_table(path, ["r1", "r2", "r3"])
    with pytest.raises(ValueError):
        model_bench.read_table(path, ["r1", "r2"], 3)
    path.write_text(" temp-sweep r1 r2\n-40 1 nan\n")
    with pytest.raises(ValueError):
        model_bench.read_table(path, ["r1", "r2"])
    path.write_text(" temp-sweep r1 r2\n-40 1 x\n")
    with pytest.raises(ValueError):
        model_bench.read_table(path, ["r1", "r2"])
    with pytest.raises(FileNotFoundError):
        model_bench.read_table(tmp_path / "missing.txt", ["r1"])


def test_polynomial_for_a_b_source():
    print("a quadratic in temperature is written in Horner form and evaluates back")
    values = 2e4 * (1 + 1.7e-4 * (TEMPS - 27) + 4e-7 * (TEMPS - 27) ** 2)
    expression = model_bench.polynomial(TEMPS, values, 3, 1e-6, "R1")
    temper = 60.0
    assert eval(expression.replace("temper", str(temper))) == pytest.approx(2e4 * (1 + 1.7e-4 * 33 + 4e-7 * 33 ** 2))
    with pytest.raises(ValueError):
        model_bench.polynomial(TEMPS, np.sign(TEMPS), 1, 1e-3, "a step")


def test_block_problem_names_each_fault():
    print("PB off its target, an op-amp off regulation or a dead leg must stop the bench")
    good = {"b3": np.array([1.34]), "b3_target": np.array([1.34]), "unit": np.array([5e-6]),
            "offset_a1": np.array([1e-6]), "offset_a2": np.array([1e-6]), "out1_error": np.array([1e-6]),
            "ma": np.array([1e-5]), "my": np.array([1e-5])}
    model_bench.block_problem(good, "a test")
    for key, value in (("b3", 1.35), ("offset_a1", 3e-3), ("offset_a2", -3e-3), ("out1_error", 0.1), ("my", 0.0)):
        with pytest.raises(RuntimeError):
            model_bench.block_problem({**good, key: np.array([value])}, "a test")


def test_bipolar_block_refuses_a_dead_or_garbled_run(monkeypatch, tmp_path):
    print("stacks that do not hold two delta-VBE, or a missing sweep file, must stop the bench")
    vt = model.thermal_voltage(TEMPS)

    def write(folder, run, a2_minus_b2):
        lines = [" temp-sweep v(unit) v(a2) v(a1) v(b2) v(b1) v(e5)"]
        for t, d in zip(TEMPS, a2_minus_b2):
            lines.append(f"{t} {5e-6 * (1 + 0.1 * (run - 1))} {1.4 + 0.002 * run} 0.7 {1.4 - d} 0.65 0.6")
        (folder / f"bipolar_{run}.txt").write_text("\n".join(lines) + "\n")

    def good_run(deck, folder, name):
        write(folder, 1, 2 * vt * LN8)
        write(folder, 2, 2 * vt * LN8 * 1.01)
        return ""

    monkeypatch.setattr(model_bench, "run_deck", good_run)
    vbe, slope, current, e5 = model_bench.bipolar_block(tmp_path, "", np.full(len(TEMPS), R1))
    assert np.allclose(vbe["q2"], 0.7)

    def dead_run(deck, folder, name):
        write(folder, 1, 0.3 * vt * LN8)
        write(folder, 2, 0.3 * vt * LN8)
        return ""

    monkeypatch.setattr(model_bench, "run_deck", dead_run)
    with pytest.raises(RuntimeError):
        model_bench.bipolar_block(tmp_path, "", np.full(len(TEMPS), R1))

    def lost_run(deck, folder, name):
        write(folder, 1, 2 * vt * LN8)
        return ""

    monkeypatch.setattr(model_bench, "run_deck", lost_run)
    with pytest.raises(FileNotFoundError):
        model_bench.bipolar_block(tmp_path, "", np.full(len(TEMPS), R1))
