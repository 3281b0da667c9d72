import numpy as np
import pytest

from suturerail import loop, measure

PERIOD = 10e-9
STEP = 0.1e-9


def ripple(time, level=0.9, half=10e-3):
    """A triangle of one period about level, half high."""
    phase = (time / PERIOD) % 1.0
    return level + half * (4 * np.abs(phase - 0.5) - 1)


def grid(periods):
    return np.arange(0, periods * PERIOD, STEP)


# RUNNING MEAN AND SETTLING

def test_running_mean_of_a_ramp_lags_by_half_a_span():
    time = grid(40)
    mean = measure.running_mean(time, time.copy(), 100e-9)
    index = np.searchsorted(time, 300e-9)
    assert mean[index] == pytest.approx(time[index] - 50e-9 + STEP / 2, rel=1e-3)
    assert np.isnan(mean[0])


def test_settle_time_is_the_last_exit_of_the_running_mean():
    time = grid(100)
    vout = np.where(time < 400e-9, 0.80, 0.90) + 0 * time
    settle = measure.settle_time(time, vout, 0.9, 20e-9)
    # The 100 ns mean crosses 0.875 V a quarter span after the step.
    assert settle == pytest.approx(400e-9 + 75e-9 - 20e-9, abs=0.5e-9)


def test_settle_time_rejects_an_uneven_trace():
    time = np.sort(np.random.default_rng(1).uniform(0, 1e-6, 500))
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.ones_like(time), 0.9, 0.0)


def test_mean_error_is_the_magnitude_either_side():
    time = grid(50)
    low = ripple(time, 0.88)
    high = ripple(time, 0.93)
    assert measure.mean_error(time, low, 0.9, 100e-9, 400e-9) * 1e3 == pytest.approx(20, abs=0.2)
    assert measure.mean_error(time, high, 0.9, 100e-9, 400e-9) * 1e3 == pytest.approx(30, abs=0.2)


def test_window_outside_the_run_fails():
    time = grid(10)
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak(time, ripple(time), 50e-9, 200e-9)


def test_peak_to_peak_of_a_known_triangle():
    time = grid(30)
    assert measure.peak_to_peak(time, ripple(time, half=12e-3), 0, 290e-9) * 1e3 == pytest.approx(24, abs=0.1)


# MAIN CODE

def test_main_code_subtracts_twice_the_decision():
    units = np.array([7.0, 5.0, 7.02, 4.98])
    decision = np.array([1.0, 0.0, 0.99, 0.01])
    assert list(measure.main_code(units, decision)) == [5, 5, 5, 5]


def test_code_span_in_both_orders():
    assert measure.code_span(np.array([5, 6, 5, 4])) == 2
    assert measure.code_span(np.array([4, 5, 6, 5])) == 2


def test_main_code_rejects_a_half_level():
    with pytest.raises(measure.MeasureError):
        measure.main_code(np.array([6.5]), np.array([0.0]))
    with pytest.raises(measure.MeasureError):
        measure.main_code(np.array([6.0]), np.array([0.5]))


# DROOP AND RECOVERY

def stepped(time, step, dip, settle, hold=20e-9):
    """Steady ripple, then a dip of depth dip held for two periods that decays linearly over settle."""
    vout = ripple(time)
    after = time >= step
    fall = np.clip(1 - (time[after] - step - hold) / settle, 0, 1)
    vout[after] -= dip * fall
    return vout


def test_droop_and_recovery_of_a_deep_dip():
    time = grid(250)
    step = 1000e-9
    vout = stepped(time, step, 0.080, 150e-9)
    assert measure.droop(time, vout, step, PERIOD) * 1e3 == pytest.approx(90, abs=0.1)
    recovery = measure.recovery_time(time, vout, step, PERIOD)
    # The last trough deeper than 2 mV below the band falls before the dip has decayed to 2 mV.
    assert 150e-9 < recovery < 167e-9


def test_dip_inside_the_band_recovers_in_zero():
    time = grid(250)
    step = 1000e-9
    vout = stepped(time, step, 0.0015, 30e-9)
    assert measure.recovery_time(time, vout, step, PERIOD) == 0.0


def test_later_trough_deeper_by_microvolts_is_ignored():
    time = grid(250)
    step = 1000e-9
    vout = stepped(time, step, 0.060, 100e-9)
    late = (time > 1800e-9) & (time < 1810e-9)
    vout[late] = np.minimum(vout[late], 0.89 - 5e-6)
    droop = measure.droop(time, vout, step, PERIOD)
    assert droop * 1e3 == pytest.approx(70, abs=0.1)
    assert 100e-9 < measure.recovery_time(time, vout, step, PERIOD) < 117e-9


