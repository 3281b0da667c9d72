import argparse
import sys
from pathlib import Path

import re

import numpy as np

from . import loop, measure, model


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as module
    return module


def startup(folder, output, title):
    trace = loop.read_trace(folder / "loop.txt", ("vout", "units"))
    marks = loop.read_marks(folder / "marks.txt")
    time_ns = trace["time"] * 1e9
    figure, (upper, lower) = pyplot().subplots(2, 1, sharex=True, figsize=(7, 4.2), dpi=110)
    upper.plot(time_ns, trace["vout"], linewidth=0.7)
    upper.axhline(marks["vref"], color="grey", linewidth=0.6, linestyle="--")
    upper.set_ylabel("VOUT (V)")
    upper.set_title(title, fontsize=10)
    lower.plot(time_ns, trace["units"], linewidth=0.7, color="tab:orange")
    lower.set_ylabel("units on")
    lower.set_xlabel("time (ns)")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def droop(folder, output, title):
    trace = loop.read_trace(folder / "loop.txt", ("vout",))
    marks = loop.read_marks(folder / "marks.txt")
    step, period = marks["step_ns"] * 1e-9, marks["period_ns"] * 1e-9
    level = measure.level_before(trace["time"], trace["vout"], step, period)
    shown = (trace["time"] > step - 20 * period) & (trace["time"] < step + 50 * period)
    figure, axis = pyplot().subplots(figsize=(7, 3), dpi=110)
    axis.plot((trace["time"][shown] - step) * 1e9, trace["vout"][shown] * 1e3, linewidth=0.7)
    axis.axhline(level * 1e3, color="grey", linewidth=0.6, linestyle="--")
    axis.axvline(0, color="tab:red", linewidth=0.6)
    axis.set_xlabel("time after the 2 to 4 mA step (ns)")
    axis.set_ylabel("VOUT (mV)")
    axis.set_title(title, fontsize=10)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


LOADS = np.arange(0.25e-3, 6.01e-3, 0.125e-3)
SWEEP_PERIODS = 300


def model_ripple(corner):
    """Steady ripple and code span of the model at each load, noise off, from the preset code."""
    ripple, span = [], []
    for load in LOADS:
        result = model.run(corner, model.RingController(), lambda t, load=load: np.full(np.shape(t), load),
                           periods=SWEEP_PERIODS, start_code=model.preset_code(corner, load))
        figures = model.steady(result)
        ripple.append(figures["ripple"])
        span.append(figures["span"])
    return np.array(ripple), np.array(span)


def printed(folder, name):
    found = re.findall(rf"^{name} = ({loop.NUMBER})$", (folder / "command.log").read_text(), flags=re.M)
    if not found:
        raise measure.MeasureError(f"{folder / 'command.log'} prints no {name}")
    return float(found[-1])


def ripple_load(folder, output, title):
    """Model ripple against load at each corner run under folder, with the transistor run's 3 mA point."""
    from .model_bench import load_corner
    corners = sorted(path for path in folder.iterdir() if (path / "corner.json").is_file())
    if not corners:
        raise measure.MeasureError(f"no model runs under {folder}")
    figure, axis = pyplot().subplots(figsize=(7, 3.4), dpi=110)
    for index, path in enumerate(corners):
        ripple, span = model_ripple(load_corner(path / "corner.json"))
        color = f"C{index}"
        axis.plot(LOADS * 1e3, ripple * 1e3, linewidth=0.9, color=color, label=f"{path.name}, model")
        wide = span > 1
        axis.plot(LOADS[wide] * 1e3, ripple[wide] * 1e3, "x", color=color)
        axis.plot(3.0, printed(path, "transistor_ripple_mv"), "o", color=color, markerfacecolor="none")
    axis.axhline(45, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel("load (mA)")
    axis.set_ylabel("steady ripple (mV)")
    axis.set_title(title, fontsize=10)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


PLOTS = {"startup": startup, "droop": droop, "ripple_load": ripple_load}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suturerail.plot")
    parser.add_argument("kind", choices=sorted(PLOTS))
    parser.add_argument("folder", type=Path)
    parser.add_argument("output")
    parser.add_argument("--title", required=True)
    args = parser.parse_args(argv)
    if not args.folder.is_dir():
        print(f"plot: no run folder at {args.folder}", file=sys.stderr)
        return 1
    try:
        PLOTS[args.kind](args.folder, args.output, args.title)
    except (OSError, KeyError, measure.MeasureError) as error:
        print(f"plot: {args.folder}: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
