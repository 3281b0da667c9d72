from pathlib import Path

import pytest

from suturerail import trim

CASES = Path(__file__).parent / "cases"
VDD = 1.2


class Synthetic:
    """A comparator whose trip point is offset + step * code, in mV."""

    def __init__(self, offset_mv, step_mv=2.0):
        self.offset, self.step = offset_mv, step_mv
        self.decided, self.tripped = [], []

    def trip_point(self, code):
        return self.offset + self.step * code

    def decide(self, code):
        assert -15 <= code <= 15
        self.decided.append(code)
        return [1 if self.trip_point(code) > 0 else 0] * 3

    def trip(self, code):
        self.tripped.append(code)
        return self.trip_point(code)


# SEARCH

@pytest.mark.parametrize("offset, nearer, farther", [
    (5.7, -3, -2),     # t(-3) = -0.3, t(-2) = +1.7: the code below the flip is nearer
    (4.3, -2, -3),     # t(-3) = -1.7, t(-2) = +0.3: the code above the flip is nearer
    (-5.7, 3, 2),      # t(2) = -1.7, t(3) = +0.3
    (-4.3, 2, 3),      # t(2) = -0.3, t(3) = +1.7
])
def test_search_keeps_the_nearer_bracketing_code(offset, nearer, farther):
    comparator = Synthetic(offset)
    result = trim.search(comparator.decide, comparator.trip)
    assert result.code == nearer
    assert result.trimmed_mv == pytest.approx(0.3)
    assert abs(comparator.trip_point(farther)) == pytest.approx(1.7)
    assert sorted(set(comparator.tripped) & {nearer, farther}) == sorted({nearer, farther})


def test_search_bisects_in_five_decisions():
    comparator = Synthetic(5.7)
    trim.search(comparator.decide, comparator.trip)
    assert len(comparator.decided) == 5


@pytest.mark.parametrize("offset, margin", [(5.7, 24.3), (-4.3, 25.7)])
def test_untrimmed_and_margin_follow_the_sign_of_the_offset(offset, margin):
    result = trim.search(*methods(Synthetic(offset)))
    assert result.untrimmed_mv == pytest.approx(offset)
    assert result.margin_mv == pytest.approx(margin)
    assert result.step_mv == pytest.approx(2.0)


@pytest.mark.parametrize("offset, code, residual", [(40.0, -15, 10.0), (-33.0, 15, 3.0)])
def test_an_offset_beyond_the_range_ends_on_the_full_code(offset, code, residual):
    result = trim.search(*methods(Synthetic(offset)))
    assert result.code == code
    assert result.trimmed_mv == pytest.approx(residual)
    assert result.margin_mv == pytest.approx(-residual)
    assert result.step_mv is None


def test_a_tie_between_the_bracketing_codes_keeps_either():
    comparator = Synthetic(1.0, step_mv=2.0)     # t(-1) = -1.0, t(0) = +1.0
    result = trim.search(comparator.decide, comparator.trip)
    assert result.code in (-1, 0)
    assert result.trimmed_mv == pytest.approx(1.0)


def methods(comparator):
    return comparator.decide, comparator.trip


# CODE TO PINS

