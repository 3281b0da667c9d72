import shutil
from pathlib import Path

import pytest

from suturerail import trim, trim_temperature

CASES = Path(__file__).parent / "cases"
RECORD = CASES / "trim_temperature"
HELD = "held/spec/offset_held"


@pytest.fixture
def record(tmp_path):
    copy = tmp_path / "record"
    shutil.copytree(RECORD, copy)
    return copy


# CODE FILE

def test_code_file_gives_each_sample_its_signed_code():
    assert trim.read_codes(CASES / "trim_codes_good.txt") == {1: -3, 2: 1, 3: -4}


@pytest.mark.parametrize("name", ["trim_codes_garbled.txt", "trim_codes_range.txt", "trim_codes_twice.txt",
                                  "trim_codes_empty.txt", "trim_codes_missing.txt"])
def test_a_missing_or_garbled_code_file_fails(name):
    with pytest.raises(trim.CodeFileError):
        trim.read_codes(CASES / name)


class Staircases:
    """Trip points that a bench returns in turn, coarse first."""

    def __init__(self, *answers):
        self.answers, self.codes = list(answers), []

    def trip(self, code):
        self.codes.append(code)
        return self.answers.pop(0)


def test_held_trip_keeps_the_second_staircase_at_the_same_code():
    bench = Staircases(1.5, 1.25)
    assert trim.fixed_trip(bench.trip, -4) == 1.25
    assert bench.codes == [-4, -4]


def test_held_mode_prints_the_code_and_the_signed_trip(capsys):
    bench = Staircases(-0.5, -0.75)
    bench.runs = 2
    assert trim.held(bench, CASES / "trim_codes_good.txt", 3) == 0
    assert capsys.readouterr().out.splitlines()[:2] == ["code = -4", "held_trip_mv = -0.750"]


def test_held_mode_without_a_code_for_the_sample_fails():
    bench = Staircases()
    assert trim.held(bench, CASES / "trim_codes_good.txt", 4) == 1
    assert bench.codes == []


# SEARCH RECORD

def test_codes_step_writes_the_kept_code_of_every_sample(record):
    assert trim_temperature.main(["codes", str(record), "--samples", "3"]) == 0
    assert trim.read_codes(record / "codes.txt") == {1: -3, 2: 1, 3: -4}


@pytest.mark.parametrize("samples", [2, 4])
def test_codes_step_fails_when_the_samples_differ(record, samples):
    assert trim_temperature.main(["codes", str(record), "--samples", str(samples)]) == 1
    assert not (record / "codes.txt").exists()


def test_codes_step_fails_on_a_search_without_a_code(record):
    log = record / "search/spec/offset/tt_sample_2/command.log"
    log.write_text(log.read_text().replace("code = 1\n", ""))
    assert trim_temperature.main(["codes", str(record), "--samples", "3"]) == 1


def test_codes_step_fails_without_a_search(tmp_path):
    assert trim_temperature.main(["codes", str(tmp_path), "--samples", "3"]) == 1


# HELD RECORD

def test_worst_is_the_largest_magnitude_in_either_order():
    assert trim_temperature.worst({1: 1.0, 2: -3.0}) == (2, -3.0)
    assert trim_temperature.worst({1: -3.0, 2: 1.0}) == (1, -3.0)
    assert trim_temperature.worst({1: 2.5, 2: -0.5}) == (1, 2.5)


def test_summary_gives_worst_mean_and_sigma_at_each_temperature(record, capsys):
    assert trim_temperature.main(["summary", str(record), "--samples", "3", "--temperatures=-40,125"]) == 0
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
            for line in capsys.readouterr().out.splitlines() if line.startswith("| ") and " C |" in line}
    assert rows["-40 C"] == ["3", "0", "-1.500 mV", "2", "+0.000 mV", "1.323 mV"]
    assert rows["125 C"] == ["3", "0", "+2.000 mV", "1", "+0.833 mV", "1.127 mV"]
    first, second = (record / "summary.md").read_text().splitlines()[:2]
    assert "codes -4 to 1" in first and "at most 0.375 mV (sample 1)" in first and "sigma 3.642 mV" in first
    assert second.endswith("mean 1.086 mV, 1.067 to 1.108 mV")


@pytest.mark.parametrize("damage, reason", [
    (lambda run: (run / "command.log").write_text("code = 1\nheld_trip_mv = x.5\n"), "unreadable"),
    (lambda run: (run / "command.log").write_text("trim: ngspice failed in run01 (code 1)\n"), "unreadable"),
    (lambda run: (run / "command.log").write_text("code = 1\nruns = 2\n"), "no held_trip_mv"),
    (lambda run: (run / "command.log").write_text("code = 2\nheld_trip_mv = 0.5\n"), "ran code 2"),
    (lambda run: shutil.rmtree(run), "no run"),
])
def test_a_failed_or_garbled_held_run_is_listed_and_fails(record, capsys, damage, reason):
    damage(record / HELD / "tt_temp_125_sample_2")
    assert trim_temperature.main(["summary", str(record), "--samples", "3", "--temperatures=-40,125"]) == 1
    out = capsys.readouterr().out
    assert "| 125 C | 2 | 1 |" in out
    assert any(line.startswith("failed: 125 C sample 2") and reason in line for line in out.splitlines())


def test_a_temperature_that_was_not_run_fails(record, capsys):
    assert trim_temperature.main(["summary", str(record), "--samples", "3", "--temperatures=-40,25,125"]) == 1
    assert "| 25 C | 0 | 3 |" in capsys.readouterr().out


def test_a_folder_that_is_not_a_sample_run_fails(record):
    (record / HELD / "tt_temp_125").mkdir()
    assert trim_temperature.main(["summary", str(record), "--samples", "3", "--temperatures=-40,125"]) == 1
