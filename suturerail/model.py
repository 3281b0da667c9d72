import bisect
import math
from dataclasses import dataclass, field, replace

import numpy as np

from . import activity, measure

UNITS = 18
TOP = 16  # largest main code


# CORNER

@dataclass(frozen=True)
class Corner:
    """Block-run figures of one corner, in SI units."""

    vin: float
    capacitance: float  # F at VOUT
    unit_vout: np.ndarray  # V
    unit_current: np.ndarray  # A, one unit at VIN = vin
    sample_delay: float  # CLK rise to the comparator's sampling instant
    dither_delay: float  # CLK rise to the dither pair's unit gates
    main_delay: float  # CLK rise to the main code's unit gates
    vref: float = 0.9
    period: float = 10e-9
    unit_rise: float = 0.0  # linear ramp of a unit's current after its gate switches
    unit_vin_slope: float = 0.0  # A/V at VOUT = vref
    unit_spread: np.ndarray = field(default_factory=lambda: np.ones(UNITS))
    unit_loss: np.ndarray = field(default_factory=lambda: np.zeros(UNITS))  # A, aging
    bleed_current: float = 0.0  # bleeder less off-array leakage at vref
    bleed_conductance: float = 0.0
    offset: float = 0.0  # trip point less VREF
    noise: float = 0.0  # V rms at the input, an estimate from .noise
    sink_vout: np.ndarray = field(default_factory=lambda: np.zeros(0))  # V, empty for no discharge sink
    sink_current: np.ndarray = field(default_factory=lambda: np.zeros(0))  # A, sink on

    def __post_init__(self):
        for name in ("unit_vout", "unit_current", "unit_spread", "unit_loss", "sink_vout", "sink_current"):
            object.__setattr__(self, name, np.array(getattr(self, name), dtype=float))
        vout, current = self.unit_vout, self.unit_current
        if vout.ndim != 1 or vout.shape != current.shape or len(vout) < 2:
            raise ValueError("unit_vout and unit_current must be equal 1-D arrays of two points or more")
        if np.any(np.diff(vout) <= 0) or np.any(np.diff(current) > 0):
            raise ValueError("the unit curve must have rising VOUT and falling current")
        if self.unit_spread.shape != (UNITS,) or self.unit_loss.shape != (UNITS,):
            raise ValueError(f"unit_spread and unit_loss need {UNITS} values")
        if abs(self.unit_spread.mean() - 1) > 1e-6 or np.any(self.unit_spread <= 0):
            raise ValueError("unit_spread must be positive with a mean of 1")
        if self.capacitance <= 0 or self.period <= 0 or self.unit_rise < 0 or self.noise < 0:
            raise ValueError("capacitance and period must be positive, unit_rise and noise not negative")
        if not 0 <= self.sample_delay <= self.dither_delay <= self.main_delay < self.period:
            raise ValueError("delays must run sample, dither, main inside one period")
        sink_vout, sink_current = self.sink_vout, self.sink_current
        if sink_vout.size or sink_current.size:
            if sink_vout.ndim != 1 or sink_vout.shape != sink_current.shape or len(sink_vout) < 2:
                raise ValueError("sink_vout and sink_current must be equal 1-D arrays of two points or more")
            if np.any(np.diff(sink_vout) <= 0) or np.any(sink_current < 0):
                raise ValueError("the sink curve must have rising VOUT and no negative current")

    def unit(self, vout):
        """u(V), one unit's current at VIN = vin."""
        return np.interp(vout, self.unit_vout, self.unit_current)

    @property
    def has_sink(self):
        return self.sink_vout.size > 0


# DISCHARGE SINK ESTIMATE
# Square law for an NMOS with its gate at VIN and its drain at VOUT, until the
# drawn slice has a block run. The threshold and the gain factor are the
# caller's estimate for the corner.

