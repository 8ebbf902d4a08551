import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import held  # noqa: E402


def test_hold_ends_follow_sixteen_clock_periods_after_the_ramp():
    ends = held.hold_ends("* corner\n.param vdd=1.2\n.param fclk=2560000.0\n")
    assert ends["p2"] == pytest.approx(1.5e-6 + 16 / 2.56e6, abs=1e-15)
    assert ends["p1"] - ends["p2"] == pytest.approx(0.5 / 2.56e6, abs=1e-15)
    assert held.hold_ends(".param fclk=1.28e6\n")["p2"] == pytest.approx(1.5e-6 + 16 / 1.28e6, abs=1e-15)


def test_held_deck_clocks_as_many_cycles_as_the_hold_ends_assume():
    with open(os.path.join(os.path.dirname(__file__), "..", "benches", "held.inc")) as stream:
        deck = stream.read()
    clock = deck[deck.index("vclk clk_src"):deck.index("rclk clk_src")]
    falling = re.findall(r"\{t0\+(\d+)\*tper\+1n\} 0 ", clock)
    rising = re.findall(r"\{t0\+(\d+)\.5\*tper\+1n\} \{vdd\}", clock)
    assert "{t0} {vdd} {t0+1n} 0 " in clock
    assert [int(cycle) for cycle in falling] == list(range(1, held.CYCLES))
    assert [int(cycle) for cycle in rising] == list(range(held.CYCLES - 1))
    # the last p2 runs a whole period, to the hold end that hold_ends gives p2
    assert clock.rstrip().endswith(f"{{t0+{held.CYCLES}*tper}} 0 {{t0+{held.CYCLES}*tper+1n}} {{hold*vdd}})")
    assert re.search(r"(?m)^\.param tper=\{1/fclk\} t0=1\.5u ", deck) and held.CLOCK_START == 1.5e-6


def test_hold_ends_need_the_clock_frequency():
    with pytest.raises(held.BadRun):
        held.hold_ends("* corner\n.param vdd=1.2\n")


def test_settle_deck_replaces_the_measurement():
    body = "* bench\nv1 a 0 1\n.control\nac dec 10 1 10\n.endc\n.end\n"
    deck = held.settle_deck("bench", body, ["p2", "p1"], (1e-6, 2.1953125e-6))
    assert "ac dec" not in deck
    assert ".param hold=1" in deck
    assert "tran 1n 2.1953125e-06 1e-06 1e-08 uic" in deck
    assert deck.index("option method=trap reltol=5e-4") < deck.index("tran 1n")
    assert deck.count(".control") == 1 and deck.rstrip().endswith(".end")
    assert ".param hold=0" in held.settle_deck("bench", body, ["p2"], (1e-6, 2e-6))
    assert ".param hold=1" in held.settle_deck("bench", body, ["p1"], (1e-6, 2e-6))
    edges = held.settle_deck("bench", body, ["p2"], (1e-6, 2e-6), held.EDGE_OPTIONS)
    assert "option method=gear reltol=3e-4" in edges and "trap" not in edges


def write(path, text):
    path.write_text(text)
    return str(path)


def test_nodesets_take_the_row_at_the_time_and_only_node_voltages(tmp_path):
    names = " ".join(f"n{index}" for index in range(10))
    values = " ".join(f"{index / 10}" for index in range(10))
    table = write(tmp_path / "settled.txt", f"time a xota1.gp vsup#branch i(vq) {names}\n"
                  f"1e-6 0.1 0.2 1e-3 2e-3 {values}\n2.000000001e-06 0.5 0.75 -2e-4 3e-3 {values}\n"
                  f"3e-6 0.9 0.25 0 0 {values}\n")
    lines = held.nodesets(table, 2e-6)
    assert lines[:2] == [".nodeset v(a)=0.5", ".nodeset v(xota1.gp)=0.75"]
    assert len(lines) == 12
    assert not any("branch" in line or "i(" in line or "time" in line for line in lines)
    assert held.nodesets(table, 1e-6)[:2] == [".nodeset v(a)=0.1", ".nodeset v(xota1.gp)=0.2"]
    assert held.nodesets(table, 3e-6)[:2] == [".nodeset v(a)=0.9", ".nodeset v(xota1.gp)=0.25"]


def test_nodesets_between_rows_fail(tmp_path):
    names = " ".join(f"n{index}" for index in range(10))
    values = " ".join(f"{index / 10}" for index in range(10))
    table = write(tmp_path / "settled.txt", f"time {names}\n1e-6 {values}\n2e-6 {values}\n")
    for at in (1.5e-6, 1.01e-6, 2.5e-6, 0.0):
        with pytest.raises(held.BadRun):
            held.nodesets(table, at)


