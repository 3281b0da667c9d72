import numpy as np
import pytest

from suturerail import measure, transient

PERIOD = 10e-9
STEP = 0.1e-9
VREF = 0.9


def grid(periods):
    return np.arange(0, periods * PERIOD + STEP / 2, STEP)


def write_run(folder, columns, marks):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    (folder / "loop.txt").write_text("\n".join(lines) + "\n")
    (folder / "marks.txt").write_text("".join(f"{name} = {value}\n" for name, value in marks.items()))


# NO-LOAD START AND RELEASE

def noload_marks():
    return {"vref": VREF, "period_ns": 10, "en_ns": 20, "load_ns": 1200, "release_ns": 2000,
            "end_ns": 3200, "mean_periods": 100}


def test_noload_release_figures_of_a_known_trace():
    time = grid(320)
    vout = np.full(time.shape, VREF + 0.004)
    vout[(time > 100e-9) & (time < 110e-9)] = VREF + 0.030       # start-up peak
    # release: 60 mV above VREF, back to VREF at 2400 ns
    after = (time >= 2000e-9) & (time < 2400e-9)
    vout[after] = VREF + 0.060
    vout[time >= 2400e-9] = VREF
    values = transient.noload_release({"time": time, "vout": vout}, noload_marks())
    assert values["noload_overshoot_mv"] == pytest.approx(30.0, abs=0.01)
    assert values["noload_error_mv"] == pytest.approx(4.0, abs=0.01)
    assert values["release_peak_mv"] == pytest.approx(60.0, abs=0.01)
    # The 100 ns mean leaves the 25 mV band until 7/12 of a span after the drop.
    assert values["release_ns"] == pytest.approx(400 + 100 * (1 - 25 / 60), abs=0.5)


def test_release_time_counts_a_late_second_rise():
    time = grid(300)
    vout = np.full(time.shape, VREF)
    vout[(time >= 1000e-9) & (time < 1200e-9)] = VREF + 0.050
    early = transient.release({"time": time, "vout": vout.copy()}, {"vref": VREF, "release_ns": 1000})
    vout[(time >= 2000e-9) & (time < 2200e-9)] = VREF + 0.050
    late = transient.release({"time": time, "vout": vout}, {"vref": VREF, "release_ns": 1000})
    assert early["release_ns"] == pytest.approx(200 + 50, abs=0.5)
    assert late["release_ns"] == pytest.approx(1200 + 50, abs=0.5)


def test_a_dip_below_the_band_counts_like_a_rise():
    time = grid(300)
    vout = np.full(time.shape, VREF)
    vout[(time >= 1000e-9) & (time < 1300e-9)] = VREF - 0.050
    values = transient.release({"time": time, "vout": vout}, {"vref": VREF, "release_ns": 1000})
    assert values["release_ns"] == pytest.approx(300 + 50, abs=0.5)
    assert values["release_peak_mv"] == 0.0


# VIN STEP

def vin_marks():
    return {"vref": VREF, "period_ns": 10, "sample_ns": 14, "steady_periods": 200,
            "up_ns": 500, "down_ns": 3000, "end_ns": 5500}


def code_trace(codes_up, codes_down):
    """Units on read at each sample as n + 2p with p = 1, n from the two code lists."""
    time = grid(550)
    n = np.where(time < 3000e-9, codes_up, codes_down).astype(float)
    decision = np.ones(time.shape)
    return {"time": time, "vout": np.full(time.shape, VREF), "units": n + 2 * decision, "decision": decision}


def test_vin_step_spans_after_each_step_in_both_orders():
    time = grid(550)
    swinging = np.where((time // (8 * PERIOD)) % 2 == 0, 0, 5)
    one = code_trace(swinging, np.full(time.shape, 3))
    other = code_trace(np.full(time.shape, 3), swinging)
    first, second = transient.vin_step(one, vin_marks()), transient.vin_step(other, vin_marks())
    assert (first["span_up"], first["span_down"], first["code_span"]) == (5, 0, 5)
    assert (second["span_up"], second["span_down"], second["code_span"]) == (0, 5, 5)


def test_vin_step_rejects_a_window_that_starts_before_the_step():
    marks = vin_marks()
    marks["down_ns"] = 2000
    with pytest.raises(measure.MeasureError):
        transient.vin_step(code_trace(np.full(grid(550).shape, 3), np.full(grid(550).shape, 3)), marks)


# FILES

def test_figures_from_files(tmp_path):
    time = grid(300)
    vout = np.full(time.shape, VREF)
    write_run(tmp_path, {"time": time, "vout": vout}, {"vref": VREF, "release_ns": 1000})
    assert transient.figures("release", tmp_path)["release_ns"] == 0.0


def test_a_missing_mark_fails(tmp_path):
    time = grid(300)
    write_run(tmp_path, {"time": time, "vout": np.full(time.shape, VREF)}, {"vref": VREF})
    assert transient.main(["release", str(tmp_path)]) == 1


def test_a_garbled_trace_fails(tmp_path):
    (tmp_path / "loop.txt").write_text("time vout\n0 0.9\n1e-9 nonsense\n")
    (tmp_path / "marks.txt").write_text("vref = 0.9\nrelease_ns = 0\n")
    assert transient.main(["release", str(tmp_path)]) == 1


def test_a_missing_trace_fails(tmp_path):
    (tmp_path / "marks.txt").write_text("vref = 0.9\nrelease_ns = 0\n")
    assert transient.main(["release", str(tmp_path)]) == 1
