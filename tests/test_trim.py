import math

import pytest

from jabtrim import trim


def test_pick_code_steps_towards_v_star():
    print("reading 11.4 mV below V* must add three steps")
    assert trim.pick_code(1.2393, v_star=1.2507, step_v=3.8e-3) == 19


def test_pick_code_sign_and_scale():
    print("a reading above V* lowers the code by the right count")
    assert trim.pick_code(1.2621, v_star=1.2507, step_v=3.8e-3) == 13
    assert trim.pick_code(1.2621, v_star=1.2507, step_v=7.6e-3) == 14


def test_pick_code_clamps_to_the_ladder():
    print("far readings stop at codes 0 and 31")
    assert trim.pick_code(1.40, v_star=1.2507, step_v=3.8e-3) == 0
    assert trim.pick_code(1.10, v_star=1.2507, step_v=3.8e-3) == 31


@pytest.mark.parametrize("reading", [0.0, -1.0, math.nan])
def test_pick_code_rejects_bad_readings(reading):
    print(f"reading {reading} must fail")
    with pytest.raises(ValueError):
        trim.pick_code(reading)


def test_box_tc_of_a_known_ramp():
    print("a 1.25 V line rising 125 uV over 125 C is 0.8 ppm/C")
    temps = [-40, 27, 85]
    volts = [1.25, 1.25 + 67e-6, 1.25 + 125e-6]
    assert trim.box_tc_ppm(temps, volts, 1.25) == pytest.approx(0.8, rel=1e-6)


def test_box_tc_takes_the_extremes_in_either_order():
    print("a bow peaking in the middle gives the same TC forwards and backwards")
    temps = [-40, 0, 27, 60, 85]
    volts = [1.2500, 1.2520, 1.2525, 1.2510, 1.2490]
    forward = trim.box_tc_ppm(temps, volts, 1.25)
    backward = trim.box_tc_ppm(temps[::-1], volts[::-1], 1.25)
    assert forward == pytest.approx(3.5e-3 / (1.25 * 125) * 1e6)
    assert backward == pytest.approx(forward)


def test_box_tc_rejects_garbled_sweeps():
    print("mismatched or flat sweeps must fail")
    with pytest.raises(ValueError):
        trim.box_tc_ppm([-40, 85], [1.25])
    with pytest.raises(ValueError):
        trim.box_tc_ppm([27, 27], [1.25, 1.26])


def test_range_takes_the_smaller_reach():
    print("reach down 60 mV and up 55 mV of 1.25 V is 4.4 %")
    assert trim.range_pct(1.19, 1.25, 1.305) == pytest.approx(4.4)
    assert trim.range_pct(1.195, 1.25, 1.31) == pytest.approx(4.4)


def test_range_rejects_a_dead_middle_code():
    print("a zero middle reading must fail")
    with pytest.raises(ValueError):
        trim.range_pct(0.0, 0.0, 0.0)


def test_zero_tc_voltage_interpolates_the_crossing():
    print("slopes of -10 and +30 uV/C put V* a quarter of the way up")
    v_star = trim.zero_tc_voltage([8, 24], [1.22, 1.28], [-10e-6, 30e-6])
    assert v_star == pytest.approx(1.235)
    v_star = trim.zero_tc_voltage([24, 8], [1.28, 1.22], [30e-6, -10e-6])
    assert v_star == pytest.approx(1.235)


def test_zero_tc_voltage_needs_a_crossing():
    print("slopes of one sign must fail")
    with pytest.raises(ValueError):
        trim.zero_tc_voltage([8, 24], [1.22, 1.28], [10e-6, 30e-6])


def test_part_v_star_follows_vbe():
    print("with a slope of -0.857, a VBE 10 mV high lowers V* by 8.57 mV, a low one raises it")
    assert trim.part_v_star(0.680, v_star=1.24, vbe_typ=0.670, slope=-0.857) == pytest.approx(1.24 - 8.57e-3)
    assert trim.part_v_star(0.660, v_star=1.24, vbe_typ=0.670, slope=-0.857) == pytest.approx(1.24 + 8.57e-3)
    assert trim.part_v_star(trim.VBE_TYP) == pytest.approx(trim.V_STAR)


def test_part_v_star_moves_the_code():
    print("the same VREF reading gets a lower code on a part with high VBE")
    reading = 1.2454
    typical = trim.pick_code(reading, v_star=1.2418, step_v=3.93e-3)
    v_star = trim.part_v_star(0.670 + 0.012, v_star=1.2418, vbe_typ=0.670, slope=-0.857)
    high_vbe = trim.pick_code(reading, v_star=v_star, step_v=3.93e-3)
    assert typical == 15
    assert typical - high_vbe == 3


@pytest.mark.parametrize("vbe", [0.0, 1.5, math.nan])
def test_part_v_star_rejects_bad_readings(vbe):
    print(f"VBE reading {vbe} must fail")
    with pytest.raises(ValueError):
        trim.part_v_star(vbe)
