import argparse
import re
import statistics
import sys
from pathlib import Path

from . import loop, measure

SEARCH_RUN = re.compile(r"^\w+_sample_(\d+)$")
HELD_RUN = re.compile(r"^\w+_temp_(-?\d+(?:\.\d+)?)_sample_(\d+)$")


class RecordError(ValueError):
    pass


def figures(path, names):
    """The named figures that one run printed as 'name = number' lines."""
    try:
        printed = loop.read_marks(path)
    except OSError:
        raise RecordError(f"no output at {path}") from None
    except measure.MeasureError as error:
        raise RecordError(str(error)) from None
    missing = [name for name in names if name not in printed]
    if missing:
        raise RecordError(f"{path} has no {', '.join(missing)}")
    return {name: printed[name] for name in names}


def numbered(folder, pattern):
    """Run folders of one bench keyed by the groups of their names."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RecordError(f"no run folder at {folder}")
    runs = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        match = pattern.match(run.name)
        if not match:
            raise RecordError(f"{run} is not a sample run")
        runs[tuple(float(group) if "." in group else int(group) for group in match.groups())] = run
    return runs


# SEARCH AT 25 C

def search(folder, samples):
    """Code, trimmed and untrimmed offset of every sample of the production search."""
    runs = numbered(folder, SEARCH_RUN)
    expected = {(sample,) for sample in range(1, samples + 1)}
    if set(runs) != expected:
        raise RecordError(f"{folder} holds samples {sorted(key[0] for key in runs)}, not 1 to {samples}")
    result = {}
    for (sample,), run in sorted(runs.items()):
        values = figures(run / "command.log", ("code", "trimmed_mv", "untrimmed_mv", "trim_margin_mv"))
        if values["code"] != int(values["code"]) or abs(values["code"]) > 15:
            raise RecordError(f"{run}: code {values['code']:g} is not a trim code")
        values["code"] = int(values["code"])
        result[sample] = values
    return result


def write_codes(path, found):
    Path(path).write_text("".join(f"{sample} {values['code']}\n" for sample, values in sorted(found.items())))


# HELD CODE

def held(folder, codes, temperatures):
    """Signed trip point at the held code by temperature and sample, and the runs that gave none."""
    runs = numbered(folder, HELD_RUN)
    trips = {temperature: {} for temperature in temperatures}
    failures = []
    for temperature in temperatures:
        for sample, code in sorted(codes.items()):
            run = runs.pop((float(temperature), sample), None)
            if run is None:
                failures.append(f"{temperature:g} C sample {sample}: no run")
                continue
            try:
                values = figures(run / "command.log", ("code", "held_trip_mv"))
                if values["code"] != code:
                    raise RecordError(f"{run} ran code {values['code']:g}, not {code}")
            except RecordError as error:
                failures.append(f"{temperature:g} C sample {sample}: {error}")
                continue
            trips[temperature][sample] = values["held_trip_mv"]
    failures += [f"{run}: not a temperature of this record" for run in runs.values()]
    return trips, failures


def worst(values):
    """Sample and value of the largest magnitude."""
    sample = max(values, key=lambda key: abs(values[key]))
    return sample, values[sample]


def spread(values):
    if len(values) < 2:
        raise RecordError(f"{len(values)} values give no sigma")
    return statistics.mean(values.values()), statistics.stdev(values.values())


# RECORD

def record(found, trips, failures, samples):
    codes = [values["code"] for values in found.values()]
    trimmed = {sample: values["trimmed_mv"] for sample, values in found.items()}
    untrimmed = {sample: values["untrimmed_mv"] for sample, values in found.items()}
    # The search measures code 0 and the full code that corrects the offset, 15 codes apart.
    steps = [(abs(values["untrimmed_mv"]) + values["trim_margin_mv"]) / 15 for values in found.values()]
    sample, value = worst(trimmed)
    lines = [
        f"Search at 25 C: {samples} samples, codes {min(codes)} to {max(codes)}, "
        f"trimmed offset at most {value:.3f} mV (sample {sample}), untrimmed sigma {spread(untrimmed)[1]:.3f} mV",
        f"Trim step over half the range: mean {statistics.mean(steps):.3f} mV, {min(steps):.3f} to {max(steps):.3f} mV",
        "",
        "| Temperature | Runs | Failed | Worst | Sample | Mean | Sigma |",
        "|---|---|---|---|---|---|---|",
    ]
    for temperature, values in trips.items():
        failed = samples - len(values)
        if len(values) < 2:
            lines.append(f"| {temperature:g} C | {len(values)} | {failed} | | | | |")
            continue
        sample, value = worst(values)
        mean, sigma = spread(values)
        lines.append(f"| {temperature:g} C | {len(values)} | {failed} | {value:+.3f} mV | {sample} "
                     f"| {mean:+.3f} mV | {sigma:.3f} mV |")
    lines += [""] + [f"failed: {failure}" for failure in failures]
    return "\n".join(lines).rstrip() + "\n"


# ENTRY

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suturerail.trim_temperature")
    parser.add_argument("step", choices=("codes", "summary"))
    parser.add_argument("folder", help="record folder, with search/ and held/ from signoff sim")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--temperatures", default="-40,25,125")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        found = search(folder / "search/spec/offset", args.samples)
        if args.step == "codes":
            write_codes(folder / "codes.txt", found)
            return 0
        temperatures = [float(word) for word in args.temperatures.split(",")]
        codes = {sample: values["code"] for sample, values in found.items()}
        trips, failures = held(folder / "held/spec/offset_held", codes, temperatures)
        text = record(found, trips, failures, args.samples)
    except (RecordError, ValueError) as error:
        print(f"trim_temperature: {error}", file=sys.stderr)
        return 1
    (folder / "summary.md").write_text(text)
    print(text, end="")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
