import argparse
import sys
from pathlib import Path

from . import loop, measure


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


PLOTS = {"startup": startup, "droop": droop}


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
