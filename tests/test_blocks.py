from pathlib import Path

import numpy as np
import pytest

from suturerail import blocks, measure, ngspice

CASES = Path(__file__).parent / "cases"
VDD = 1.2
NS = 1e-9


def steps(time, levels):
    """A staircase through (start, value) pairs with 20 ps edges."""
    value = np.zeros_like(time)
    for start, level in levels:
        previous = value.copy()
        value = np.where(time >= start + 20e-12, level,
                         np.where(time >= start, previous + (level - previous) * (time - start) / 20e-12, previous))
    return value


def clock(time, first=5 * NS, period=10 * NS, width=5 * NS):
    phase = (time - first) % period
    return np.where((time >= first) & (phase < width), VDD, 0.0)


def delay_trace(pair_on, main_on, pair_off, main_off, rise=40e-12):
    """Units on: the pair joins on the edge at 25 ns, a main unit on the edge at 45 ns, the pair leaves on the
    edge at 55 ns and the main unit on the edge at 75 ns, each the given time after its CLK rise."""
    time = np.arange(0, 95 * NS, 5e-12)
    on = steps(time, [(25 * NS + pair_on, 2), (45 * NS + main_on, 3), (55 * NS + pair_off, 1),
                      (75 * NS + main_off, 0)])
    unit = 0.7e-3
    current = np.clip((time - 45 * NS - main_on) / rise, 0, 1) * unit
    return time, on, clock(time), current


# LOOP DELAY

def test_gate_delays_of_a_known_trace():
    time, on, clk, current = delay_trace(1.9 * NS, 2.5 * NS, 1.7 * NS, 2.3 * NS)
    figures = blocks.gate_delays(time, on, clk, current, VDD, 51 * NS)
    assert figures["dither_on_delay"] == pytest.approx(1.91 * NS, abs=10e-12)
    assert figures["main_on_delay"] == pytest.approx(2.51 * NS, abs=10e-12)
    assert figures["dither_off_delay"] == pytest.approx(1.71 * NS, abs=10e-12)
    assert figures["main_off_delay"] == pytest.approx(2.31 * NS, abs=10e-12)
    assert figures["dither_delay"] == pytest.approx(1.81 * NS, abs=10e-12)
    assert figures["main_delay"] == pytest.approx(2.41 * NS, abs=10e-12)
    assert figures["unit_rise"] == pytest.approx(32e-12, abs=2e-12)


def test_gate_delays_keep_dither_and_main_apart():
    # A slower dither pair than main code must read as such, not be swapped.
    time, on, clk, current = delay_trace(2.8 * NS, 1.2 * NS, 2.6 * NS, 1.0 * NS)
    figures = blocks.gate_delays(time, on, clk, current, VDD, 51 * NS)
    assert figures["dither_delay"] == pytest.approx(2.71 * NS, abs=10e-12)
    assert figures["main_delay"] == pytest.approx(1.11 * NS, abs=10e-12)


def test_gate_delays_pass_over_the_turn_handover():
    # The turn advance on the pair's edge hands the main unit to its neighbour, a dip in the count.
    time, on, clk, current = delay_trace(1.9 * NS, 2.5 * NS, 1.7 * NS, 2.3 * NS)
    on = np.where((time > 57.4 * NS) & (time < 58.2 * NS), 0.4, on)
    figures = blocks.gate_delays(time, on, clk, current, VDD, 51 * NS)
    assert figures["main_off_delay"] == pytest.approx(2.31 * NS, abs=10e-12)


def test_gate_delays_fail_without_the_main_unit():
    time = np.arange(0, 95 * NS, 5e-12)
    on = steps(time, [(27 * NS, 2), (57 * NS, 0)])
    with pytest.raises(measure.MeasureError):
        blocks.gate_delays(time, on, clock(time), np.zeros_like(time), VDD, 51 * NS)