def sink_estimate(vin, threshold, gain, vout=None):
    """VOUT and the current of the sink, beta/2 (VIN - VT)^2 in saturation and
    beta ((VIN - VT) VOUT - VOUT^2/2) below it."""
    if gain <= 0 or not 0 < threshold < vin:
        raise ValueError("the sink needs a positive gain factor and a threshold below VIN")
    vout = np.linspace(0.0, 1.4, 141) if vout is None else np.asarray(vout, dtype=float)
    overdrive = vin - threshold
    drain = np.minimum(vout, overdrive)
    return vout, gain * (overdrive * drain - drain * drain / 2)


def at_operating_point(corner, units_on, load, vout):
    """The corner with u scaled so that the mean unit current at vout is
    u_eff = (I_load + bleed) / units_on, with the noise off."""
    bleed = corner.bleed_current + corner.bleed_conductance * (vout - corner.vref)
    target = (load + bleed) / units_on
    scale = (target + corner.unit_loss.mean()) / (corner.unit(vout) * corner.unit_spread.mean())
    return replace(corner, unit_current=corner.unit_current * scale, noise=0.0)


# CONTROLLERS

class RunRule:
    """n steps toward DEC after K equal decisions in a row. With the 2K rule, n
    steps on every edge once the run reaches 2K, and the reversal that ends such
    a run takes units back unless n sat at either end. By default the take-back
    is one unit (the count restarts at K).

    share takes back that fraction of the units the run's own steps added, at
    least one, at once or (per_edge) one an edge while DEC holds. soft_start
    gives the high decisions before each of the first units after EN, then K,
    with no full rate until the first reversal, which takes back first_share of
    n. lockout keeps full rate off after each full-rate reversal until that many
    runs in a row end short of 2K. sink arms the discharge sink after a
    full-rate descent has reached n = 0 and DEC is still low, and the first high
    decision releases it with nothing taken back; release_wait adds that many
    equal decisions before the first step after the release. end_take_back takes units
    back also where the run's last edge moved n to 0 or 16; by default n at
    either end takes nothing back."""

    def __init__(self, k=3, full_rate=True, share=None, per_edge=False, soft_start=(), first_share=1.0,
                 lockout=0, sink=False, end_take_back=False, release_wait=0):
        if k < 1:
            raise ValueError("K must be at least 1")
        if share is not None and not 0 < share <= 1:
            raise ValueError("the take-back share must lie in (0, 1]")
        if not 0 <= first_share <= 1 or any(count < 1 for count in soft_start) or lockout < 0 or release_wait < 0:
            raise ValueError("soft-start counts must be positive, first_share in [0, 1], lockout not negative")
        if (share is not None or per_edge or soft_start or lockout or sink or end_take_back or release_wait) \
                and not full_rate:
            raise ValueError("the transient rules need the 2K rule")
        if per_edge and share is None:
            raise ValueError("a take-back an edge needs a share")
        self.k, self.full_rate = k, full_rate
        self.share, self.per_edge = share, per_edge
        self.soft_start, self.first_share = tuple(soft_start), first_share
        self.lockout, self.use_sink = lockout, sink
        self.end_take_back, self.release_wait = end_take_back, release_wait
        self.reset()

    def reset(self, enable=False):
        self.run = 0
        self.previous = 0
        self.added = 0  # units the run's own steps moved
        self.owed = 0  # take-back units still to come, one an edge
        self.streak = 0  # equal decisions, up to 2K
        self.locked, self.calm = False, 0
        self.landed, self.sink = False, False
        self.moved = False  # the last edge moved n
        self.soft = 0 if enable and self.soft_start else None  # index of the next soft-start unit
        self.soft_run = 0

    @staticmethod
    def bounded(step, decision, code):
        if decision:
            return min(step, TOP - code)
        return -min(step, code)

    def change(self, decision, code):
        """Signed change of n on this edge."""
        step = self.next_change(decision, code)
        self.moved = step != 0
        return step

    def next_change(self, decision, code):
        k, top = self.k, 2 * self.k
        reversal = decision != self.previous
        self.previous = decision
        if self.soft is not None:
            return self.soft_change(decision, code, reversal)

        # REVERSAL
        if reversal:
            full = self.full_rate and self.run == top and not self.locked
            held = (code == 0 if decision else code == TOP) and not (self.end_take_back and self.moved)
            self.calm = self.calm + 1 if self.streak < top else 0
            self.streak, self.owed, self.landed = 1, 0, False
            if self.sink:
                # The releasing edge takes nothing back, so the descent is not re-added into no load.
                self.sink, self.run, self.added = False, 1 - self.release_wait, 0
                return 0
            if self.locked and self.calm >= self.lockout:
                self.locked = False
            if self.lockout and full:
                self.locked, self.calm = True, 0
            if not full or held:
                self.run, self.added = 1, 0
                return self.step(decision, code)
            take = 1 if self.share is None else max(1, int(self.added * self.share + 1e-9))
            self.run, self.added = k, 0
            if self.share is None:
                return self.step(decision, code)
            if self.per_edge:
                self.owed = take - 1
                return self.bounded(1, decision, code)
            return self.bounded(take, decision, code)

        # SAME DECISION
        self.streak = min(self.streak + 1, top)
        if self.use_sink and self.landed and not decision and code == 0:
            self.sink = True
        if self.full_rate and not self.locked:
            self.run = min(self.run + 1, top)
        else:
            self.run = self.run % k + 1
        if self.owed:
            self.owed -= 1
            return self.bounded(1, decision, code)
        return self.step(decision, code)

    def step(self, decision, code):
        """The K-cadence or full-rate step of the run."""
        if self.run == self.k or (self.full_rate and not self.locked and self.run == 2 * self.k):
            change = self.bounded(1, decision, code)
            self.added += abs(change)
            if change < 0 and code == 1 and self.run == 2 * self.k:
                self.landed = True
            return change
        return 0

    def soft_change(self, decision, code, reversal):
        """From EN until the first reversal from high to low."""
        if decision:
            self.soft_run += 1
            count = self.soft_start[self.soft] if self.soft < len(self.soft_start) else self.k
            if self.soft_run < count:
                return 0
            self.soft_run = 0
            self.soft = min(self.soft + 1, len(self.soft_start))
            return self.bounded(1, decision, code)
        if not reversal:
            return 0
        self.soft = None
        self.run, self.streak, self.added = 1, 1, 0
        return -int(code * self.first_share + 1e-9)


