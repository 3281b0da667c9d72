from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from suturerail import measure, model, model_bench, rules, transient

CASES = Path(__file__).resolve().parent / "cases"


def plant(vin, u=0.5e-3, slope=2e-3):
    vout = np.linspace(0.6, 1.1, 51)
    return model.Corner(vin=vin, capacitance=1e-9, unit_vout=vout, unit_current=u + slope * (0.9 - vout),
                        sample_delay=0.2e-9, dither_delay=2e-9, main_delay=3e-9, unit_rise=0.05e-9,
                        bleed_current=10e-6)


def write_points(folder, far_rise=0.05e-9):
    near, far = folder / "near", folder / "far"
    for name in rules.CORNERS:
        vin = {"tt": 1.2, "ff_cold": 1.32}.get(name, 1.1)
        (near / name).mkdir(parents=True)
        model_bench.save_corner(plant(vin), near / name / "corner.json")
        for other in rules.FAR_VIN[name]:
            folder = far / f"{name}_{round(other * 100)}"
            folder.mkdir(parents=True)
            model_bench.save_corner(replace(plant(other, u=0.5e-3 + 2e-3 * (other - vin)), unit_rise=far_rise),
                                    folder / "corner.json")
    return near, far


# BLOCK PARAMETERS

def test_points_read_both_supplies_with_the_ci_unit_rise(tmp_path):
    near, far = write_points(tmp_path, far_rise=2.8e-9)
    points, sources = rules.read_points(near, far)
    assert set(sources.values()) == {"estimate"}
    assert sorted(points) == sorted([("tt", 1.2), ("tt", 1.1), ("tt", 1.32), ("ss_cold", 1.1), ("ss_cold", 1.32),
                                     ("ss_hot", 1.1), ("ss_hot", 1.32), ("ff_cold", 1.32), ("ff_cold", 1.1)])
    assert points[("ss_hot", 1.32)].unit_rise == pytest.approx(0.05e-9)
    assert all(corner.has_sink for corner in points.values())


def test_points_fail_on_a_missing_or_garbled_corner(tmp_path):
    near, far = write_points(tmp_path)
    (far / "ss_hot_132" / "corner.json").unlink()
    with pytest.raises(OSError):
        rules.read_points(near, far)
    (far / "ss_hot_132" / "corner.json").write_text((CASES / "rules_garbled_corner.json").read_text())
    with pytest.raises(measure.MeasureError):
        rules.read_points(near, far)


def test_points_fail_on_the_wrong_supply(tmp_path):
    near, far = write_points(tmp_path)
    model_bench.save_corner(plant(1.2), far / "ss_cold_132" / "corner.json")
    with pytest.raises(measure.MeasureError):
        rules.read_points(near, far)


def test_vin_step_takes_the_slope_between_the_two_runs():
    points = {("ss_hot", 1.10): plant(1.10, u=0.4e-3), ("ss_hot", 1.32): plant(1.32, u=0.9e-3)}
    stepped = rules.stepped_corner(points, "ss_hot")
    assert stepped.vin == 1.10
    assert stepped.unit_vin_slope == pytest.approx(0.5e-3 / 0.22)


def test_sink_estimate_is_2ma_at_ff_cold_and_weakest_at_ss_hot():
    at = {name: rules.with_sink(plant(vin), name) for name, vin in
          (("tt", 1.2), ("ss_hot", 1.1), ("ff_cold", 1.32))}
    current = {name: np.interp(0.9, corner.sink_vout, corner.sink_current) for name, corner in at.items()}
    assert current["ff_cold"] == pytest.approx(2e-3, rel=1e-9)
    # Square law: 4.07 and 1.03 mA at ff_cold and ss_hot for 2 mA at tt.
    assert current["tt"] == pytest.approx(2e-3 * 2e-3 / 4.07e-3, rel=0.01)
    assert current["ss_hot"] == pytest.approx(2e-3 * 1.03e-3 / 4.07e-3, rel=0.01)