@pytest.mark.parametrize("text", [
    "time a b c d e f g h i j k\n1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 zz\n",
    "time a b c d e f g h i j k\n1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1\n",
    "time a b c d e f g h i j k\n1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 250\n",
    "time a b c d e f g h i j k\nzz 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1\n1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1\n",
    "time a b\n1 0.1 0.2\n",
    "frequency a b c d e f g h i j k\n1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1\n",
    "",
])
def test_garbled_or_short_tables_fail(tmp_path, text):
    with pytest.raises(held.BadRun):
        held.nodesets(write(tmp_path / "settled.txt", text), 1)


def test_missing_table_fails(tmp_path):
    with pytest.raises(held.BadRun):
        held.nodesets(str(tmp_path / "none.txt"), 1)


def test_one_settle_run_gives_each_phase_its_own_row(tmp_path, monkeypatch):
    header = ".param fclk=2560000.0\n"
    ends = held.hold_ends(header)
    decks = []

    def fake_ngspice(folder, name, text):
        decks.append(text)
        names = " ".join(f"n{index}" for index in range(10))
        rows = [(ends["p2"] - 20e-9, 0.3), (ends["p2"], 0.2), (ends["p2"] + 1e-9, 0.6), (ends["p1"], 0.9)]
        with open(os.path.join(folder, "settled.txt"), "w") as stream:
            stream.write(f"time {names}\n")
            for time, value in rows:
                stream.write(f"{time:.9e} " + " ".join([f"{value}"] * 10) + "\n")
        return ""

    monkeypatch.setattr(held, "ngspice", fake_ngspice)
    paths, work = held.settle(str(tmp_path), "bench", "* bench\nv1 a 0 1\n", header, ["p1", "p2"])
    assert len(decks) == 1 and ".param hold=1" in decks[0]
    assert f"tran 1n {ends['p1']:.12g} {ends['p2'] - 20e-9:.12g} " in decks[0]
    assert work == os.path.join(str(tmp_path), "bench_settle")
    assert open(paths["p2"]).read().split("\n")[0] == ".nodeset v(n0)=0.2"
    assert open(paths["p1"]).read().split("\n")[0] == ".nodeset v(n0)=0.9"

    paths, _ = held.settle(str(tmp_path), "other", "* bench\n", header, ["p2"])
    assert ".param hold=0" in decks[-1] and f"tran 1n {ends['p2']:.12g} " in decks[-1]
    assert list(paths) == ["p2"]
    with pytest.raises(held.BadRun):
        held.settle(str(tmp_path), "bench", "* bench\n", header, ["p3"])


def _settle_with(tmp_path, monkeypatch, outcomes, options=None):
    """Runs settle with a fake ngspice that raises or writes a table in turn, and returns the decks it got."""
    header = ".param fclk=2560000.0\n"
    ends = held.hold_ends(header)
    decks = []

    def fake_ngspice(folder, name, text):
        decks.append((name, text))
        outcome = outcomes[len(decks) - 1]
        if outcome:
            raise held.BadRun(f"{name}: {outcome} (see {name}.log)")
        names = " ".join(f"n{index}" for index in range(10))
        with open(os.path.join(folder, "settled.txt"), "w") as stream:
            stream.write(f"time {names}\n{ends['p2']:.9e} " + " ".join(["0.4"] * 10) + "\n")
        return ""

    monkeypatch.setattr(held, "ngspice", fake_ngspice)
    extra = [options] if options else []
    paths, _ = held.settle(str(tmp_path), "bench", "* bench\n", header, ["p2"], held.WINDOW, *extra)
    return decks, paths


def test_a_settle_run_that_stops_runs_once_more_with_gear(tmp_path, monkeypatch):
    stop = "doAnalyses: TRAN:  Timestep too small; time = 4.0512e-06, timestep = 1.25e-20"
    decks, paths = _settle_with(tmp_path, monkeypatch, [stop, None])
    assert [name for name, _ in decks] == ["settle", "settle_again"]
    assert held.SETTLE_OPTIONS in decks[0][1] and held.EDGE_OPTIONS not in decks[0][1]
    assert held.EDGE_OPTIONS in decks[1][1] and held.SETTLE_OPTIONS not in decks[1][1]
    assert open(paths["p2"]).read().split("\n")[0] == ".nodeset v(n0)=0.4"
    # a second stop, or a stop of a run already at the gear setting, fails
    with pytest.raises(held.BadRun, match="Timestep too small"):
        _settle_with(tmp_path, monkeypatch, [stop, stop])
    with pytest.raises(held.BadRun, match="Timestep too small"):
        _settle_with(tmp_path, monkeypatch, [stop, None], held.EDGE_OPTIONS)
    # any other failure is not run again
    with pytest.raises(held.BadRun, match="singular matrix"):
        _settle_with(tmp_path, monkeypatch, ["Warning: singular matrix:  check node x", None])


