import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from suturerail import activity, measure, model, model_bench, nbti

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PERIOD = 10e-9


def corner(u, g, capacitance, vin, sample, dither, main, rise=0.15e-9, bleed=10e-6, **changes):
    """A ballasted unit falling by g per volt of VOUT, flat past 2.5 u."""
    vout = np.linspace(0.0, vin, 111)
    current = np.clip(u + g * (0.9 - vout), 0.0, 2.5 * u)
    return model.Corner(vin=vin, capacitance=capacitance, unit_vout=vout, unit_current=current,
                        sample_delay=sample, dither_delay=dither, main_delay=main, unit_rise=rise,
                        unit_vin_slope=g, bleed_current=bleed, bleed_conductance=bleed / 0.9, **changes)


# Figures like the README's at the two extreme corners, not fitted to the drawn core.
SS_HOT = corner(0.40e-3, 2e-3, 1.1e-9, 1.10, 0.2e-9, 2.5e-9, 3.5e-9, bleed=9e-6)
FF_COLD = corner(1.14e-3, 2.5e-3, 0.9e-9, 1.32, 0.1e-9, 2.0e-9, 2.5e-9, bleed=11e-6)


def flat(u=0.5e-3, **changes):
    """Units of constant current, no bleeder conductance, delays on the 0.1 ns grid."""
    values = dict(vin=1.2, capacitance=1e-9, unit_vout=[0.0, 1.2], unit_current=[u, u], sample_delay=0.2e-9,
                  dither_delay=2e-9, main_delay=3e-9, bleed_current=10e-6)
    values.update(changes)
    return model.Corner(**values)


def constant(value):
    return lambda t: np.full(np.shape(t), value)


def units(*indices):
    on = np.zeros(18, dtype=bool)
    on[list(indices)] = True
    return on


class Scripted:
    """A controller that plays given ON sets and records the decisions it gets."""

    def __init__(self, start, edges=()):
        self.start, self.edges = start, dict(edges)

    def reset(self, code=0):
        self.code, self.count, self.decisions, self.set = code, 0, [], self.start

    def on(self):
        return self.set

    def edge(self, decision):
        self.decisions.append(decision)
        dither, self.set = self.edges.get(self.count, (self.set, self.set))
        self.count += 1
        return dither, self.set


# PLANT

def test_all_units_off_fall_at_load_plus_bleed_over_c():
    plant = flat()
    result = model.run(plant, Scripted(units()), constant(1e-3), periods=10)
    expected = 0.9 - (1e-3 + 10e-6) / 1e-9 * result.time
    assert np.max(np.abs(result.vout - expected)) < 1e-12
    assert result.vout[-1] == pytest.approx(0.9 - 0.101, abs=1e-12)


def test_matched_units_hold_vout_and_spread_counts():
    spread = np.ones(18)
    spread[[2, 3]] = 1.2, 0.6
    plant = flat(unit_spread=spread - (spread.mean() - 1))
    on = units(0, 1, 2, 3, 4)
    matched = 0.5e-3 * plant.unit_spread[on].sum() - 10e-6
    held = model.run(plant, Scripted(on), constant(matched), periods=5)
    assert np.max(np.abs(held.vout - 0.9)) < 1e-12
    # A load matched to five equal units leaves a known slope.
    drift = model.run(plant, Scripted(on), constant(5 * 0.5e-3 - 10e-6), periods=5)
    slope = 0.5e-3 * (plant.unit_spread[on].sum() - 5) / 1e-9
    assert drift.vout[-1] - 0.9 == pytest.approx(slope * 50e-9, rel=1e-9)


@pytest.mark.parametrize("which, delay", [("main", 3e-9), ("main", 4e-9), ("dither", 2e-9), ("dither", 1e-9)])
def test_unit_delay_shows_up_as_the_right_shift(which, delay):
    plant = flat(**{f"{which}_delay": delay})
    four = units(0, 1, 2, 3)
    sets = (units(), four) if which == "main" else (four, four)
    result = model.run(plant, Scripted(units(), {3: sets}), constant(1e-3 - 10e-6), periods=6)
    assert result.time[np.argmin(result.vout)] == pytest.approx(3 * PERIOD + delay, abs=1e-15)