class RingController:
    """The RTL ring kept as a tail and a length n + 2p."""

    def __init__(self, rule=None, turn_advance=True):
        self.rule = rule if rule is not None else RunRule()
        self.turn_advance = turn_advance  # off only to show what the advance is for
        self.reset()

    def reset(self, code=0, enable=None):
        self.rule.reset(enable=code == 0 if enable is None else enable)
        self.tail, self.length, self.code, self.decision = 0, code, code, 0
        self.mark = 0  # unit whose leaving sets the next turn advance

    @staticmethod
    def units(tail, length):
        return (np.arange(UNITS) - tail) % UNITS < length

    @staticmethod
    def stored_holds(tail, length, decision, unit):
        # The stored arc also holds the two units past the head after a low decision.
        return (unit - tail) % UNITS < (length if decision else length + 2)

    def on(self):
        return self.units(self.tail, self.length)

    @property
    def sink(self):
        return self.rule.sink

    def edge(self, decision):
        """ON at the dither gates, then at the main gates, for one CKD edge."""
        decision = int(bool(decision))
        dither = self.on()
        if decision > self.decision:
            dither[(self.tail + self.length + np.arange(2)) % UNITS] = True
        elif decision < self.decision:
            dither[(self.tail + np.arange(2)) % UNITS] = False

        change = self.rule.change(decision, self.code)
        tail = self.tail + max(-change, 0) + 2 * (decision < self.decision)
        length = self.length + change + 2 * (decision - self.decision)
        tail %= UNITS

        # ONE EXTRA UNIT A TURN
        # Where the marked unit leaves, and the mark then moves on by one.
        if self.turn_advance and self.stored_holds(self.tail, self.length, self.decision, self.mark) \
                and not self.stored_holds(tail, length, decision, self.mark):
            tail = (tail + 1) % UNITS
            self.mark = (self.mark + 1) % UNITS

        self.tail, self.length, self.code, self.decision = tail, length, self.code + change, decision
        return dither, self.on()