def test_pins_put_the_sign_on_trim4_and_the_magnitude_below():
    assert trim.pins(5) == [1, 0, 1, 0, 1]
    assert trim.pins(-5) == [0, 0, 1, 0, 1]
    assert trim.pins(-8) == [0, 1, 0, 0, 0]
    assert trim.pins(15) == [1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        trim.pins(16)


# STAIRCASE

def test_staircase_trip_lies_between_the_last_one_and_the_first_zero():
    assert trim.staircase_trip(-1.0, 0.5, [1, 1, 0, 0]) == pytest.approx(-0.25)
    assert trim.staircase_trip(2.0, 0.25, [1, 0, 0, 0, 0]) == pytest.approx(2.125)


def test_staircase_trip_absorbs_one_flip_back_at_the_edge():
    assert trim.staircase_trip(0.0, 1.0, [1, 1, 0, 1, 0, 0]) == pytest.approx(2.5)


@pytest.mark.parametrize("decisions, side", [([1, 1, 1], +1), ([0, 0, 0], -1), ([0, 1, 0], -1), ([1, 0, 1], +1)])
def test_staircase_outside_the_window_says_which_way(decisions, side):
    with pytest.raises(trim.OutOfWindow) as outside:
        trim.staircase_trip(0.0, 1.0, decisions)
    assert outside.value.side == side


def test_an_empty_staircase_fails():
    with pytest.raises(trim.TraceError):
        trim.staircase_trip(0.0, 1.0, [])


# TEST TRACE

SAMPLES = [9.0, 19.0, 29.0, 39.0]


def test_trace_reads_each_decision_between_its_edges():
    assert trim.parse_trace(CASES / "trim_trace_good.txt", SAMPLES, VDD) == [1, 0, 0, 1]


def test_trace_read_before_the_edge_keeps_the_old_decision():
    assert trim.parse_trace(CASES / "trim_trace_good.txt", [13.5, 13.7, 33.5, 33.7], VDD) == [1, 0, 0, 1]


@pytest.mark.parametrize("name", ["trim_trace_short.txt", "trim_trace_garbled.txt", "trim_trace_midrail.txt",
                                  "trim_trace_backwards.txt", "trim_trace_empty.txt", "trim_trace_missing.txt"])
def test_a_missing_or_garbled_trace_fails(name):
    with pytest.raises(trim.TraceError):
        trim.parse_trace(CASES / name, SAMPLES, VDD)


# SESSION

class Recorder:
    """A session that writes a TEST trace for every tran it is sent."""

    def __init__(self, folder, decisions):
        self.folder, self.decisions, self.commands, self.closed = folder, decisions, [], False

    def command(self, lines):
        self.commands += lines
        for line in lines:
            if line.startswith("wrdata"):
                stop = 19.5 + 10 * (len(self.decisions) - 1)
                rows = [(0.1 * k, self.level(0.1 * k)) for k in range(int(10 * stop) + 1)]
                (self.folder / line.split()[1]).write_text("".join(f" {at * 1e-9:.8e}  {value:.8e}\n"
                                                                   for at, value in rows))
        return ""

    def level(self, at):
        index = int((at - 17.2) // 10)
        return VDD * self.decisions[index] if 0 <= index < len(self.decisions) else 0.0

    def close(self):
        self.closed = True


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setattr(trim.ngspice, "write_spiceinit", lambda folder: None)
    return trim.Bench(tmp_path, "header.spice", "cells.spice", VDD, "cells.spice")


def test_a_session_run_alters_the_pins_and_the_staircase(bench, tmp_path):
    session = bench.session = Recorder(tmp_path, [1, 1, 0, 0])
    assert bench._run(-3, [-0.5, -0.25, 0.0, 0.25]) == [1, 1, 0, 0]
    assert session.commands[:5] == ["alter vt4 = 0.0000", "alter vt3 = 0.0000", "alter vt2 = 0.0000",
                                    "alter vt1 = 1.2000", "alter vt0 = 1.2000"]
    assert session.commands[5] == ("alter @vout[pwl] = [ 0.000n 0.8995000 17.500n 0.8995000 17.600n 0.8997500 "
                                   "27.500n 0.8997500 27.600n 0.9000000 37.500n 0.9000000 37.600n 0.9002500 ]")
    assert "tran 0.5n 49.500n" in session.commands and not session.closed


class Broken:
    def __init__(self, failure):
        self.failure, self.closed = failure, False

    def command(self, lines):
        if self.failure:
            raise self.failure
        return ""                      # and writes no trace

    def close(self):
        self.closed = True


@pytest.mark.parametrize("failure, plain", [
    (trim.SimulationError("ngspice session ended without an answer"), True),
    (trim.ngspice.Stall("ngspice reported 'timestep too small'"), False),
    (None, True),
])
def test_a_failed_session_run_goes_on_in_batch_with_the_retries(bench, monkeypatch, failure, plain):
    session = bench.session = Broken(failure)
    decks = []

    def failing(command, cwd, capture_output, text):
        decks.append((Path(cwd) / command[-1]).read_text())
        return trim.subprocess.CompletedProcess(command, 0, "doAnalyses: TRAN:  Timestep too small\n", "")

    monkeypatch.setattr(trim.subprocess, "run", failing)
    with pytest.raises(trim.SimulationError):
        bench._run(0, [0.0, 0.25])
    assert session.closed and bench.session is None
    retries = decks[1:] if plain else decks
    assert len(decks) == (4 if plain else 3)
    assert not plain or ("tran 0.5n 29.500n" in decks[0] and ".option" not in decks[0])
    assert "tran 0.1n" in retries[0] and ".option gmin=1e-15" in retries[1] and ".option reltol=1e-4" in retries[2]


# ENTRY

def test_main_without_the_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        trim.main()
    assert stop.value.code != 0


def test_main_with_a_missing_netlist_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "nocells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(SystemExit) as stop:
        trim.main()
    assert stop.value.code != 0
