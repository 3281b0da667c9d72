import math
import subprocess
from pathlib import Path

import pytest

from suturerail import ngspice

CASES = Path(__file__).parent / "cases"
RUN = "tran 0.05n 5n uic"


# SESSION OUTPUT

def test_a_finished_run_passes():
    ngspice.check((CASES / "session_done.txt").read_text())
    ngspice.check("")


@pytest.mark.parametrize("name", ["session_stall.txt", "session_interrupt_stall.txt"])
def test_a_stall_is_told_from_other_errors(name):
    with pytest.raises(ngspice.Stall):
        ngspice.check((CASES / name).read_text())


@pytest.mark.parametrize("name", ["session_unknown.txt", "session_alter.txt", "session_interrupt.txt"])
def test_any_error_or_interrupt_in_a_session_fails(name):
    with pytest.raises(ngspice.SimulationError) as failure:
        ngspice.check((CASES / name).read_text())
    assert not isinstance(failure.value, ngspice.Stall)


# SESSION AGAINST BATCH

@pytest.fixture
def session(tmp_path):
    opened = ngspice.Session(tmp_path, "rc", (CASES / "session_rc.sp").read_text())
    yield opened
    opened.close()


def batch(folder, deck, name):
    (folder / f"{name}.sp").write_text(deck.replace(".end\n", f".control\n{RUN}\nwrdata {name}.txt v(out)\n.endc\n.end\n"))
    subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, check=True)
    return (folder / f"{name}.txt").read_text()


def test_repeated_runs_match_one_batch_run(session, tmp_path):
    session.command([RUN, "wrdata first.txt v(out)", "destroy all"])
    session.command([RUN, "wrdata second.txt v(out)"])
    first = (tmp_path / "first.txt").read_text()
    assert first == (tmp_path / "second.txt").read_text()
    assert first == batch(tmp_path, (CASES / "session_rc.sp").read_text(), "batch")

    time, value = (float(field) for field in first.splitlines()[-1].split())
    assert time == pytest.approx(5e-9)
    assert value == pytest.approx(1 - math.exp(-5), abs=0.01)      # five RC time constants


def test_an_altered_source_matches_a_deck_written_with_its_value(session, tmp_path):
    session.command(["alter v1 = 0.5000", "alter @v2[pwl] = [ 0.000n 0 10.000n 0.5000 ]", RUN,
                     "wrdata altered.txt v(out) v(ref)"])
    deck = (CASES / "session_rc.sp").read_text().replace("1.0000", "0.5000")
    written = batch(tmp_path, deck, "written")
    altered = (tmp_path / "altered.txt").read_text().splitlines()
    assert [line.split()[:2] for line in altered] == [line.split()[:2] for line in written.splitlines()]
    assert float(altered[-1].split()[-1]) == pytest.approx(0.25)


def test_an_unknown_command_fails(session):
    with pytest.raises(ngspice.SimulationError):
        session.command(["stpo after 20"])


def test_a_session_that_ends_fails(session):
    with pytest.raises(ngspice.SimulationError):
        session.command(["quit"])


def test_a_deck_that_does_not_load_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.Session(tmp_path, "broken", "broken deck\n.include nofile.spice\nR1 IN 0 1k\n.end\n")
