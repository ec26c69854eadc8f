import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "tester_pwl.py"
spec = importlib.util.spec_from_file_location("tester_pwl", SCRIPT)
tester = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tester)


def rising_edges(points):
    return [time for (time, level), (_, before) in zip(points[1:], points) if level != 0 and before == 0]


def test_nine_bit_frame_loads_after_its_last_bit():
    print("a 9-bit frame from 9.4 us shifts at 100 ns a bit and loads at 10.3 us")
    tck, tdi, tld = tester.waveforms([(9.4, "001010000")])
    edges = rising_edges(tck)
    assert len(edges) == 10
    assert edges[0] == 9402.0
    assert edges[-1] == 10302.0
    assert rising_edges(tld) == [10252.0]


def test_each_bit_is_set_before_its_edge():
    print("tdi carries each bit of the frame 50 ns before the rising tck that takes it")
    frame = "101110001"
    tck, tdi, _ = tester.waveforms([(20.0, frame)], high=1)
    for index, edge in enumerate(rising_edges(tck)[:len(frame)]):
        level = [level for time, level in tdi if time <= edge - 2][-1]
        assert level == int(frame[index])