def test_unit_rise_puts_the_turn_at_the_middle_of_a_ramp():
    # Four units of 0.5 mA against 1 mA: the net current turns when the ramp is half done.
    plant = flat(unit_rise=0.4e-9)
    result = model.run(plant, Scripted(units(), {3: (units(), units(0, 1, 2, 3))}), constant(1e-3 - 10e-6), periods=6)
    assert result.time[np.argmin(result.vout)] == pytest.approx(3 * PERIOD + 3e-9 + 0.2e-9, abs=1e-15)


def test_vin_step_moves_every_unit_on_by_its_slope():
    plant = flat(unit_vin_slope=2e-3)
    on = units(0, 1, 2, 3, 4)
    result = model.run(plant, Scripted(on), constant(5 * 0.5e-3 - 10e-6),
                       vin=lambda t: np.where(np.asarray(t) < 20e-9, 1.2, 1.25), periods=6)
    rate = 5 * 2e-3 * 0.05 / 1e-9
    assert result.vout[-1] - 0.9 == pytest.approx(rate * 40e-9, rel=1e-9)


@pytest.mark.parametrize("sample, offset, decision", [
    (0.25e-9, 0.0, 0),     # 0.9 V + 0.25 mV at the sample
    (0.75e-9, 0.0, 1),     # 0.9 V - 0.25 mV
    (0.25e-9, 0.5e-3, 1),  # trip point 0.5 mV above VREF
    (0.75e-9, -0.5e-3, 0),
])
def test_decision_at_the_sampling_instant_and_trip_point(sample, offset, decision):
    # 1 mA on 1 nF and no bleeder, so VOUT falls by 1 mV a nanosecond from 0.9005 V.
    plant = flat(sample_delay=sample, offset=offset, bleed_current=0.0, dither_delay=2e-9)
    controller = Scripted(units())
    model.run(plant, controller, constant(1e-3), periods=1, vout_start=0.9005)
    assert controller.decisions == [decision]


def test_noise_is_seeded_and_switchable():
    plant = replace(SS_HOT, noise=1e-3)
    first, second, other, off = (model.run(plant, model.RingController(), constant(3e-3), periods=100, noise_seed=seed)
                                 for seed in (7, 7, 8, None))
    quiet = model.run(replace(SS_HOT, noise=0.0), model.RingController(), constant(3e-3), periods=100, noise_seed=7)
    assert np.array_equal(first.vout, second.vout)
    assert not np.array_equal(first.decision, other.decision)
    assert np.array_equal(off.vout, quiet.vout)


def test_bad_parameters_fail():
    with pytest.raises(ValueError):
        flat(unit_current=[0.4e-3, 0.5e-3])  # rising with VOUT
    with pytest.raises(ValueError):
        flat(main_delay=1e-9)  # before the dither pair
    with pytest.raises(ValueError):
        flat(unit_spread=np.full(18, 1.1))
    with pytest.raises(ValueError):
        model.run(flat(), Scripted(units()), constant(0.0), periods=2, substep=0.3e-9)


# CONTROLLER AGAINST THE LOGIC BENCH'S REFERENCE

def read_decisions():
    lines = (CASES / "decisions.txt").read_text().splitlines()
    values = [line.strip() for line in lines if not line.startswith("//")]
    assert set(values) <= {"0", "1"}
    return [int(value) for value in values]


def bits(text):
    """ON[17:0] as printed, unit 17 first."""
    return np.array([character == "1" for character in reversed(text)])