def test_drawn_sink_beside_the_corner_replaces_the_estimate(tmp_path):
    near, far = write_points(tmp_path)
    (near / "tt" / "sink.json").write_text('{"vout": [0.85, 1.15], "current": [2.7e-3, 2.8e-3]}')
    points, sources = rules.read_points(near, far)
    assert points[("tt", 1.2)].unit(0.9) == pytest.approx(0.5e-3)
    drawn = points[("tt", 1.2)]
    assert np.interp(1.0, drawn.sink_vout, drawn.sink_current) == pytest.approx(2.75e-3, rel=1e-9)
    assert sources[("tt", 1.2)] == "drawn" and sources[("ss_hot", 1.1)] == "estimate"
    # At the other supplies the drawn curve moves by the square law: (1.32 - 0.4)^2 / (1.2 - 0.4)^2 at 1.32 V.
    high = points[("tt", 1.32)]
    assert np.interp(0.9, high.sink_vout, high.sink_current) == pytest.approx(2.7167e-3 * 0.92 ** 2 / 0.8 ** 2,
                                                                               rel=1e-3)
    low = points[("tt", 1.1)]
    assert np.interp(0.9, low.sink_vout, low.sink_current) < 2.7e-3
    assert sources[("tt", 1.32)] == "drawn at 1.20 V, square law"
    (near / "tt" / "sink.json").write_text('{"vout": [0.85, 1.15]}')
    with pytest.raises(measure.MeasureError):
        rules.read_points(near, far)


# FIGURES

def trace(vout, period=10e-9, substeps=10):
    corner = plant(1.2)
    time = np.arange(len(vout)) * period / substeps
    periods = (len(vout) - 1) // substeps
    zeros = np.zeros(periods, dtype=int)
    return model.Trace(corner, time, np.asarray(vout, dtype=float), zeros, zeros,
                       np.zeros((periods, model.UNITS), dtype=bool))


def test_release_time_is_the_running_mean_back_in_the_band():
    # 100 mV above VREF at the step, falling at 0.2 mV/ns: the 100 ns running mean is 25 mV high
    # 425 ns after the step.
    time = np.arange(20001) * 1e-9
    step = 1000e-9
    vout = 0.9 + np.where(time < step, 0.0, np.clip(0.1 - 0.2e6 * (time - step), 0.0, None))
    result = trace(vout, substeps=10)
    assert transient.release_time(result.time, result.vout, result.corner.vref, step) == pytest.approx(425e-9, abs=2e-9)
    below = trace(0.9 - (vout - 0.9), substeps=10)
    assert transient.release_time(below.time, below.vout, below.corner.vref, step) == pytest.approx(425e-9, abs=2e-9)


def row(**changes):
    values = {"recovery_2to4": 100e-9, "recovery_4to2": 100e-9, "overshoot_3ma": 20e-3, "overshoot_0ma": 20e-3,
              "settle_3ma": 300e-9, "error_0ma": 5e-3, "release_6to0": 500e-9, "span": 1, "ripple_3ma": 20e-3,
              "grid_misses": 0, "misses": 0}
    values.update(changes)
    return values


VIN_ROWS = {"ss_hot": {"span_up": 1, "span_down": 0, "grid_misses": 0}}


@pytest.mark.parametrize("first, second, missed", [
    (row(recovery_2to4=210e-9), row(recovery_4to2=300e-9), ["recovery"]),
    (row(), row(recovery_2to4=210e-9), ["recovery"]),
    (row(overshoot_0ma=60e-3), row(), ["start-up overshoot"]),
    (row(), row(release_6to0=1200e-9), ["release"]),
    (row(error_0ma=30e-3), row(), ["settle"]),
    (row(), row(settle_3ma=1100e-9), ["settle"]),
    (row(span=2), row(), ["steady span"]),
    (row(), row(grid_misses=1), ["mode one"]),
])
def test_verdict_finds_a_miss_at_either_point(first, second, missed):
    rows = {("ff_cold", 1.32): first, ("tt", 1.2): second}
    assert rules.verdict(rows, VIN_ROWS) == missed
    swapped = {("ff_cold", 1.32): second, ("tt", 1.2): first}
    # The no-load start counts at ff_cold only.
    expected = [] if first.get("overshoot_0ma", 0) > 50e-3 or first.get("error_0ma", 0) > 25e-3 else missed
    assert rules.verdict(swapped, VIN_ROWS) == expected


def test_verdict_reads_the_vin_step_span_and_only_records_the_4_to_2_step():
    rows = {("ff_cold", 1.32): row()}
    assert rules.verdict({("ff_cold", 1.32): row(recovery_4to2=300e-9)}, VIN_ROWS) == []
    with pytest.raises(measure.MeasureError):
        rules.verdict({("tt", 1.2): row()}, VIN_ROWS)
    assert rules.verdict(rows, {"ss_hot": {"span_up": 4, "span_down": 0, "grid_misses": 0}}) == ["mode one"]
    assert rules.verdict(rows, {"ss_hot": {"span_up": 0, "span_down": 0, "grid_misses": 2}}) == ["mode one"]
    assert rules.verdict(rows, VIN_ROWS) == []