def test_gate_delays_fail_when_a_step_is_not_whole():
    # The pair settles at 1.5 units: a driver that never switched fully.
    time, on, clk, current = delay_trace(1.9 * NS, 2.5 * NS, 1.7 * NS, 2.3 * NS)
    on = np.where((time > 30 * NS) & (time < 45 * NS), 1.5, on)
    with pytest.raises(measure.MeasureError):
        blocks.gate_delays(time, on, clk, current, VDD, 51 * NS)


def test_first_crossing_takes_the_asked_direction():
    time = np.linspace(0, 4, 401)
    value = np.sin(np.pi * time / 2)  # up to 1 at 1, down through 0 at 2, up again at 4
    assert blocks.first_crossing(time, value, 0.5, rising=True) == pytest.approx(1 / 3, abs=1e-3)
    assert blocks.first_crossing(time, value, 0.5, rising=False) == pytest.approx(5 / 3, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        blocks.first_crossing(time, value, 2.0, rising=True)


# FILES AND LOGS

def test_mismatch_header_switches_the_mos_and_resistor_sections():
    text = (CASES / "header_ss_hot.spice").read_text()
    changed = blocks.mismatch_header(text)
    assert "cornerMOSlv.lib mos_ss_mismatch" in changed
    assert "cornerRES.lib res_wcs_mismatch" in changed
    assert "cornerMOShv.lib mos_ss\n" in changed
    assert "cornerCAP.lib cap_wcs\n" in changed


def test_mismatch_header_fails_without_its_sections():
    with pytest.raises(ngspice.SimulationError):
        blocks.mismatch_header(".temp 25\n.param vdd=1.2\n")


def test_read_table_and_its_failures(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" v-sweep i(vout)\n 0.6 1e-3\n 0.7 2e-3\n")
    assert blocks.read_table(good, 2)[:, 1] == pytest.approx([1e-3, 2e-3])
    for name, text in (("short.txt", " v-sweep i(vout)\n"), ("garbled.txt", " a b\n 0.6 x\n"),
                       ("ragged.txt", " a b\n 0.6 1e-3\n 0.7\n"), ("nan.txt", " a b\n 0.6 nan\n")):
        (tmp_path / name).write_text(text)
        with pytest.raises(measure.MeasureError):
            blocks.read_table(tmp_path / name, 2)
    with pytest.raises(OSError):
        blocks.read_table(tmp_path / "missing.txt", 2)


def test_printed_takes_the_last_value_and_fails_when_absent():
    log = "c_load = 1.0e-09\nsomething\nc_load = 1.1e-09\nc_array = 4.7e-13\n"
    assert blocks.printed(log, "c_load") == pytest.approx(1.1e-9)
    with pytest.raises(measure.MeasureError):
        blocks.printed(log, "c_wire")


def test_steady_figures_add_the_time_means():
    time = np.arange(0, 2401e-9, 0.1e-9)
    period = 10e-9
    vout = 0.9 + 0.005 * np.sin(2 * np.pi * time / (2 * period)) + 0.002
    units = np.where((time // period) % 2 == 0, 5.0, 3.0)
    decision = np.where((time // period) % 2 == 0, 1.0, 0.0)
    trace = {"time": time, "vout": vout, "units": units, "decision": decision}
    marks = {"vref": 0.9, "period_ns": 10, "sample_ns": 14, "steady_periods": 200, "end_ns": 2400}
    figures = blocks.steady_figures(trace, marks)
    assert figures["mean_units"] == pytest.approx(4.0, abs=0.01)
    assert figures["mean_vout"] == pytest.approx(0.902, abs=1e-4)
    assert figures["code_span"] == 0


# SINK

def test_sink_curve_of_known_tables():
    # 2 mA at 0.9 V rising by 1 mA a volt, beside a 10 uA bleeder that the difference removes
    on = blocks.read_table(CASES / "sink_on.txt", 2)
    off = blocks.read_table(CASES / "sink_off.txt", 2)
    vout, current = blocks.sink_curve(on, off)
    assert vout[0] == pytest.approx(0.85) and vout[-1] == pytest.approx(1.15)
    assert np.interp(0.9, vout, current) == pytest.approx(2e-3, rel=1e-4)
    assert np.interp(1.1, vout, current) == pytest.approx(2.2e-3, rel=1e-4)


def test_sink_curve_fails_with_the_states_swapped():
    on = blocks.read_table(CASES / "sink_on.txt", 2)
    off = blocks.read_table(CASES / "sink_off.txt", 2)
    with pytest.raises(measure.MeasureError):
        blocks.sink_curve(off, on)


def test_sink_curve_fails_on_sweeps_that_differ():
    on = blocks.read_table(CASES / "sink_on_short.txt", 2)
    off = blocks.read_table(CASES / "sink_off.txt", 2)
    with pytest.raises(measure.MeasureError):
        blocks.sink_curve(on, off)
    shifted = blocks.read_table(CASES / "sink_on.txt", 2)
    shifted[:, 0] += 0.01
    with pytest.raises(measure.MeasureError):
        blocks.sink_curve(shifted, off)


# UNIT CURRENT

def sweep(vout, current):
    return np.column_stack([vout, current])


def test_unit_current_is_the_mean_of_the_units_on():
    # Four units of 0.7 mA at 0.9 V, falling by 2 mA a volt each, beside a 10 uA bleeder
    vout = np.arange(0.6, 1.101, 0.01)
    off = sweep(vout, np.full(vout.shape, -10e-6))
    on = sweep(vout, 4 * (0.7e-3 - 2e-3 * (vout - 0.9)) - 10e-6)
    swept, current = blocks.unit_current(on, off, 4, conducting_to=0.9)
    assert np.interp(0.9, swept, current) == pytest.approx(0.7e-3, rel=1e-9)
    assert np.interp(1.0, swept, current) == pytest.approx(0.5e-3, rel=1e-9)


def test_unit_current_fails_with_the_states_swapped_or_the_sweeps_apart():
    vout = np.arange(0.6, 1.101, 0.01)
    off = sweep(vout, np.full(vout.shape, -10e-6))
    on = sweep(vout, 0.7e-3 - 2e-3 * (vout - 0.9))
    with pytest.raises(measure.MeasureError):
        blocks.unit_current(off, on, conducting_to=0.9)
    with pytest.raises(measure.MeasureError):
        blocks.unit_current(on[:-1], off)
    shifted = on.copy()
    shifted[:, 0] += 0.01
    with pytest.raises(measure.MeasureError):
        blocks.unit_current(shifted, off)


def test_unit_current_may_end_at_zero_above_the_conducting_range():
    vout = np.array([0.8, 0.9, 1.0, 1.1])
    off = sweep(vout, np.zeros(4))
    on = sweep(vout, np.array([0.4e-3, 0.2e-3, 0.0, -1e-9]))
    assert blocks.unit_current(on, off, conducting_to=0.9)[1][1] == pytest.approx(0.2e-3)
    with pytest.raises(measure.MeasureError):
        blocks.unit_current(on, off)


@pytest.mark.parametrize("load, unit, count", [
    (3e-3, 0.717e-3, 4), (3e-3, 1.157e-3, 3), (3e-3, 0.414e-3, 7), (3e-3, 0.430e-3, 7),
    (0.2e-3, 0.7e-3, 1), (20e-3, 0.4e-3, 16)])
def test_loop_units_carry_the_load(load, unit, count):
    assert blocks.loop_units(load, unit) == count


@pytest.mark.parametrize("load, unit", [(-1e-3, 0.7e-3), (3e-3, 0.0), (3e-3, -0.7e-3)])
def test_loop_units_refuse_a_bad_load_or_unit(load, unit):
    with pytest.raises(ValueError):
        blocks.loop_units(load, unit)
