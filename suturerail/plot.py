import argparse
import sys
from pathlib import Path

from . import loop


def startup(folder, output, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    trace = loop.read_trace(Path(folder) / "loop.txt", ("vout", "units"))
    marks = loop.read_marks(Path(folder) / "marks.txt")
    time_ns = trace["time"] * 1e9
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 4.2), dpi=110)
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suturerail.plot")
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--title", default="Startup at 3 mA")
    args = parser.parse_args(argv)
    startup(args.folder, args.output, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
