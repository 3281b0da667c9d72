import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_marks(path):
    marks = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise measure.MeasureError(f"{path}: unreadable line {line!r}")
        marks[match[1]] = float(match[2])
    return marks


def read_trace(path, columns, scale="time"):
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise measure.MeasureError(f"{path} is empty")
    names = lines[0].split()
    missing = [name for name in (scale, *columns) if name not in names]
    if missing:
        raise measure.MeasureError(f"{path} has no column {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(names):
        raise measure.MeasureError(f"{path} has a ragged or short table")
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path} holds a value that is not finite")
    trace = {name: data[:, names.index(name)] for name in columns}
    trace["time"] = data[:, names.index(scale)]
    return trace


def codes(trace, marks, start, stop):
    period = marks["period_ns"] * 1e-9
    first = marks["sample_ns"] * 1e-9
    first += np.ceil((start - first) / period - 1e-9) * period
    count = int(np.floor((stop - first) / period + 1e-9))
    units = measure.period_samples(trace["time"], trace["units"], first, period, count)
    decision = measure.period_samples(trace["time"], trace["decision"], first, period, count)
    return measure.main_code(units, decision)


def steady(trace, marks):
    time, vout, vref = trace["time"], trace["vout"], marks["vref"]
    stop = marks["end_ns"] * 1e-9
    start = stop - marks["steady_periods"] * marks["period_ns"] * 1e-9
    return {
        "error_mv": measure.mean_error(time, vout, vref, start, stop) * 1e3,
        "ripple_mv": measure.peak_to_peak(time, vout, start, stop) * 1e3,
        "code_span": measure.code_span(codes(trace, marks, start, stop)),
    }


def startup(trace, marks, gates):
    enable = marks["en_ns"] * 1e-9
    settle = measure.settle_time(trace["time"], trace["vout"], marks["vref"], enable)
    overshoot = measure.overshoot(trace["time"], trace["vout"], marks["vref"], enable)
    return {"settle_ns": settle * 1e9, "overshoot_mv": overshoot * 1e3, **steady(trace, marks),
            "clk_to_main_ns": clk_to_main(gates, marks) * 1e9}


UNITS = 18
GATES = ("clk", "decision", *(f"gate{unit}" for unit in range(UNITS)))


def clk_to_main(gates, marks):
    """Latest CLK rise to unit gate time over the main code's first climb."""
    delays = measure.main_code_delays(gates["time"], gates["clk"], gates["decision"],
                                      [gates[f"gate{unit}"] for unit in range(UNITS)],
                                      marks["half_supply_v"], marks["en_ns"] * 1e-9)
    return delays.max()


def load(trace, marks):
    time, vout, vref = trace["time"], trace["vout"], marks["vref"]
    period = marks["period_ns"] * 1e-9
    step, stop = marks["step_ns"] * 1e-9, marks["end_ns"] * 1e-9
    span = marks["mean_periods"] * period
    return {
        "error_1ma_mv": measure.mean_error(time, vout, vref, step - span, step) * 1e3,
        "error_6ma_mv": measure.mean_error(time, vout, vref, stop - span, stop) * 1e3,
    }


def droop(trace, marks):
    time, vout = trace["time"], trace["vout"]
    period = marks["period_ns"] * 1e-9
    step = marks["step_ns"] * 1e-9
    level = measure.level_before(time, vout, step, period)
    return {
        "droop_mv": measure.droop(time, vout, step, period) * 1e3,
        "recovery_ns": measure.recovery_time(time, vout, step, period) * 1e9,
        "overshoot_mv": measure.overshoot(time, vout, level, step) * 1e3,
    }


def vin_noise(trace, marks):
    time, vout = trace["time"], trace["vout"]
    period = marks["period_ns"] * 1e-9
    noise, stop = marks["noise_ns"] * 1e-9, marks["end_ns"] * 1e-9
    quiet = measure.peak_to_peak(time, vout, noise - marks["quiet_periods"] * period, noise) * 1e3
    noisy = measure.peak_to_peak(time, vout, stop - marks["noisy_periods"] * period, stop) * 1e3
    return {"quiet_mv": quiet, "noisy_mv": noisy, "rise_mv": noisy - quiet}


def uniform(trace, step=100e-12):
    """The trace on an even grid, for figures that weigh every sample alike."""
    time = np.arange(trace["time"][0], trace["time"][-1] + step / 2, step)
    return {name: time if name == "time" else np.interp(time, trace["time"], value)
            for name, value in trace.items()}


def gatelevel(trace, marks):
    """Steady figures, and the pulses under 1 ns on the unit inputs after EN rises;
    the clocked changes of a unit input are at least a period apart."""
    figures = steady(uniform(trace), marks)
    after = trace["time"] >= marks["en_ns"] * 1e-9
    widths = [measure.short_pulses(trace["time"][after], trace[f"on{unit}"][after],
                                   marks["half_supply_v"], 1e-9) for unit in range(UNITS)]
    every = np.concatenate(widths)
    figures["glitches"] = len(every)
    figures["glitch_units"] = sum(1 for unit in widths if len(unit))
    figures["glitch_widest_ps"] = every.max() * 1e12 if len(every) else 0.0
    return figures


BENCHES = {"startup": startup, "steady": steady, "gatelevel": gatelevel, "load": load, "droop": droop, "vin_noise": vin_noise}
COLUMNS = {"startup": ("vout", "units", "decision"), "steady": ("vout", "units", "decision"),
           "gatelevel": ("vout", "units", "decision", *(f"on{unit}" for unit in range(UNITS)))}


# The startup deck also writes its first climb with every unit gate.
EXTRA = {"startup": ("gates.txt", GATES, "climb_time")}


def figures(bench, folder):
    trace = read_trace(Path(folder) / "loop.txt", COLUMNS.get(bench, ("vout",)))
    marks = read_marks(Path(folder) / "marks.txt")
    extra = []
    if bench in EXTRA:
        name, columns, scale = EXTRA[bench]
        extra.append(read_trace(Path(folder) / name, columns, scale))
    return BENCHES[bench](trace, marks, *extra)


def post(prog, names, figures_of, argv=None):
    """Figures of one run folder printed as name = value, for a bench's post command."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("bench", choices=sorted(names))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder: give one or set SIGNOFF_DIR")
    try:
        values = figures_of(args.bench, args.folder)
    except (OSError, KeyError, measure.MeasureError) as error:
        print(f"error: {error!r}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    return post("python3 -m suturerail.loop", BENCHES, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
