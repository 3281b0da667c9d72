import numpy as np


class MeasureError(ValueError):
    pass


def window(time, start, stop):
    """Index mask of start <= t < stop; an empty or out-of-run window is an error."""
    if stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-12:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    mask = (time >= start) & (time < stop)
    if mask.sum() < 2:
        raise MeasureError(f"window {start:g} to {stop:g} s holds fewer than two samples")
    return mask


def running_mean(time, value, span):
    """Mean of value over the span ending at each sample; NaN until a whole span is there."""
    step = np.median(np.diff(time))
    if not np.allclose(np.diff(time), step, rtol=1e-3, atol=1e-15):
        raise MeasureError("the trace is not uniformly sampled")
    count = int(round(span / step))
    if count < 1 or count > len(value):
        raise MeasureError(f"a span of {span:g} s does not fit the trace")
    total = np.concatenate(([0.0], np.cumsum(value)))
    mean = np.full(len(value), np.nan)
    mean[count - 1:] = (total[count:] - total[:-count]) / count
    return mean


def settle_time(time, vout, vref, start, band=25e-3, span=100e-9):
    """From start to the last time the running mean lies outside vref +/- band."""
    mean = running_mean(time, vout, span)
    after = (time >= start + span) & ~np.isnan(mean)
    outside = after & (np.abs(mean - vref) > band)
    if not after.any():
        raise MeasureError("no running mean after the start")
    if not outside.any():
        return 0.0
    return time[np.nonzero(outside)[0][-1]] - start


def mean_error(time, vout, vref, start, stop):
    return abs(vout[window(time, start, stop)].mean() - vref)


def peak_to_peak(time, value, start, stop):
    part = value[window(time, start, stop)]
    return part.max() - part.min()


def period_samples(time, value, first, period, count):
    """The value at first + k * period for k < count, by linear interpolation."""
    at = first + period * np.arange(count)
    if at[0] < time[0] or at[-1] > time[-1]:
        raise MeasureError("a period sample lies outside the run")
    return np.interp(at, time, value)


def main_code(units_on, decision):
    """n is the number of units on less twice the registered decision."""
    units = np.rint(units_on)
    bit = np.rint(decision)
    if np.any(np.abs(units - units_on) > 0.25) or np.any(np.abs(bit - decision) > 0.25):
        raise MeasureError("a unit count or a decision sample is not near a whole number")
    if np.any((bit != 0) & (bit != 1)):
        raise MeasureError("a decision sample is neither 0 nor 1")
    return units - 2 * bit


def code_span(codes):
    if len(codes) == 0:
        raise MeasureError("no code samples")
    return float(np.max(codes) - np.min(codes))


def level_before(time, vout, step, period, before=50):
    """Mean of VOUT over the periods before the step."""
    return vout[window(time, step - before * period, step)].mean()


def droop(time, vout, step, period, before=50, after=20):
    """Mean over the periods before the step less the minimum in the first periods after it."""
    level = level_before(time, vout, step, period, before)
    return level - vout[window(time, step, step + after * period)].min()


def overshoot(time, vout, level, start):
    """Peak of VOUT above level from start to the end of the run, 0 where it never rises above."""
    peak = vout[window(time, start, time[-1] + 1e-12)].max()
    return max(peak - level, 0.0)


def recovery_time(time, vout, step, period, tail=100, tolerance=2e-3):
    """From the step to the last time VOUT lies outside the band of the last periods, widened on both edges."""
    if time[-1] - tail * period <= step:
        raise MeasureError("the run ends before the steady band after the step")
    steady = vout[time >= time[-1] - tail * period]
    low, high = steady.min() - tolerance, steady.max() + tolerance
    outside = (time >= step) & ((vout < low) | (vout > high))
    if not outside.any():
        return 0.0
    return time[np.nonzero(outside)[0][-1]] - step


def crossings(time, value, level):
    """Times where value crosses level, by linear interpolation, in order."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def short_pulses(time, value, level, longest):
    """Widths of the pulses across level that return within longest: each pair of
    neighbouring crossings closer than longest is one pulse, taken once."""
    if longest <= 0:
        raise MeasureError("the longest pulse must be positive")
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("the trace is short or its time runs back")
    edges = crossings(time, value, level)
    widths = []
    k = 0
    while k + 1 < len(edges):
        width = edges[k + 1] - edges[k]
        if width < longest:
            widths.append(width)
            k += 2
        else:
            k += 1
    return np.array(widths)


def edges(time, value, level, rising):
    """Crossings of level in one direction only."""
    times = crossings(time, value, level)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    return times[above[index + 1] == rising]


def main_code_delays(time, clk, decision, gates, level, start):
    """CLK rise to each unit gate that turns on while the main code climbs from
    start. The gates that turn on in the period of the first one are the dither
    pair. The climb ends at the CLK rise before the decision (0 to 1) first falls."""
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("the trace is short or its time runs back")
    clock = edges(time, clk, level, True)
    if len(clock) < 2:
        raise MeasureError("fewer than two CLK rises")
    period = np.median(np.diff(clock))
    turn_on = [edges(time, gate, level, False) for gate in gates]
    turn_on = np.sort(np.concatenate(turn_on)) if turn_on else np.array([])
    turn_on = turn_on[turn_on > start]
    if len(turn_on) == 0:
        raise MeasureError("no unit gate turns on after the start")

    def clock_before(moment):
        earlier = clock[clock < moment]
        if len(earlier) == 0 or moment - earlier[-1] >= period:
            raise MeasureError(f"no CLK rise in the period before {moment:g} s")
        return earlier[-1]

    dither = clock_before(turn_on[0])
    falls = edges(time, decision, 0.5, False)
    falls = falls[falls > turn_on[0]]
    end = clock_before(falls[0]) if len(falls) else time[-1]
    steps = turn_on[(turn_on >= dither + period * 0.999) & (turn_on < end)]
    if len(steps) == 0:
        raise MeasureError("no main-code gate turns on before the decision falls")
    return np.array([moment - clock_before(moment) for moment in steps])
