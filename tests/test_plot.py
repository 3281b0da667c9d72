from pathlib import Path

import numpy as np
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


def test_ripple_load_fails_without_model_runs(tmp_path):
    output = tmp_path / "plot.png"
    assert plot.main(["ripple_load", str(tmp_path), str(output), "--title", "t"]) == 1
    assert not output.exists()


def test_ripple_load_fails_on_a_garbled_corner(tmp_path):
    run = tmp_path / "tt"
    run.mkdir()
    (run / "corner.json").write_text('{"vin": 1.2, "capacitance": ')
    (run / "command.log").write_text("transistor_ripple_mv = 12.8\n")
    output = tmp_path / "plot.png"
    assert plot.main(["ripple_load", str(tmp_path), str(output), "--title", "t"]) == 1
    assert not output.exists()


def test_ripple_load_draws_from_a_saved_corner(tmp_path, monkeypatch):
    from test_model import SS_HOT
    from suturerail import model_bench
    run = tmp_path / "ss_hot"
    run.mkdir()
    model_bench.save_corner(SS_HOT, run / "corner.json")
    loaded = model_bench.load_corner(run / "corner.json")
    for name, value in vars(SS_HOT).items():
        assert np.array_equal(getattr(loaded, name), value)
    (run / "command.log").write_text("transistor_ripple_mv = 9.1\n")
    output = tmp_path / "plot.png"
    monkeypatch.setattr(plot, "LOADS", plot.LOADS[::8])
    assert plot.main(["ripple_load", str(tmp_path), str(output), "--title", "t"]) == 0
    assert output.stat().st_size > 1000