class ShiftController:
    """The published controller: a bidirectional shift register holding units 0
    to n-1, n moving one unit toward DEC on every edge, the pair on 16 and 17."""

    def __init__(self, rule=None):
        self.rule = rule if rule is not None else RunRule(k=1, full_rate=False)
        self.reset()

    def reset(self, code=0):
        self.rule.reset()
        self.code, self.decision = code, 0

    def units(self, code, decision):
        on = np.arange(UNITS) < code
        on[TOP:] = bool(decision)
        return on

    def on(self):
        return self.units(self.code, self.decision)

    def edge(self, decision):
        decision = int(bool(decision))
        dither = self.units(self.code, decision)
        self.code += self.rule.change(decision, self.code)
        self.decision = decision
        return dither, self.on()


# PLANT

@dataclass
class Trace:
    corner: Corner
    time: np.ndarray  # sub-step grid
    vout: np.ndarray
    decision: np.ndarray  # per period, from the sample after each CLK rise
    code: np.ndarray  # n after the edge
    on: np.ndarray  # periods x 18, ON after the edge
    sink: np.ndarray = None  # per period, discharge sink on after the edge


def ramp_mean(start, stop, at, rise):
    """Mean over start to stop of a ramp from 0 to 1 that begins at `at` and lasts `rise`."""
    def integral(x):
        x = np.maximum(x, 0.0)
        return x if rise == 0 else np.where(x < rise, x * x / (2 * rise), x - rise / 2)
    return (integral(stop - at) - integral(start - at)) / (stop - start)


def curve_lookup(xs, ys):
    """A piecewise-linear curve as a plain function of a float, clamped at both ends."""
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    slopes = (np.diff(ys) / np.diff(xs)).tolist()
    xs, ys = xs.tolist(), ys.tolist()
    last = len(xs) - 1

    def curve(v):
        index = bisect.bisect_right(xs, v) - 1
        if index < 0:
            return ys[0]
        if index >= last:
            return ys[last]
        return ys[index] + (v - xs[index]) * slopes[index]
    return curve


def unit_lookup(corner):
    """u(V) as a plain function of a float, clamped at both ends of the curve."""
    return curve_lookup(corner.unit_vout, corner.unit_current)