def test_controller_matches_the_reference_bench(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the sequence bench")
    decisions = read_decisions()
    sources = [ROOT / "tb" / "ring_sequence_tb.sv", ROOT / "tb" / "ring_reference.sv",
               ROOT / "rtl" / "ring_controller.sv", *sorted((ROOT / "tb").glob("sg13g2_*.v"))]
    subprocess.run(["iverilog", "-g2012", "-o", "sequence.vvp", *map(str, sources)], cwd=tmp_path, check=True)
    output = subprocess.run(["vvp", "-n", "sequence.vvp", f"+decisions={CASES / 'decisions.txt'}",
                             f"+count={len(decisions)}"], cwd=tmp_path, check=True, capture_output=True,
                            text=True).stdout.splitlines()
    assert output[-1] == f"done {len(decisions)}"
    rows = output[:-1]
    assert len(rows) == len(decisions)

    controller = model.RingController()
    misses = []
    for index, (line, decision) in enumerate(zip(rows, decisions)):
        match = re.fullmatch(r"([01]) ([01]{18}) ([01]{18}) ([01]{18})", line)
        assert match, f"unreadable line {index}: {line!r}"
        assert int(match[1]) == decision
        dither, main = controller.edge(decision)
        for name, ours, theirs in (("dither", dither, match[2]), ("reference", main, match[3]),
                                   ("rtl", main, match[4])):
            if not np.array_equal(ours, bits(theirs)):
                misses.append((index, name))
    assert misses == []


def test_shared_decisions_reach_full_rate_both_ways_the_full_ring_and_n_zero():
    controller = model.RingController()
    take_backs, full, parked, previous = {0: 0, 1: 0}, 0, 0, 0
    for decision in read_decisions():
        code = controller.code
        _, on = controller.edge(decision)
        if decision != previous and controller.code != code:
            take_backs[decision] += 1
        full += on.all()
        parked += controller.code == 0 and code > 0
        previous = decision
    assert len(read_decisions()) >= 3000
    assert min(take_backs.values()) >= 10 and full >= 10 and parked >= 10


def counts(controller, decisions):
    return [int(controller.edge(decision)[1].sum()) for decision in decisions]


def test_take_back_after_a_run_of_2k():
    assert counts(model.RingController(), [1] * 10 + [0] * 9) == [2, 2, 3, 3, 3, 4, 5, 6, 7, 8, 5, 5, 5, 4, 3, 2, 1, 0, 0]


def test_k_cadence_without_the_2k_rule():
    controller = model.RingController(model.RunRule(k=3, full_rate=False))
    assert counts(controller, [1] * 12 + [0] * 3) == [2, 2, 3, 3, 3, 4, 4, 4, 5, 5, 5, 6, 4, 4, 3]
    controller = model.RingController(model.RunRule(k=4))
    assert counts(controller, [1] * 10) == [2, 2, 2, 3, 3, 3, 3, 4, 5, 6]


def test_n_holds_at_both_ends_and_a_held_run_takes_nothing_back():
    controller = model.RingController()
    counts(controller, [1] * 30)
    assert controller.code == 16 and controller.on().all()
    # The run was held at 16, so the reversal only drops the pair.
    assert counts(controller, [0, 0, 0]) == [16, 16, 15]
    counts(controller, [0] * 30)
    assert controller.code == 0
    assert counts(controller, [1, 1, 1]) == [2, 2, 3]


def test_dither_pair_joins_at_the_head_and_leaves_at_the_tail():
    controller = model.RingController()
    controller.tail, controller.length, controller.code = 15, 5, 5  # units 15 to 1, n = 5, p = 0
    dither, main = controller.edge(1)
    assert np.array_equal(dither, units(15, 16, 17, 0, 1, 2, 3))
    assert np.array_equal(main, dither)
    dither, main = controller.edge(0)
    assert np.array_equal(dither, units(17, 0, 1, 2, 3))


def test_published_controller_moves_n_every_edge_with_the_pair_on_16_and_17():
    controller = model.ShiftController()
    assert counts(controller, [1, 1, 1, 0, 0, 0]) == [3, 4, 5, 2, 1, 0]
    dither, main = controller.edge(1)
    assert np.array_equal(dither, units(16, 17)) and np.array_equal(main, units(0, 16, 17))
    counts(controller, [1] * 20)
    assert controller.code == 16 and controller.on().all()


# TRANSIENT RULES

def rule(**options):
    return model.RingController(model.RunRule(**options))


def preset(controller, code):
    controller.reset(code, enable=False)
    return controller


def test_half_take_back_at_once_after_a_climb():
    # Six units added (K step, 2K step, four at full rate), three taken back, full rate again at 2K.
    controller = rule(share=0.5)
    assert counts(controller, [1] * 10 + [0] * 4) == [2, 2, 3, 3, 3, 4, 5, 6, 7, 8, 3, 3, 3, 2]


def test_half_take_back_at_once_after_a_descent():
    controller = preset(rule(share=0.5), 10)
    assert counts(controller, [0] * 9 + [1] * 4) == [10, 10, 9, 9, 9, 8, 7, 6, 5, 9, 9, 9, 10]


def test_three_quarter_share_rounds_down_and_takes_at_least_one():
    controller = rule(share=0.75)
    assert counts(controller, [1] * 10 + [0]) == [2, 2, 3, 3, 3, 4, 5, 6, 7, 8, 2]
    controller = rule(share=0.25)
    assert counts(controller, [1] * 7 + [0]) == [2, 2, 3, 3, 3, 4, 5, 2]  # a quarter of 3 is still one


def test_take_back_an_edge_stops_when_dec_reverses():
    controller = rule(share=0.5, per_edge=True)
    assert counts(controller, [1] * 10 + [0] * 5) == [2, 2, 3, 3, 3, 4, 5, 6, 7, 8, 5, 4, 3, 2, 1]
    controller = rule(share=0.5, per_edge=True)
    assert counts(controller, [1] * 10 + [0, 1, 1, 1]) == [2, 2, 3, 3, 3, 4, 5, 6, 7, 8, 5, 7, 7, 8]


def test_take_back_after_a_held_run_is_nothing():
    controller = rule(share=0.5)
    counts(controller, [1] * 30)
    assert counts(controller, [0, 0, 0]) == [16, 16, 15]


def test_lockout_keeps_the_k_cadence_until_two_short_runs():
    controller = rule(lockout=2)
    assert counts(controller, [1] * 10 + [0] * 6) == [2, 2, 3, 3, 3, 4, 5, 6, 7, 8, 5, 5, 5, 4, 4, 4]
    today = rule()
    assert counts(today, [1] * 10 + [0] * 6) == [2, 2, 3, 3, 3, 4, 5, 6, 7, 8, 5, 5, 5, 4, 3, 2]
    # A long run keeps the lock, then two short runs release full rate.
    assert counts(controller, [1] * 6 + [0, 0, 1, 0]) == [6, 6, 7, 7, 7, 8, 6, 6, 8, 6]
    assert counts(controller, [1] * 8) == [8, 8, 9, 9, 9, 10, 11, 12]


def test_end_take_back_after_a_descent_that_reached_zero():
    # The descent's last edge took n to 0, so the reversal puts half of its five units back.
    controller = preset(rule(share=0.5, end_take_back=True), 5)
    assert counts(controller, [0] * 9 + [1]) == [5, 5, 4, 4, 4, 3, 2, 1, 0, 4]
    # One more low edge at n = 0 and nothing is taken back, as today.
    controller = preset(rule(share=0.5, end_take_back=True), 5)
    assert counts(controller, [0] * 10 + [1]) == [5, 5, 4, 4, 4, 3, 2, 1, 0, 0, 2]
    controller = preset(rule(share=0.5), 5)
    assert counts(controller, [0] * 9 + [1]) == [5, 5, 4, 4, 4, 3, 2, 1, 0, 2]


@pytest.mark.parametrize("first_share, after", [(1.0, 0), (0.5, 2)])
def test_soft_start_cadence_and_first_reversal(first_share, after):
    controller = rule(share=0.5, soft_start=(10, 10, 5), first_share=first_share)
    climb = counts(controller, [1] * 30)
    assert [index + 1 for index in range(1, 30) if climb[index] > climb[index - 1]] == [10, 20, 25, 28]
    assert controller.code == 4  # no full rate before the first reversal
    assert counts(controller, [0]) == [after]
    # The normal rule from there on, with full rate at 2K.
    assert counts(controller, [1] * 8)[-3:] == [after + 4, after + 5, after + 6]


def test_soft_start_only_from_enable():
    controller = preset(rule(soft_start=(10, 10, 5)), 4)
    assert counts(controller, [1] * 7) == [6, 6, 7, 7, 7, 8, 9]
    controller.reset()
    assert counts(controller, [1] * 7) == [2] * 7


def sinks(controller, decisions):
    return [(int(controller.edge(decision)[1].sum()), controller.sink) for decision in decisions]


def test_sink_arms_after_a_full_rate_descent_and_a_high_decision_releases_it():
    controller = preset(rule(share=0.5, sink=True), 4)
    trace = sinks(controller, [0] * 10 + [1] * 3)
    assert [units for units, _ in trace] == [4, 4, 3, 3, 3, 2, 1, 0, 0, 0, 2, 2, 3]
    assert [on for _, on in trace] == [False] * 8 + [True, True, False, False, False]


def test_release_wait_delays_the_first_step_after_the_release():
    controller = preset(rule(share=0.5, sink=True, release_wait=3), 4)
    trace = sinks(controller, [0] * 10 + [1] * 6)
    assert [units for units, _ in trace][10:] == [2, 2, 2, 2, 2, 3]


def test_sink_stays_off_after_a_k_cadence_descent_and_en_clears_it():
    controller = preset(rule(sink=True), 1)
    assert not any(on for _, on in sinks(controller, [0] * 20))
    controller = preset(rule(sink=True), 3)
    assert sinks(controller, [0] * 8)[-1] == (0, True)
    controller.reset()
    assert controller.sink is False and controller.on().sum() == 0


def test_bad_rules_fail():
    for options in ({"share": 0.0}, {"share": 1.5}, {"per_edge": True}, {"soft_start": (10, 0)},
                    {"first_share": 2.0}, {"lockout": -1}, {"sink": True, "full_rate": False},
                    {"release_wait": -1}):
        with pytest.raises(ValueError):
            model.RunRule(**options)


class Sinking(Scripted):
    """All units off, the sink turned on at one edge and off at a later one."""

    def __init__(self, on_edge, off_edge):
        super().__init__(units())
        self.on_edge, self.off_edge = on_edge, off_edge
        self.sink = False

    def edge(self, decision):
        result = super().edge(decision)
        self.sink = self.on_edge <= self.count - 1 < self.off_edge
        return result


def test_sink_current_flows_from_the_main_delay_of_its_edges():
    sink_vout, sink_current = [0.0, 1.2], [2e-3, 2e-3]
    plant = flat(bleed_current=0.0, sink_vout=sink_vout, sink_current=sink_current)
    result = model.run(plant, Sinking(2, 4), constant(0.0), periods=6)
    at = lambda time: np.interp(time, result.time, result.vout)
    assert at(20e-9 + 3e-9) == pytest.approx(0.9, abs=1e-12)
    # 2 mA on 1 nF from 3 ns after the third edge to 3 ns after the fifth.
    assert at(60e-9) - 0.9 == pytest.approx(-2e-3 / 1e-9 * 20e-9, rel=1e-9)
    assert list(result.sink) == [False, False, True, True, False, False]
    with pytest.raises(ValueError):
        model.run(flat(), Sinking(2, 4), constant(0.0), periods=6)


def test_sink_estimate_follows_the_square_law():
    vout, current = model.sink_estimate(1.2, 0.4, 6.25e-3, vout=[0.0, 0.4, 0.8, 0.9])
    # beta/2 (0.8 V)^2 = 2 mA in saturation, beta (0.8 * 0.4 - 0.08) = 1.5 mA at 0.4 V.
    assert current == pytest.approx([0.0, 1.5e-3, 2e-3, 2e-3])
    with pytest.raises(ValueError):
        model.sink_estimate(1.2, 1.3, 6.25e-3)
    with pytest.raises(ValueError):
        flat(sink_vout=[0.0, 1.0], sink_current=[1e-3, -1e-3])


def test_load_knee_stops_a_sink_load_at_ground():
    plant = flat(bleed_current=0.0)
    result = model.run(plant, Scripted(units()), constant(3e-3), periods=20, vout_start=0.1, load_knee=0.05)
    assert result.vout.min() > 0
    free = model.run(plant, Scripted(units()), constant(3e-3), periods=20, vout_start=0.1)
    assert free.vout[-1] == pytest.approx(0.1 - 3e-3 / 1e-9 * 200e-9, rel=1e-9)


# FIGURES

def test_halving_the_sub_step_moves_ripple_under_one_percent():
    for plant in (SS_HOT, FF_COLD):
        ripples = [model.steady(model.run(plant, model.RingController(), constant(3e-3), periods=400,
                                          start_code=model.preset_code(plant, 3e-3), substep=step))["ripple"]
                   for step in (0.1e-9, 0.05e-9)]
        assert ripples[1] == pytest.approx(ripples[0], rel=0.01)


@pytest.mark.parametrize("plant", [SS_HOT, FF_COLD], ids=["ss_hot", "ff_cold"])
def test_steady_ripple_at_3ma_in_the_expected_range(plant):
    plant = replace(plant, noise=0.3e-3)
    result = model.run(plant, model.RingController(), constant(3e-3), periods=500, noise_seed=1,
                       start_code=model.preset_code(plant, 3e-3))
    figures = model.steady(result)
    assert 5e-3 < figures["ripple"] < 40e-3
    assert figures["span"] <= 1
    assert figures["error"] < 10e-3


@pytest.mark.parametrize("plant", [SS_HOT, FF_COLD], ids=["ss_hot", "ff_cold"])
def test_load_step_and_startup_figures(plant):
    step = 3000e-9 + 2.5e-9
    result = model.run(plant, model.RingController(), model.load_step(2e-3, 4e-3, step), periods=550,
                       start_code=model.preset_code(plant, 2e-3))
    figures = model.step_response(result, step)
    assert 10e-3 < figures["droop"] < 110e-3
    assert 0 <= figures["recovery"] < 2500e-9
    start = model.run(plant, model.RingController(), constant(3e-3), periods=300, vout_start=0.0)
    assert 0 < model.startup_overshoot(start) < 0.3


def test_figures_fail_on_a_short_run():
    result = model.run(SS_HOT, model.RingController(), constant(3e-3), periods=150)
    with pytest.raises(measure.MeasureError):
        model.steady(result)
    with pytest.raises(measure.MeasureError):
        model.step_response(result, 1000e-9)


def test_operating_point_sets_i_over_u():
    plant = replace(SS_HOT, noise=0.5e-3)
    matched = model.at_operating_point(plant, units_on=7.4, load=3e-3, vout=0.905)
    bleed = 9e-6 + 10e-6 * 0.005
    assert matched.unit(0.905) == pytest.approx((3e-3 + bleed) / 7.4, rel=1e-9)
    assert matched.noise == 0.0
    assert matched.unit(0.6) / matched.unit(0.905) == pytest.approx(plant.unit(0.6) / plant.unit(0.905))


# STRESS BALANCE

def stress_balance(plant, controller):
    return activity.balance_pct(model.stress_activity(plant, controller))


@pytest.mark.parametrize("plant", [SS_HOT, FF_COLD], ids=["ss_hot", "ff_cold"])
def test_stress_balance_of_the_ring_meets_the_row(plant):
    assert stress_balance(plant, model.RingController()) <= 10


def test_published_controller_balances_far_worse():
    ring = stress_balance(SS_HOT, model.RingController())
    published = stress_balance(SS_HOT, model.ShiftController())
    assert published > 100 > 5 * ring


def test_turn_advance_helps_a_steady_odd_n():
    load = constant(4 * SS_HOT.unit(0.9))  # holds n = 3
    balance = {}
    for advance in (True, False):
        result = model.run(SS_HOT, model.RingController(turn_advance=advance), load, periods=2000,
                           start_code=3)
        assert set(result.code[200:]) == {3}
        balance[advance] = activity.balance_pct(activity.activity(result.on[200:]))
    assert balance[False] > balance[True] + 3


def test_moving_mark_spreads_the_advance_over_every_unit():
    """Held at an even n for 2000 periods, a fixed mark would leave the same units short every turn."""
    load = constant(5 * SS_HOT.unit(0.9))  # holds n = 4
    controller = model.RingController()
    result = model.run(SS_HOT, controller, load, periods=2000, start_code=4)
    assert set(result.code[200:]) == {4}
    assert activity.balance_pct(activity.activity(result.on[200:])) < 5
    assert controller.mark != 0


def test_stress_profile_holds_odd_and_even_codes():
    load = model.stress_profile(SS_HOT)
    result = model.run(SS_HOT, model.RingController(), load, periods=2000, start_code=3)
    held = [np.bincount(result.code[start + 100:start + 250]).argmax() for start in range(0, 1500, 250)]
    assert held == [3, 5, 7, 2, 4, 6]


# NBTI

def test_threshold_shift_follows_the_sixth_root():
    shift = nbti.threshold_shift([1.0, 1 / 64, 0.0], shift_at_full=30e-3)
    assert shift == pytest.approx([30e-3, 15e-3, 0.0])
    with pytest.raises(ValueError):
        nbti.threshold_shift([1.2])
    with pytest.raises(ValueError):
        nbti.threshold_shift([-0.1])


def test_aged_units_lose_sensitivity_times_shift():
    factors = np.zeros(18)
    factors[:5] = 1.0
    old = nbti.aged(flat(), factors, sensitivity=2e-3)
    assert old.unit_loss[:5] == pytest.approx(np.full(5, 60e-6))
    assert old.unit_loss[5:] == pytest.approx(np.zeros(13))
    # Five aged units on against the fresh load: VOUT falls at 5 x 60 uA on 1 nF.
    result = model.run(old, Scripted(units(0, 1, 2, 3, 4)), constant(5 * 0.5e-3 - 10e-6), periods=2)
    assert result.vout[-1] - 0.9 == pytest.approx(-300e-6 / 1e-9 * 20e-9, rel=1e-9)


def test_nbti_growth_is_zero_without_sensitivity_and_falls_with_weaker_units():
    loads = np.linspace(2.8e-3, 3.2e-3, 3)
    none = nbti.growth(FF_COLD, model.RingController(), 0.0, loads=loads)
    assert none.growth_pct == 0.0
    for controller in (model.RingController(), model.ShiftController()):
        strong = nbti.growth(FF_COLD, controller, 10e-3, loads=loads)
        assert strong.ripple_after < strong.ripple_before


# AGREEMENT

@pytest.mark.parametrize("value, reference, error", [(11.0, 10.0, 10.0), (9.0, 10.0, 10.0), (20.0, 10.0, 100.0),
                                                     (10.0, 20.0, 50.0)])
def test_relative_error_of_known_pairs(value, reference, error):
    assert model_bench.relative_error_pct(value, reference) == pytest.approx(error)


@pytest.mark.parametrize("reference", [0.0, -1.0, float("nan")])
def test_relative_error_fails_without_a_reference(reference):
    with pytest.raises(measure.MeasureError):
        model_bench.relative_error_pct(10.0, reference)


def test_agreement_takes_the_block_parameters_as_they_are_with_the_noise_off():
    noisy = replace(SS_HOT, noise=0.5e-3)
    quiet = model.run(SS_HOT, model.RingController(), model_bench.ramped(3e-3), periods=200)
    expected = model.steady(quiet, 150)["ripple"]
    transistors = {"load": 3e-3, "ripple_mv": expected * 1e3 * 1.25, "mean_units": 7.5, "mean_vout": 0.9015}
    figures = model_bench.agreement(noisy, transistors)
    assert figures["quiet_ripple_mv"] == pytest.approx(expected * 1e3, rel=1e-12)
    assert figures["ripple_error_pct"] == pytest.approx(20.0)
    # Nothing of the transistor run's operating point enters the row.
    moved = dict(transistors, mean_units=6.0, mean_vout=0.91)
    assert model_bench.agreement(noisy, moved)["ripple_error_pct"] == figures["ripple_error_pct"]
