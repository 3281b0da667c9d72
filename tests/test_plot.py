from pathlib import Path

import pytest

from suturerail import plot

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("kind", ["startup", "droop"])
def test_a_missing_run_folder_fails(tmp_path, kind):
    output = tmp_path / "plot.png"
    assert plot.main([kind, str(CASES / "no_run"), str(output), "--title", "t"]) == 1
    assert not output.exists()


def test_a_garbled_trace_fails(tmp_path):
    output = tmp_path / "plot.png"
    assert plot.main(["droop", str(CASES / "droop_garbled"), str(output), "--title", "t"]) == 1
    assert not output.exists()