def run(corner, controller, load, vin=None, periods=400, noise_seed=None, vout_start=None, start_code=0,
        substep=0.1e-9, load_knee=None, enable=None):
    """C dV/dt = sum over units on of u_i(V, VIN(t)) - I_load(t) - (bleed_current + bleed_conductance (V - vref)),
    u_i = spread_i u(V) + unit_vin_slope (VIN(t) - vin) - loss_i, by forward Euler on a fixed sub-step
    with each unit's ramp averaged exactly over the sub-step.

    load and vin are functions of time in s (numpy arrays in, amperes and volts out). The
    comparator decides DEC = V < vref + offset + noise at sample_delay after each CLK rise. The
    controller needs reset(code), on(), edge(decision) giving the dither and main ON sets, and code.
    start_code presets n with the pair off, as the benches' .ic presets do; n = 0 is a start from EN
    unless enable says otherwise.

    With load_knee the load is I_load(t) tanh(max(V, 0) / load_knee), as the benches' sink, so that a
    start from VOUT = 0 does not drive VOUT below ground. A controller with a true sink attribute
    after an edge turns the corner's discharge sink on at the main delay of that edge."""
    steps = int(round(corner.period / substep))
    if steps < 10 or abs(steps * substep - corner.period) > 1e-6 * corner.period:
        raise ValueError("the sub-step must divide the period at least ten times")
    h = corner.period / steps
    scale = h / corner.capacitance
    spread, loss = corner.unit_spread, corner.unit_loss
    unit = unit_lookup(corner)
    sink = curve_lookup(corner.sink_vout, corner.sink_current) if corner.has_sink else None
    if load_knee is not None and load_knee <= 0:
        raise ValueError("the load knee must be positive")

    # SOURCES ON THE GRID
    def sampled(function, at, default):
        if function is None:
            return np.full(at.shape, default)
        return np.broadcast_to(np.asarray(function(at), dtype=float), at.shape).copy()

    starts = np.arange(periods * steps) * h
    sample_index = int(np.floor(corner.sample_delay / h + 1e-9))
    sample_part = max(corner.sample_delay - sample_index * h, 0.0)
    sample_mid = np.arange(periods) * corner.period + sample_index * h + sample_part / 2
    current = sampled(load, starts + h / 2, 0.0).reshape(periods, steps)
    supply = sampled(vin, starts + h / 2, corner.vin).reshape(periods, steps) - corner.vin
    sample_current = sampled(load, sample_mid, 0.0)
    sample_supply = sampled(vin, sample_mid, corner.vin) - corner.vin
    fixed = corner.bleed_current - corner.bleed_conductance * corner.vref
    conductance = corner.bleed_conductance

    noise = np.zeros(periods)
    if noise_seed is not None:
        noise = corner.noise * np.random.default_rng(noise_seed).standard_normal(periods)

    # STATE
    if enable is None:
        controller.reset(start_code)
    else:
        controller.reset(start_code, enable=enable)
    state = controller.on()
    settled = np.array([spread @ state, state.sum(), loss @ state], dtype=float)
    events = []  # switch time and its change of (sum spread, units, sum loss)
    vout = np.empty(periods * steps + 1)
    vout[0] = corner.vref if vout_start is None else vout_start
    decisions = np.zeros(periods, dtype=int)
    codes = np.zeros(periods, dtype=int)
    ons = np.zeros((periods, UNITS), dtype=bool)
    sinks = np.zeros(periods, dtype=bool)

    def drive(start, stop):
        total = np.tile(settled[:, None], (1, np.size(start)))
        for at, change in events:
            total += change[:, None] * ramp_mean(start, stop, at, corner.unit_rise)
        return total

    def integrate(k, first, last, sums, sink_parts):
        gain = (sums[0] * scale).tolist()
        leak = conductance * scale
        index = k * steps + first
        v = vout[index]
        if load_knee is None and not sink_parts.any():
            rest = ((corner.unit_vin_slope * supply[k, first:last] * sums[1] - sums[2] - current[k, first:last]
                     - fixed) * scale).tolist()
            for step_gain, step_rest in zip(gain, rest):
                v += unit(v) * step_gain + step_rest - leak * v
                index += 1
                vout[index] = v
            return
        rest = (corner.unit_vin_slope * supply[k, first:last] * sums[1] - sums[2] - fixed) * scale
        loads = (current[k, first:last] * scale).tolist()
        knee = 1.0 if load_knee is None else load_knee
        for step_gain, step_rest, step_load, step_sink in zip(gain, rest.tolist(), loads,
                                                              (sink_parts * scale).tolist()):
            if load_knee is not None:
                step_load *= math.tanh(max(v, 0.0) / knee)
            v += unit(v) * step_gain + step_rest - step_load - leak * v - (sink(v) * step_sink if step_sink else 0.0)
            index += 1
            vout[index] = v

    sink_on = False
    for k in range(periods):
        begin = k * corner.period
        for at, change in events:
            if at + corner.unit_rise <= begin:
                settled += change
        events = [(at, change) for at, change in events if at + corner.unit_rise > begin]
        grid = begin + np.arange(steps) * h

        # UP TO THE SAMPLE
        integrate(k, 0, sample_index, drive(grid[:sample_index], grid[:sample_index] + h),
                  np.full(sample_index, float(sink_on)))
        v = vout[k * steps + sample_index]
        if sample_part > 0:
            at = grid[sample_index]
            sums = drive(np.array([at]), np.array([at + sample_part]))[:, 0]
            load_now = sample_current[k] * (1.0 if load_knee is None else math.tanh(max(v, 0.0) / load_knee))
            v += sample_part / corner.capacitance * (
                unit(v) * sums[0] + corner.unit_vin_slope * sample_supply[k] * sums[1] - sums[2]
                - load_now - fixed - conductance * v - (sink(v) if sink_on else 0.0))
        decision = int(v < corner.vref + corner.offset + noise[k])

        # EDGE
        dither, main = controller.edge(decision)
        for at, after, before in ((corner.dither_delay, dither, state), (corner.main_delay, main, dither)):
            change = after.astype(float) - before.astype(float)
            if change.any():
                events.append((begin + at, np.array([spread @ change, change.sum(), loss @ change])))
        state = main
        decisions[k], codes[k], ons[k] = decision, controller.code, main

        # DISCHARGE SINK
        sink_next = bool(getattr(controller, "sink", False))
        if sink_next and sink is None:
            raise ValueError("the controller turned the discharge sink on, but the corner has no sink curve")
        sink_parts = np.full(steps - sample_index, float(sink_on))
        if sink_next != sink_on:
            sink_parts += (sink_next - sink_on) * ramp_mean(grid[sample_index:], grid[sample_index:] + h,
                                                            begin + corner.main_delay, 0.0)
        sinks[k] = sink_next

        # REST OF THE PERIOD
        integrate(k, sample_index, steps, drive(grid[sample_index:], grid[sample_index:] + h), sink_parts)
        sink_on = sink_next

    time = np.arange(periods * steps + 1) * h
    return Trace(corner, time, vout, decisions, codes, ons, sinks)


