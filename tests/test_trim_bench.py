import pytest

from jabtrim import trim_bench


def state(a1_input=0.0, a2_input=0.0, r1=None, suffix=""):
    r1 = trim_bench.r1_expected(27) if r1 is None else r1
    return (f"core_a1_input_v{suffix} = {a1_input}\n"
            f"core_a2_input_v{suffix} = {a2_input}\n"
            f"core_r1_v{suffix} = {r1}\n")


def test_r1_of_the_running_state():
    print("2 kT/q ln 8 is 107.6 mV at 27 C and 83.6 mV at -40 C")
    assert trim_bench.r1_expected(27) == pytest.approx(0.10757, abs=1e-5)
    assert trim_bench.r1_expected(-40) == pytest.approx(0.08356, abs=1e-5)


def test_running_state_is_accepted():
    print("loops within 2 mV and R1 within 10 % pass")
    assert trim_bench.running_problem(1.9e-3, -1.9e-3, 0.1075 * 1.09, 27) is None


@pytest.mark.parametrize("a1_input, a2_input, r1", [
    (2.1e-3, 0, 0.1075),
    (0, -2.1e-3, 0.1075),
    (0, 0, 0.0179),
    (0, 0, 0.1075 * 1.11),
    (float("nan"), 0, 0.1075),
])
def test_state_off_the_running_one_is_named(a1_input, a2_input, r1):
    print(f"A1 {a1_input}, A2 {a2_input}, R1 {r1} must be refused")
    assert trim_bench.running_problem(a1_input, a2_input, r1, 27)
    with pytest.raises(RuntimeError):
        trim_bench.check_running(a1_input, a2_input, r1, 27, "a test")


def test_mismatch_sample_is_told_by_the_seed(monkeypatch):
    print("a set seed marks a mismatch sample, an empty one the nominal run")
    monkeypatch.setenv("SIGNOFF_SEED", "20001")
    assert trim_bench.mismatch_sample()
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert not trim_bench.mismatch_sample()
    monkeypatch.delenv("SIGNOFF_SEED")
    assert not trim_bench.mismatch_sample()


def test_nodeset_keeps_nodes_alone(tmp_path):
    print("branch currents and device-internal nodes are left out of the hint")
    path = tmp_path / "nodes.txt"
    path.write_text("a1 = 6.607302e-01\nxcore.a2 = 1.332e+00\n"
                    "n.xcore.xa1.x0.nsg13_hv_pmos#bi = 3.3\nvdd#branch = -9.1e-05\nnoise line\n")
    assert trim_bench.nodeset_line(path) == ".nodeset v(a1)=0.66073 v(xcore.a2)=1.332"
    path.write_text("vdd#branch = -9.1e-05\n")
    with pytest.raises(ValueError):
        trim_bench.nodeset_line(path)


def fake_runs(monkeypatch, logs):
    """Replace ngspice by a list of logs, one per deck; an exception in the list is raised."""
    decks = []

    def run_deck(text, folder, name):
        decks.append((name, text))
        log = logs[len(decks) - 1]
        if isinstance(log, Exception):
            raise log
        return log

    monkeypatch.setattr(trim_bench, "run_deck", run_deck)
    return decks


def deck(start):
    return f"deck\n{start}\nop\n"


def test_running_first_point_needs_no_power_up(monkeypatch, tmp_path):
    print("a first operating point in the running state is kept")
    decks = fake_runs(monkeypatch, ["reading_v = 1.2279\n" + state()])
    figures = trim_bench.run_running(tmp_path, "reading_v", deck, ["reading_v"])
    assert figures["reading_v"] == 1.2279
    assert [name for name, _ in decks] == ["reading_v"]
    assert trim_bench.POWER_UP not in decks[0][1]


@pytest.mark.parametrize("first", [
    "reading_v = 1.4527\n" + state(a1_input=0.4, r1=0.0179),
    RuntimeError("ngspice reported a failure: Transient op failed, timestep too small"),
])
def test_missed_state_is_solved_again_from_power_up(monkeypatch, tmp_path, first):
    print("a low state or a failed first operating point is solved again from power-up")
    decks = fake_runs(monkeypatch, [first, "reading_v = 1.2279\n" + state()])
    figures = trim_bench.run_running(tmp_path, "reading_v", deck, ["reading_v"])
    assert figures["reading_v"] == 1.2279
    assert [name for name, _ in decks] == ["reading_v", "reading_v_power_up"]
    assert trim_bench.POWER_UP in decks[1][1]


def test_power_up_that_misses_fails(monkeypatch, tmp_path):
    print("a miss after power-up is an error, not a figure")
    low = "reading_v = 1.4527\n" + state(r1=0.046)
    fake_runs(monkeypatch, [low, low])
    with pytest.raises(RuntimeError):
        trim_bench.run_running(tmp_path, "reading_v", deck, ["reading_v"])


def test_every_operating_point_of_a_deck_is_checked(monkeypatch, tmp_path):
    print("one code of three off the running state sends the deck to power-up")
    codes = ["_code_0", "_code_16", "_code_31"]
    figures = "".join(f"vref_code_{suffix[6:]} = 1.2\n" for suffix in codes)
    first = figures + state(suffix=codes[0]) + state(suffix=codes[1], a2_input=5e-3) + state(suffix=codes[2])
    second = figures + "".join(state(suffix=suffix) for suffix in codes)
    decks = fake_runs(monkeypatch, [first, second])
    names = [f"vref_code_{suffix[6:]}" for suffix in codes]
    trim_bench.run_running(tmp_path, "range", deck, names, codes)
    assert len(decks) == 2
