import sys
from pathlib import Path

from . import measure
from .loop import codes, post, read_marks, read_trace


def release_time(time, vout, vref, release):
    """From the release to the last time the 100 ns mean of VOUT lies outside VREF +/- 25 mV.
    A run that ends outside the band gives its whole length after the release."""
    return measure.settle_time(time, vout, vref, release)


def noload_release(trace, marks):
    time, vout, vref = trace["time"], trace["vout"], marks["vref"]
    period = marks["period_ns"] * 1e-9
    enable, load = marks["en_ns"] * 1e-9, marks["load_ns"] * 1e-9
    release = marks["release_ns"] * 1e-9
    start = measure.window(time, enable, load)
    return {
        "noload_overshoot_mv": max(vout[start].max() - vref, 0.0) * 1e3,
        "noload_error_mv": measure.mean_error(time, vout, vref, load - marks["mean_periods"] * period, load) * 1e3,
        "release_ns": release_time(time, vout, vref, release) * 1e9,
        "release_peak_mv": measure.overshoot(time, vout, vref, release) * 1e3,
    }


def release(trace, marks):
    time, vout, vref = trace["time"], trace["vout"], marks["vref"]
    step = marks["release_ns"] * 1e-9
    return {
        "release_ns": release_time(time, vout, vref, step) * 1e9,
        "release_peak_mv": measure.overshoot(time, vout, vref, step) * 1e3,
    }


def vin_step(trace, marks):
    """Main-code span and ripple over the last periods before the step back and before the end."""
    time, vout = trace["time"], trace["vout"]
    span = marks["steady_periods"] * marks["period_ns"] * 1e-9
    figures = {}
    windows = (("up", marks["up_ns"], marks["down_ns"]), ("down", marks["down_ns"], marks["end_ns"]))
    for name, step, stop in windows:
        step, stop = step * 1e-9, stop * 1e-9
        if stop - span < step - 1e-12:
            raise measure.MeasureError(f"the window after the step {name} starts before the step")
        figures[f"span_{name}"] = measure.code_span(codes(trace, marks, stop - span, stop))
        figures[f"ripple_{name}_mv"] = measure.peak_to_peak(time, vout, stop - span, stop) * 1e3
    figures["code_span"] = max(figures["span_up"], figures["span_down"])
    return figures


BENCHES = {"noload_release": noload_release, "release": release, "vin_step": vin_step}
COLUMNS = {"vin_step": ("vout", "units", "decision")}


def figures(bench, folder):
    trace = read_trace(Path(folder) / "loop.txt", COLUMNS.get(bench, ("vout",)))
    marks = read_marks(Path(folder) / "marks.txt")
    return BENCHES[bench](trace, marks)


def main(argv=None):
    return post("python3 -m suturerail.transient", BENCHES, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