# LOADS

def load_step(before, after, at, edge=1e-9):
    """A current sink ramping from before to after over edge, starting at `at`."""
    return lambda t: before + (after - before) * np.clip((np.asarray(t) - at) / edge, 0.0, 1.0)


def load_profile(times, currents):
    """A current sink through the given corners, linear between them."""
    return lambda t: np.interp(t, times, currents)


def preset_code(corner, load):
    """The main code that carries the load at vref with the pair half on."""
    return int(np.clip(np.rint((load + corner.bleed_current) / corner.unit(corner.vref)) - 1, 0, TOP))


# FIGURES

def steady(result, periods=200):
    """Ripple (peak to peak), main-code span and mean error over the last periods."""
    period = result.corner.period
    if len(result.code) < periods:
        raise measure.MeasureError(f"the run holds fewer than {periods} periods")
    stop = len(result.code) * period
    start = stop - periods * period
    time, vout = result.time, result.vout
    return {"ripple": measure.peak_to_peak(time, vout, start, stop),
            "span": measure.code_span(result.code[-periods:]),
            "error": measure.mean_error(time, vout, result.corner.vref, start, stop)}


def step_response(result, step):
    """Droop, recovery and overshoot after a load step, as the droop bench defines them."""
    time, vout, period = result.time, result.vout, result.corner.period
    level = measure.level_before(time, vout, step, period)
    return {"droop": measure.droop(time, vout, step, period),
            "recovery": measure.recovery_time(time, vout, step, period),
            "overshoot": measure.overshoot(time, vout, level, step)}


def startup_overshoot(result):
    return measure.overshoot(result.time, result.vout, result.corner.vref, result.time[0])


# STRESS PROFILE

STRESS_WORTH = (4, 6, 8, 3, 5, 7)  # units of u(vref); the first three hold n odd, the rest even


def stress_profile(corner, periods=2000):
    """Steady loads held for 250 periods each, then 2 and 4 mA in turn every 50 periods, with 1 ns edges."""
    worth = corner.unit(corner.vref)
    levels = [(250, count * worth) for count in STRESS_WORTH]
    levels += [(50, 2e-3 if index % 2 == 0 else 4e-3) for index in range(10)]
    if sum(count for count, _ in levels) != periods:
        raise ValueError(f"the profile holds {sum(count for count, _ in levels)} periods, not {periods}")
    times, currents, start = [], [], 0.0
    for count, current in levels:
        times += [start + 1e-9, start + count * corner.period]
        currents += [current, current]
        start += count * corner.period
    times[0] = 0.0
    return load_profile(times, currents)


def stress_activity(corner, controller, periods=2000):
    """Activity factor of each unit over the stress profile, noise off."""
    load = stress_profile(corner, periods)
    result = run(corner, controller, load, periods=periods, start_code=preset_code(corner, load(0.0)))
    return activity.activity(result.on)
