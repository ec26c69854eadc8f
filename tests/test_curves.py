import importlib.util
from pathlib import Path

import pytest

DOC = Path(__file__).resolve().parents[1] / "doc"


def load(name):
    spec = importlib.util.spec_from_file_location(name, DOC / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


curves = load("curves")
electrical = load("electrical")


def test_trimmed_sweep_keeps_code_and_order(tmp_path):
    print("a trimmed sweep gives its code, temperatures and voltages in order")
    path = tmp_path / "trimmed_sweep.csv"
    path.write_text("# code 19\ntemp_c,vref_v\n-40,1.2270\n27,1.2281\n85,1.2269\n")
    code, temps, volts = curves.read_trimmed_sweep(path)
    assert code == 19
    assert temps == [-40, 27, 85]
    assert volts == [1.2270, 1.2281, 1.2269]


def test_sweep_without_code_fails(tmp_path):
    print("a sweep whose first line names no code is refused")
    path = tmp_path / "trimmed_sweep.csv"
    path.write_text("temp_c,vref_v\n-40,1.2270\n85,1.2269\n")
    with pytest.raises(curves.CurveError):
        curves.read_trimmed_sweep(path)


def test_garbled_row_fails(tmp_path):
    print("a row that is not numbers, or has the wrong count, is refused")
    path = tmp_path / "psrr_curve.txt"
    path.write_text(" 1.0e2  7.1e1\n 1.1e2  nan(ind)\n")
    with pytest.raises(curves.CurveError):
        curves.read_psrr(path)
    path.write_text(" 1.0e2  7.1e1\n 1.1e2\n")
    with pytest.raises(curves.CurveError):
        curves.read_psrr(path)


def test_missing_file_fails(tmp_path):
    print("a missing run file is refused")
    with pytest.raises(curves.CurveError):
        curves.read_psrr(tmp_path / "psrr_curve.txt")


def test_startup_columns(tmp_path):
    print("wrdata's repeated time column is checked and dropped")
    path = tmp_path / "startup_wave.txt"
    path.write_text(" 0 0 0 0\n 1e-3 3.3 1e-3 1.22\n")
    assert curves.read_startup(path) == ([0, 1e-3], [0, 3.3], [0, 1.22])
    path.write_text(" 0 0 0 0\n 1e-3 3.3 2e-3 1.22\n")
    with pytest.raises(curves.CurveError):
        curves.read_startup(path)


def test_record_tcs_read_from_table():
    print("the transistor samples' TCs come from the record page's table")
    values = curves.read_record_tcs(Path(__file__).parent / "cases" / "tc_record.rst")
    assert values == [10.429, 7.509, 11.003]


def test_record_without_samples_fails(tmp_path):
    print("a record page without a sample table is refused")
    path = tmp_path / "record.rst"
    path.write_text("Trimmed TC\n==========\n\nNo table.\n")
    with pytest.raises(curves.CurveError):
        curves.read_record_tcs(path)


def test_histogram_is_drawn(tmp_path):
    print("the histogram is written as a PNG")
    path = tmp_path / "tc_histogram.png"
    curves.plot_tc_histogram([5.0, 10.0, 12.0, 30.0], [9.0, 11.0], path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_electrical_table_takes_tt_as_typical(tmp_path):
    print("the table gives min, tt and max of a row over its corners")
    path = tmp_path / "values.csv"
    path.write_text(
        "row,where,value,unit,netlist\n"
        "psrr,tt,74.6,dB,extracted\n"
        "psrr,slow_cold,71.5,dB,extracted\n"
        "psrr,fast_hot,80.2,dB,extracted\n"
    )
    values = electrical.read_values(path)
    assert electrical.summarise(values["psrr"]) == (71.5, 74.6, 80.2, "dB")
    text = electrical.table(values, "a test run")
    assert "     - 71.5\n     - 74.6\n     - 80.2" in text
    assert "Rows without a figure in this run:" in text


def test_electrical_table_refuses_garbled_value(tmp_path):
    print("a value that is not a number stops the table")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npsrr,tt,n/a,dB,extracted\n")
    with pytest.raises(SystemExit):
        electrical.read_values(path)


def test_electrical_sample_rows_and_ratios(tmp_path):
    print("a mismatch row is typical at its median, and a ratio is given in percent")
    path = tmp_path / "values.csv"
    path.write_text(
        "row,where,value,unit,netlist\n"
        "tc_mismatch,tt sample 1,8.0,ppm/C,schematic\n"
        "tc_mismatch,tt sample 2,20.0,ppm/C,schematic\n"
        "tc_mismatch,tt sample 3,12.0,ppm/C,schematic\n"
        'vref_sigma,"tt, sigma/mean of 30 samples",0.0062,ratio,schematic\n'
    )
    values = electrical.read_values(path)
    assert electrical.summarise(values["tc_mismatch"]) == (8.0, 12.0, 20.0, "ppm/C")
    low, typical, high, unit = electrical.summarise(values["vref_sigma"])
    assert unit == "%" and abs(typical - 0.62) < 1e-9 and low == high == typical