def test_every_fallback_of_the_operating_point_fails():
    for line in ["Note: Starting dynamic gmin stepping", "Note: Starting source stepping", "Note: Transient op started",
                 "Error: no such vector", "ac simulation(s) aborted", "doAnalyses: TRAN:  Timestep too small",
                 " meas ac f3db_hz when gain_db=66.7 failed!", "Warning: singular matrix:  check node x"]:
        assert held.failures(line), line
    assert not held.failures("Note: vsup: dc value used for op instead of transient time=0 value.\nNo. of Data Rows : 81")


def test_deck_body_puts_models_first_and_makes_includes_absolute(tmp_path):
    deck = write(tmp_path / "bench.sp", "* bench\n.include held.inc\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    lines = held.deck_body(deck, "/h/header.spice", "/h/cells.spice").split("\n")
    assert lines[:3] == ["* bench", ".include /h/header.spice", ".include /h/cells.spice"]
    assert f".include {tmp_path}/held.inc" in lines


def test_figures_take_only_whole_numbers():
    log = "psrr_db = 6.9404e+01\ndc_gain_db          =  6.668986e+01\nvn = nan\nnote: a = b\n"
    assert held.figures(log) == [("psrr_db", "6.9404e+01"), ("dc_gain_db", "6.668986e+01")]


def decisions(source):
    """v in each of the held deck's integrating phases, from the pwl of one bench logic source."""
    with open(os.path.join(os.path.dirname(__file__), "..", "benches", "held.inc")) as stream:
        deck = stream.read()
    text = deck[deck.index(f"{source} {source[1:]}_src"):]
    text = text[:text.index("\nr")]
    edges = re.findall(r"\{t0\+([\d.]+)\*tper\+tq\+1n\}\s+(0|\{[^}]+\})", text)
    assert edges, source
    levels = {"{vdd}": 1, "0": -1, "{qhold*vdd}": 1, "{(1 - qhold)*vdd}": -1}
    start = -1 if source == "vq" else 1
    result = []
    for cycle in range(held.CYCLES):
        # the latch sets v at the start of p1, half a period before the integrating phase
        level = start
        for time, value in edges:
            if float(time) <= cycle - 0.5:
                level = levels[value]
        result.append(level)
    return result


def integrate(pattern, a1=0.3, a2=0.2, c2=0.7):
    x1 = x2 = 0.0
    for v in pattern:
        x1, x2 = x1 - a1 * v, x2 + c2 * x1 - a2 * v
    return x1, x2


def test_bench_logic_leaves_both_integrators_near_zero():
    pattern = decisions("vq")
    assert len(pattern) == held.CYCLES and pattern[0] == -1 and pattern[-1] == 1
    assert decisions("vqb") == [-v for v in pattern]
    x1, x2 = integrate(pattern)
    assert x1 == pytest.approx(0, abs=1e-12) and x2 == pytest.approx(0, abs=1e-12)


def test_plain_alternation_would_leave_x2_off_zero():
    x1, x2 = integrate([-1, 1] * (held.CYCLES // 2))
    assert x1 == pytest.approx(0, abs=1e-12)
    assert x2 == pytest.approx(held.CYCLES // 2 * 0.7 * 0.3)


def test_decisions_change_inside_p1_after_the_slowest_p2d():
    with open(os.path.join(os.path.dirname(__file__), "..", "benches", "held.inc")) as stream:
        deck = stream.read()
    found = re.search(r"(?m)^\.param tper=\{1/fclk\} t0=\S+ tq=(\S+)$", deck)
    assert found
    period = 1 / 2.56e6
    fraction = re.fullmatch(r"\{tper/(\d+)\}", found[1])
    absolute = re.fullmatch(r"([\d.]+)n", found[1])
    assert fraction or absolute, found[1]
    delay = period / int(fraction[1]) if fraction else float(absolute[1]) * 1e-9
    # p2d falls 13.5 ns after the clock edge at ss_hot, and p1 ends half a period after it
    assert 13.5e-9 < delay < period / 2 - 20e-9