def test_overshoot_after_the_first_return_counts():
    time = grid(300)
    step = 1000e-9
    vout = stepped(time, step, 0.060, 100e-9)
    over = (time > step + 150e-9) & (time < step + 400e-9)
    vout[over] += 0.040
    assert measure.recovery_time(time, vout, step, PERIOD) == pytest.approx(400e-9, abs=1e-9)


def test_recovery_needs_a_steady_tail_after_the_step():
    time = grid(120)
    with pytest.raises(measure.MeasureError):
        measure.recovery_time(time, ripple(time), 1000e-9, PERIOD)


# FILES

def write_run(folder, rows, header="time vout units decision", marks=None):
    (folder / "loop.txt").write_text(header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    marks = marks or {"vref": 0.9, "period_ns": 10, "sample_ns": 14, "steady_periods": 20, "en_ns": 20, "end_ns": 400}
    (folder / "marks.txt").write_text("".join(f"{name} = {value:e}\n" for name, value in marks.items()))


def write_gates(folder, time, clk, decision, gates):
    header = "climb_time clk decision " + " ".join(f"gate{unit}" for unit in range(len(gates)))
    rows = np.column_stack([time, clk, decision, *gates])
    (folder / "gates.txt").write_text(header + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_startup_figures_from_files(tmp_path):
    time = np.arange(0, 400e-9 + STEP / 2, STEP)
    vout = ripple(time, 0.91, 5e-3)
    units = np.where(((time / PERIOD) % 2) < 1, 7.0, 5.0)
    decision = np.where(((time / PERIOD) % 2) < 1, 1.0, 0.0)
    marks = {"vref": 0.9, "period_ns": 10, "sample_ns": 14, "steady_periods": 20, "en_ns": 20, "end_ns": 400,
             "half_supply_v": 0.55}
    write_run(tmp_path, np.column_stack([time, vout, units, decision]), marks=marks)
    write_gates(tmp_path, *climb([3.6e-9, 3.9e-9, 3.7e-9]))
    values = loop.figures("startup", tmp_path)
    assert values["error_mv"] == pytest.approx(10, abs=0.3)
    assert values["ripple_mv"] == pytest.approx(10, abs=0.3)
    assert values["code_span"] == 0
    assert values["clk_to_main_ns"] == pytest.approx(3.9, abs=0.02)


def test_startup_without_its_gate_trace_fails(tmp_path):
    time = np.arange(0, 400e-9 + STEP / 2, STEP)
    marks = {"vref": 0.9, "period_ns": 10, "sample_ns": 14, "steady_periods": 20, "en_ns": 20, "end_ns": 400,
             "half_supply_v": 0.55}
    write_run(tmp_path, np.column_stack([time, ripple(time, 0.91, 5e-3), time * 0, time * 0 + 1]), marks=marks)
    assert loop.main(["startup", str(tmp_path)]) == 1
    write_gates(tmp_path, *climb([3.6e-9]))
    text = (tmp_path / "gates.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 3)
    (tmp_path / "gates.txt").write_text("\n".join(text))
    assert loop.main(["startup", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    time = np.arange(0, 400e-9, STEP)
    write_run(tmp_path, np.column_stack([time, ripple(time)]), header="time vout")
    assert loop.main(["startup", str(tmp_path)]) == 1


def test_garbled_trace_fails(tmp_path):
    time = np.arange(0, 400e-9, STEP)
    write_run(tmp_path, np.column_stack([time, ripple(time), time, time]))
    text = (tmp_path / "loop.txt").read_text().splitlines()
    text[50] = "1.0e-9 nonsense 3 1"
    (tmp_path / "loop.txt").write_text("\n".join(text))
    assert loop.main(["startup", str(tmp_path)]) == 1


def test_garbled_marks_fail(tmp_path):
    time = np.arange(0, 400e-9, STEP)
    write_run(tmp_path, np.column_stack([time, ripple(time), time, time]))
    (tmp_path / "marks.txt").write_text("vref = 0.9\nperiod_ns = ten\n")
    assert loop.main(["startup", str(tmp_path)]) == 1


def test_missing_run_folder_fails(tmp_path):
    assert loop.main(["droop", str(tmp_path / "absent")]) == 1


# OVERSHOOT

def test_overshoot_is_the_peak_above_the_level_after_the_start():
    time = grid(60)
    vout = ripple(time, 0.9, 5e-3) + 30e-3 * np.exp(-((time - 300e-9) / 20e-9) ** 2)
    assert measure.overshoot(time, vout, 0.9, 100e-9) * 1e3 == pytest.approx(35, abs=0.3)


def test_overshoot_ignores_a_higher_peak_before_the_start():
    time = grid(60)
    vout = 0.9 + 50e-3 * np.exp(-((time - 100e-9) / 10e-9) ** 2) + 12e-3 * np.exp(-((time - 400e-9) / 10e-9) ** 2)
    assert measure.overshoot(time, vout, 0.9, 250e-9) * 1e3 == pytest.approx(12, abs=0.1)
    assert measure.overshoot(time, vout, 0.9, 50e-9) * 1e3 == pytest.approx(50, abs=0.1)


def test_overshoot_is_zero_below_the_level():
    time = grid(20)
    assert measure.overshoot(time, ripple(time, 0.85), 0.9, 0) == 0.0


def test_overshoot_after_the_run_fails():
    time = grid(20)
    with pytest.raises(measure.MeasureError):
        measure.overshoot(time, ripple(time), 0.9, 300e-9)


# SHORT PULSES ON A UNIT INPUT

def pulse_trace(pulses, high=1.1):
    """A unit input low for 400 ns with a rise at 100 ns, a fall at 300 ns and
    the given (start, width) pulses."""
    time = np.arange(0, 400e-9, 1e-12)
    value = np.where((time >= 100e-9) & (time < 300e-9), high, 0.0)
    for start, width in pulses:
        inside = (time >= start) & (time < start + width)
        value[inside] = high - value[inside]
    return time, value


def test_short_pulses_finds_each_pulse_and_its_width():
    time, value = pulse_trace([(50e-9, 80e-12), (200e-9, 30e-12)])
    widths = measure.short_pulses(time, value, 0.55, 1e-9)
    assert widths == pytest.approx([80e-12, 30e-12], abs=2e-12)


def test_short_pulses_keeps_its_order_for_unequal_pulses_both_ways():
    time, value = pulse_trace([(50e-9, 30e-12), (200e-9, 80e-12)])
    widths = measure.short_pulses(time, value, 0.55, 1e-9)
    assert widths == pytest.approx([30e-12, 80e-12], abs=2e-12)
    assert widths.max() == pytest.approx(80e-12, abs=2e-12)


def test_short_pulses_leaves_out_the_clocked_edges():
    time, value = pulse_trace([])
    assert len(measure.short_pulses(time, value, 0.55, 1e-9)) == 0
    # A pulse longer than the bound is a clocked change, not a glitch.
    time, value = pulse_trace([(50e-9, 2e-9)])
    assert len(measure.short_pulses(time, value, 0.55, 1e-9)) == 0


def test_short_pulses_rejects_a_garbled_trace():
    time, value = pulse_trace([(50e-9, 80e-12)])
    with pytest.raises(measure.MeasureError):
        measure.short_pulses(time[::-1], value, 0.55, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.short_pulses(time, value, 0.55, 0.0)


def test_gatelevel_figures_count_the_pulses_after_enable(tmp_path):
    # An uneven time grid, as a run without interp writes it.
    time = np.unique(np.concatenate([np.arange(0, 400e-9 + STEP / 2, STEP),
                                     np.arange(150e-9, 150.2e-9, 1e-12), np.arange(10e-9, 10.2e-9, 1e-12)]))
    vout = ripple(time, 0.91, 5e-3)
    units = np.where(((time / PERIOD) % 2) < 1, 7.0, 5.0)
    decision = np.where(((time / PERIOD) % 2) < 1, 1.0, 0.0)
    ons = np.zeros((18, len(time)))
    ons[3, (time >= 150.05e-9) & (time < 150.11e-9)] = 1.1  # a 60 ps pulse
    ons[5, (time >= 10.05e-9) & (time < 10.09e-9)] = 1.1  # before EN, left out
    ons[7, time >= 200e-9] = 1.1  # a clocked change
    marks = {"vref": 0.9, "period_ns": 10, "sample_ns": 14, "steady_periods": 20, "en_ns": 20, "end_ns": 400,
             "half_supply_v": 0.55}
    header = "time vout units decision " + " ".join(f"on{unit}" for unit in range(18))
    write_run(tmp_path, np.column_stack([time, vout, units, decision, ons.T]), header=header, marks=marks)
    values = loop.figures("gatelevel", tmp_path)
    assert values["glitches"] == 1
    assert values["glitch_units"] == 1
    assert values["glitch_widest_ps"] == pytest.approx(60, abs=2)
    assert values["error_mv"] == pytest.approx(10, abs=0.3)
    assert values["ripple_mv"] == pytest.approx(10, abs=0.3)


# CLK TO MAIN CODE

SUPPLY = 1.1
EDGE = 0.2e-9


def falling_at(time, moment):
    """A gate at the supply that falls through half of it at moment."""
    return SUPPLY * np.clip((time - moment) / EDGE + 0.5, 0, 1) * -1 + SUPPLY


def rising_at(time, moment):
    return SUPPLY - falling_at(time, moment)


def climb(main, dither=2.8e-9, reversal=152e-9, after=(1.2e-9, 4.5e-9), turn_off=None):
    """CLK rises through half the supply at 5 ns and every 10 ns. The dither pair
    (gates 0 and 1) turns on 2.8 ns after the rise at 35 ns, one gate turns on
    in each later period by the delays in main, and the decision falls at
    reversal. Two more gates turn on in the periods after the reversal."""
    time = np.arange(0, 400e-9, 0.01e-9)
    clk = np.clip(((time - 5e-9) % PERIOD) / 0.1e-9 + 0.5, 0, 1) * SUPPLY
    clk[((time - 5e-9) % PERIOD) > 5e-9] = 0.0
    clk[time < 4.9e-9] = 0.0
    decision = np.where(time < reversal, 1.0, 0.0)
    gates = [np.full_like(time, SUPPLY) for _ in range(18)]
    gates[0] = falling_at(time, 35e-9 + dither)
    gates[1] = falling_at(time, 35e-9 + dither)
    for step, delay in enumerate(main):
        gates[2 + step] = falling_at(time, 45e-9 + 10e-9 * step + delay)
    late = int(np.ceil((reversal - 5e-9) / PERIOD)) * PERIOD + 5e-9
    gates[12] = falling_at(time, late + after[0])
    gates[13] = falling_at(time, late + PERIOD + after[1])
    if turn_off is not None:
        gates[14] = falling_at(time, turn_off[0]) + rising_at(time, turn_off[1])
    return time, clk, decision, gates


def main_delays(time, clk, decision, gates, start=20e-9):
    return measure.main_code_delays(time, clk, decision, gates, SUPPLY / 2, start)


def test_main_code_times_each_step_from_its_clk_rise():
    delays = main_delays(*climb([3.6e-9, 3.9e-9, 3.7e-9]))
    assert delays == pytest.approx([3.6e-9, 3.9e-9, 3.7e-9], abs=0.02e-9)


@pytest.mark.parametrize("main", [[3.95e-9, 3.1e-9], [3.1e-9, 3.95e-9]])
def test_main_code_worst_step_in_either_order(main):
    assert main_delays(*climb(main)).max() == pytest.approx(3.95e-9, abs=0.02e-9)


def test_dither_pair_and_steps_after_the_reversal_are_left_out():
    delays = main_delays(*climb([3.2e-9], dither=4.8e-9, after=(4.6e-9, 4.9e-9)))
    assert delays == pytest.approx([3.2e-9], abs=0.02e-9)


def test_gate_turning_off_is_not_a_step():
    # gate 14 turns on 3.0 ns after the rise at 55 ns and off 4.5 ns after the one at 95 ns
    delays = main_delays(*climb([3.3e-9, 3.4e-9], turn_off=(58e-9, 99.5e-9)))
    assert sorted(delays) == pytest.approx([3.0e-9, 3.3e-9, 3.4e-9], abs=0.02e-9)


def test_main_code_counts_from_the_clk_rise_not_its_fall():
    time, clk, decision, gates = climb([3.6e-9])
    # the inverted clock rises where CLK falls, 5 ns later
    assert main_delays(time, SUPPLY - clk, decision, gates)[0] == pytest.approx(8.6e-9, abs=0.02e-9)


def test_main_code_needs_a_step_before_the_reversal():
    with pytest.raises(measure.MeasureError):
        main_delays(*climb([], reversal=48e-9))


def test_main_code_needs_the_clock():
    time, clk, decision, gates = climb([3.6e-9])
    with pytest.raises(measure.MeasureError):
        main_delays(time, np.zeros_like(clk), decision, gates)


def test_main_code_needs_a_gate_that_turns_on():
    time, clk, decision, _ = climb([])
    with pytest.raises(measure.MeasureError):
        main_delays(time, clk, decision, [np.full_like(time, SUPPLY)] * 18)


def test_main_code_rejects_time_running_back():
    time, clk, decision, gates = climb([3.6e-9])
    with pytest.raises(measure.MeasureError):
        main_delays(time[::-1], clk, decision, gates)
