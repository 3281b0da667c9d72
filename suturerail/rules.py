import argparse
import json
import multiprocessing
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import measure, model, model_bench, transient

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
VIN_LOW, VIN_HIGH = 1.10, 1.32
FAR_VIN = {"tt": (VIN_LOW, VIN_HIGH), "ss_cold": (VIN_HIGH,), "ss_hot": (VIN_HIGH,), "ff_cold": (VIN_LOW,)}
PERIOD = 10e-9
SEED = 1

# CANDIDATES
SOFT = (10, 10, 5)
RULES = {
    "today": {},
    "half": {"share": 0.5},
    "three quarters": {"share": 0.75},
    "lock-out": {"lockout": 4},
    "half, end": {"share": 0.5, "end_take_back": True},
    "half an edge, end": {"share": 0.5, "per_edge": True, "end_take_back": True},
    "half, end, soft all": {"share": 0.5, "end_take_back": True, "soft_start": SOFT, "first_share": 1.0},
    "half, end, soft half": {"share": 0.5, "end_take_back": True, "soft_start": SOFT, "first_share": 0.5},
    "half, end, soft all, wait": {"share": 0.5, "end_take_back": True, "soft_start": SOFT, "first_share": 1.0,
                                  "release_wait": 3},
    "half an edge, end, soft all": {"share": 0.5, "per_edge": True, "end_take_back": True, "soft_start": SOFT,
                                    "first_share": 1.0},
}


def candidates():
    for name, options in RULES.items():
        if "release_wait" not in options:  # a wait after the sink's release needs the sink
            yield name, options
        yield f"{name} + sink", {**options, "sink": True}


# DISCHARGE SINK ESTIMATE
# For a corner with no block run of the drawn sink. NMOS with its gate at VIN
# and a 0.40 V threshold at tt; at the other corners the threshold moves by
# 50 mV with the process and by -1 mV/K, and the gain factor by 10 % with the
# process and as T^-1.5 with mobility. These are textbook figures, not the
# kit's. The same law moves a drawn sink's block run to the other supply.
SINK_CURRENT = 2e-3
SINK_THRESHOLD = 0.40
SINK_PROCESS = {"tt": (0.0, 1.0, 25.0), "ss_cold": (0.05, 0.9, -40.0), "ss_hot": (0.05, 0.9, 125.0),
                "ff_cold": (-0.05, 1.1, -40.0)}  # threshold shift, gain scale, temperature
SINK_SIZED = ("ff_cold", VIN_HIGH)


def sink_device(name, vin):
    shift, scale, temperature = SINK_PROCESS[name]
    threshold = SINK_THRESHOLD + shift - 1e-3 * (temperature - 25.0)
    return model.sink_estimate(vin, threshold, scale * ((temperature + 273.15) / 298.15) ** -1.5)


def drawn_sink(folder):
    """The drawn sink's block run (sink.json beside corner.json), or None where the folder holds none."""
    path = Path(folder) / "sink.json"
    if not path.exists():
        return None
    try:
        values = json.loads(path.read_text())
        return np.asarray(values["vout"], dtype=float), np.asarray(values["current"], dtype=float)
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error!r}") from None


def with_sink(corner, name, drawn=None, drawn_vin=None):
    """The corner with the drawn sink, moved from drawn_vin to the corner's VIN by the square law where
    the block run is at another supply, or with the estimate where there is no block run. The block run
    sweeps VOUT from 0.85 to 1.15 V, and the model holds its end values outside that range."""
    if drawn is not None:
        vout, current = drawn
        if drawn_vin is not None and abs(drawn_vin - corner.vin) > 1e-6:
            here = sink_device(name, corner.vin)
            there = sink_device(name, drawn_vin)
            current = current * np.interp(corner.vref, *here) / np.interp(corner.vref, *there)
        return replace(corner, sink_vout=vout, sink_current=current)
    sized_vout, sized = sink_device(*SINK_SIZED)
    vout, current = sink_device(name, corner.vin)
    gain = SINK_CURRENT / np.interp(corner.vref, sized_vout, sized)
    return replace(corner, sink_vout=vout, sink_current=current * gain)


# BLOCK PARAMETERS

def read_points(near, far):
    """Each corner at the CI supply from near/NAME/corner.json and at the far end of the VIN range from
    far/NAME_VVV/corner.json (VVV the supply in units of 10 mV, 110 or 132), and where each point's sink
    comes from."""
    points, sources = {}, {}
    for name in CORNERS:
        base = model_bench.load_corner(Path(near) / name / "corner.json")
        drawn = drawn_sink(Path(near) / name)
        points[(name, base.vin)] = with_sink(base, name, drawn)
        sources[(name, base.vin)] = "drawn" if drawn is not None else "estimate"
        for vin in FAR_VIN[name]:
            folder = Path(far) / f"{name}_{round(vin * 100)}"
            other = model_bench.load_corner(folder / "corner.json")
            if abs(other.vin - vin) > 1e-6:
                raise measure.MeasureError(f"the {name} run at {vin} V holds VIN = {other.vin} V")
            # The block run's 10 to 90 % window can reach the next CLK edge at high VIN (2.8 ns at ss_hot,
            # 1.32 V, where the trace rises in under 0.1 ns), so the unit rise is the CI corner's.
            other = replace(other, unit_rise=base.unit_rise)
            own = drawn_sink(folder)
            if own is not None:
                points[(name, vin)] = with_sink(other, name, own)
                sources[(name, vin)] = "drawn"
            else:
                points[(name, vin)] = with_sink(other, name, drawn, base.vin)
                sources[(name, vin)] = f"drawn at {base.vin:.2f} V, square law" if drawn is not None else "estimate"
    return points, sources


def stepped_corner(points, name):
    """The corner at 1.10 V with the VIN slope of u(VREF) between the 1.10 and 1.32 V block runs."""
    low, high = points[(name, VIN_LOW)], points[(name, VIN_HIGH)]
    slope = (high.unit(high.vref) - low.unit(low.vref)) / (VIN_HIGH - VIN_LOW)
    return replace(low, unit_vin_slope=slope)


def stepped_high(points, name):
    """The 1.32 V unit with the loop delays, trip point and noise of 1.10 V, as the VIN-step bench runs:
    its co-simulation view keeps the Liberty delays of the supply it starts from."""
    low, high = points[(name, VIN_LOW)], points[(name, VIN_HIGH)]
    return replace(high, sample_delay=low.sample_delay, dither_delay=low.dither_delay,
                   main_delay=low.main_delay, unit_rise=low.unit_rise, offset=low.offset, noise=low.noise)


# SCENARIOS

def constant(value):
    return lambda t: np.full(np.shape(t), value)


def controller(options):
    return model.RingController(model.RunRule(**options))


STEADY_LOADS = tuple(np.arange(7) * 1e-3)
STEADY_PERIODS = 400
WINDOW = 200  # periods for ripple and span

STEPS = ((2e-3, 4e-3), (4e-3, 2e-3), (6e-3, 0.0))
PHASES = 10
STEP_BEFORE, STEP_AFTER = 100, 300
# The load steps run with the noise off, as the droop bench's transistors do.
# With it on, one 8 mV excursion of the steady cycle outside the band of the
# last periods reads as a recovery of up to 980 ns.
# The recovery band is VOUT over the last 200 periods, not 100: at ss_cold the
# mode-one cycle moves n by one unit every 40 to 80 periods, and a 100-period
# band without such a move reads the next one as a late exit.
BAND_PERIODS = 200
BAND = 25e-3

STARTS = (0.0, 3e-3, 6e-3)
START_PERIODS = 400
LOAD_KNEE = 0.05  # V, the benches' load sink
MEAN_PERIODS = 100  # no-load start: mean VOUT over the last periods, since each pair kick decays on the bleeder

VIN_LOAD = 3e-3
VIN_FIRST, VIN_HOLD, VIN_EDGE = 100, 300, 10e-9

GRID_CODES = (2, 6, 10, 14)
GRID_OFFSETS = (-0.1, -0.03, 0.03, 0.1)
GRID_LOADS = (1e-3, 3e-3, 5e-3)
GRID_PERIODS = 350


def steady_figures(corner, options):
    rows = []
    for index, load in enumerate(STEADY_LOADS):
        result = model.run(corner, controller(options), constant(load), periods=STEADY_PERIODS,
                           start_code=model.preset_code(corner, load), noise_seed=SEED + index, enable=False)
        figures = model.steady(result, WINDOW)
        rows.append((figures["ripple"], figures["span"], load))
    ripple = max(rows)
    at_3ma = rows[STEADY_LOADS.index(3e-3)]
    return {"ripple": ripple[0], "ripple_load": ripple[2], "span": max(row[1] for row in rows),
            "ripple_3ma": at_3ma[0]}




def step_figures(corner, options):
    figures = {}
    for before, after in STEPS:
        key = f"{before * 1e3:.0f}to{after * 1e3:.0f}"
        worst = {"droop": 0.0, "recovery": 0.0, "overshoot": 0.0, "release": 0.0}
        for phase in range(PHASES):
            step = (STEP_BEFORE + phase / PHASES) * PERIOD
            result = model.run(corner, controller(options), model.load_step(before, after, step),
                               periods=STEP_BEFORE + STEP_AFTER, start_code=model.preset_code(corner, before),
                               enable=False)
            response = model.step_response(result, step)
            response["recovery"] = measure.recovery_time(result.time, result.vout, step, PERIOD, tail=BAND_PERIODS)
            response["release"] = transient.release_time(result.time, result.vout, result.corner.vref, step)
            for name in worst:
                worst[name] = max(worst[name], response[name])
        figures.update({f"{name}_{key}": value for name, value in worst.items()})
    return figures


def start_figures(corner, options):
    figures = {"misses": 0}
    for index, load in enumerate(STARTS):
        result = model.run(corner, controller(options), constant(load), periods=START_PERIODS, vout_start=0.0,
                           start_code=0, enable=True, load_knee=LOAD_KNEE, noise_seed=SEED + index)
        key = f"{load * 1e3:.0f}ma"
        figures[f"overshoot_{key}"] = model.startup_overshoot(result)
        figures[f"settle_{key}"] = measure.settle_time(result.time, result.vout, corner.vref, 0.0, band=BAND)
        figures[f"error_{key}"] = measure.mean_error(result.time, result.vout, corner.vref,
                                                     result.time[-1] - MEAN_PERIODS * PERIOD, result.time[-1])
        figures["misses"] += measure.code_span(result.code[-WINDOW:]) > 1
    return figures


def vin_step():
    first = VIN_FIRST * PERIOD
    second = (VIN_FIRST + VIN_HOLD) * PERIOD
    return lambda t: np.interp(t, [0.0, first, first + VIN_EDGE, second, second + VIN_EDGE, 1.0],
                               [VIN_LOW, VIN_LOW, VIN_HIGH, VIN_HIGH, VIN_LOW, VIN_LOW])


def vin_figures(corner, options):
    periods = VIN_FIRST + 2 * VIN_HOLD
    result = model.run(corner, controller(options), constant(VIN_LOAD), vin=vin_step(), periods=periods,
                       start_code=model.preset_code(corner, VIN_LOAD), noise_seed=SEED, enable=False)
    up = result.code[VIN_FIRST + VIN_HOLD - WINDOW:VIN_FIRST + VIN_HOLD]
    down = result.code[-WINDOW:]
    return {"span_up": measure.code_span(up), "span_down": measure.code_span(down),
            "swing_up": f"{up.min()} to {up.max()}"}


def grid_figures(corner, options):
    misses, cases = [], 0
    for load in GRID_LOADS:
        for code in GRID_CODES:
            for offset in GRID_OFFSETS:
                result = model.run(corner, controller(options), constant(load), periods=GRID_PERIODS,
                                   start_code=code, vout_start=corner.vref + offset, noise_seed=SEED + cases,
                                   enable=False, load_knee=LOAD_KNEE)
                cases += 1
                if measure.code_span(result.code[-WINDOW:]) > 1:
                    misses.append((load, code, offset))
    return {"grid_misses": len(misses), "grid_cases": cases, "grid_missed": misses}


FAMILIES = {"steady": steady_figures, "steps": step_figures, "starts": start_figures, "vin": vin_figures,
            "grid": grid_figures}
EN_ONLY = ("soft_start", "first_share")  # options that act only from EN


def family_key(family, options):
    kept = {name: value for name, value in options.items() if family == "starts" or name not in EN_ONLY}
    return tuple(sorted(kept.items()))


def work(task):
    family, point, corner, options = task
    return family, point, family_key(family, options), FAMILIES[family](corner, options)


# SEARCH

def search(points, jobs):
    tasks, seen = [], set()
    for _, options in candidates():
        for point, corner in points.items():
            for family in ("steady", "steps", "starts", "grid"):
                key = (family, point, family_key(family, options))
                if key not in seen:
                    seen.add(key)
                    tasks.append((family, point, corner, options))
        for name in CORNERS:
            for family, corner in (("vin", stepped_corner(points, name)), ("grid", stepped_high(points, name))):
                key = (family, (name, "step"), family_key(family, options))
                if key not in seen:
                    seen.add(key)
                    tasks.append((family, (name, "step"), corner, options))
    results = {}
    with multiprocessing.Pool(jobs) as pool:
        for family, point, key, figures in pool.imap_unordered(work, tasks):
            results[(family, point, key)] = figures
    return results


def stepped_figures(results, corner, options):
    return {**results[("vin", (corner, "step"), family_key("vin", options))],
            **results[("grid", (corner, "step"), family_key("grid", options))]}


def figures_of(results, point, options):
    merged = {}
    for family in ("steady", "steps", "starts", "grid"):
        merged.update(results[(family, point, family_key(family, options))])
    return merged


# TARGETS
RECOVERY_TARGET = 200e-9  # 20 periods
OVERSHOOT_TARGET = 50e-3
RELEASE_TARGET = 1000e-9
SETTLE_TARGET = 1000e-9
RIPPLE_TARGET = 45e-3


def verdict(rows, stepped):
    """The targets that a candidate misses over every point. Recovery is the 2 to 4 mA step's, as the
    droop row's; the 4 to 2 mA step is recorded."""
    misses = []
    worst = lambda name: max(row[name] for row in rows.values())
    if worst("recovery_2to4") >= RECOVERY_TARGET:
        misses.append("recovery")
    ff_cold = [row for point, row in rows.items() if point[0] == "ff_cold"]
    if not ff_cold:
        raise measure.MeasureError("no ff_cold figures for the no-load start")
    if worst("overshoot_3ma") > OVERSHOOT_TARGET or max(row["overshoot_0ma"] for row in ff_cold) > OVERSHOOT_TARGET:
        misses.append("start-up overshoot")
    if worst("settle_3ma") > SETTLE_TARGET or max(row["error_0ma"] for row in ff_cold) > BAND:
        misses.append("settle")
    if worst("release_6to0") > RELEASE_TARGET:
        misses.append("release")
    if worst("span") > 1:
        misses.append("steady span")
    if worst("ripple_3ma") > RIPPLE_TARGET:
        misses.append("ripple")
    if sum(row["grid_misses"] + row["misses"] for row in rows.values()) or \
            sum(row["grid_misses"] for row in stepped.values()) or \
            max(max(row["span_up"], row["span_down"]) for row in stepped.values()) > 1:
        misses.append("mode one")
    return misses


# TABLES

def ns(value):
    return f"{value * 1e9:.0f}"


def mv(value):
    return f"{value * 1e3:.1f}"


def point_name(point):
    return f"{point[0]} {point[1]:.2f} V"


def write_tables(points, sources, results, path):
    lines = ["<!-- Generated by `make rules` (python3 -m suturerail.rules); edit the generator, not this file. -->",
             "", "# Transient rules on the loop model", ""]
    lines += ["Loop-model figures at the block parameters of each corner at its CI supply and at the far end "
              "of the VIN range (the model bench's block runs at that supply, with the CI corner's unit rise). "
              "Steady loads, start-ups and the disturbance grid run with the comparator noise on and fixed "
              "seeds, the load steps with it off. The discharge sink is the drawn slice's block run where "
              "the model bench left one (sink.json), moved to the other supply by the square law where only "
              "the CI supply has one, else a square-law estimate sized for 2 mA at ff_cold and 1.32 V. Times in ns, voltages in mV, each the worst over the corners, supplies, "
              "loads and the ten phases of a step against the clock.", "",
              "Rules: today's one-unit take-back; a share (half, three quarters) of the units that the run's "
              "own steps moved, at once or one an edge; lock-out of full rate after a full-rate reversal until "
              "four runs in a row end short of 2K; end, a take-back also where the run's last edge took n to 0 "
              "or 16; wait, 2K equal decisions instead of K before the first step after the sink's release; soft, 10, 10 and 5 high decisions before the first three units after EN, then K, no full "
              "rate until the first reversal, which takes back all or half of n; sink, the discharge sink.", "",
              f"Targets: recovery after the 2 to 4 mA step under {ns(RECOVERY_TARGET)} ns; start-up overshoot "
              f"at most {mv(OVERSHOOT_TARGET)} mV at 3 mA and at no load at ff_cold; settle at 3 mA within "
              f"{ns(SETTLE_TARGET)} ns and the no-load start's mean VOUT over its last {MEAN_PERIODS} periods "
              f"within {mv(BAND)} mV; release from 6 mA to 0 back within {mv(BAND)} mV (100 ns running mean) "
              f"within {ns(RELEASE_TARGET)} ns; steady span at most 1 and ripple at 3 mA at most "
              f"{mv(RIPPLE_TARGET)} mV; every start at mode one (span at most 1 over the last {WINDOW} periods).",
              "", "Sink at each point: " + ", ".join(
                  f"{point_name(point)} {sources[point]} "
                  f"({np.interp(corner.vref, corner.sink_vout, corner.sink_current) * 1e3:.2f} mA at VREF)"
                  for point, corner in points.items()) + ".",
              "", "## Summary over every corner and supply", ""]
    header = ("| Rule | recovery 2 to 4, 4 to 2 | droop | start-up overshoot 3 mA | no-load start ff_cold, "
              "overshoot and mean error | settle 3 mA | release 6 to 0 | ripple, span | VIN step span | "
              "mode-one misses | misses |")
    lines += [header, "|" + "---|" * 11]
    passing = []
    for name, options in candidates():
        rows = {point: figures_of(results, point, options) for point in points}
        stepped = {corner: stepped_figures(results, corner, options) for corner in CORNERS}
        worst = lambda key: max(row[key] for row in rows.values())
        ff_cold = [row for point, row in rows.items() if point[0] == "ff_cold"]
        no_load = (max(row["overshoot_0ma"] for row in ff_cold), max(row["error_0ma"] for row in ff_cold))
        misses = verdict(rows, stepped)
        if not misses:
            passing.append((worst("recovery_2to4"), name))
        mode = sum(row["grid_misses"] + row["misses"] for row in rows.values())
        mode += sum(row["grid_misses"] for row in stepped.values())
        cases = sum(row["grid_cases"] + len(STARTS) for row in rows.values())
        cases += sum(row["grid_cases"] for row in stepped.values())
        vin_span = max(max(row["span_up"], row["span_down"]) for row in stepped.values())
        lines.append(f"| {name} | {ns(worst('recovery_2to4'))}, {ns(worst('recovery_4to2'))} | "
                     f"{mv(worst('droop_2to4'))} | {mv(worst('overshoot_3ma'))} | {mv(no_load[0])}, {mv(no_load[1])} | "
                     f"{ns(worst('settle_3ma'))} | {ns(worst('release_6to0'))} | "
                     f"{mv(worst('ripple'))}, {worst('span'):.0f} | {vin_span:.0f} | {mode} of {cases} | "
                     f"{', '.join(misses) if misses else 'none'} |")
    lines += ["", "Rules that meet every target, least recovery after the 2 to 4 mA step first: "
              + (", ".join(f"{name} ({ns(recovery)} ns)" for recovery, name in sorted(passing)) or "none") + "."]

    lines += ["", "## VIN step at 3 mA", "",
              "Code span over the last 200 periods at 1.32 V and after the step back to 1.10 V (n over that "
              "window at 1.32 V in brackets), on the 1.10 V block parameters with the VIN slope of u(VREF) "
              "between the two block runs. After the semicolon, the starts of the disturbance grid that miss "
              "mode one on the 1.32 V unit with the 1.10 V loop delays, which the VIN-step bench keeps.", "",
              "| Rule | " + " | ".join(CORNERS) + " |", "|" + "---|" * (len(CORNERS) + 1)]
    for name, options in candidates():
        cells = []
        for corner in CORNERS:
            row = stepped_figures(results, corner, options)
            cells.append(f"{row['span_up']:.0f}, {row['span_down']:.0f} ({row['swing_up']}); "
                         f"{row['grid_misses']} of {row['grid_cases']}")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")

    for point in points:
        lines += ["", f"## {point_name(point)}", "",
                  "| Rule | recovery 2 to 4, 4 to 2 | droop 2 to 4 | overshoot 4 to 2 | start-up overshoot 0, 3, "
                  "6 mA | settle 0, 3, 6 mA | no-load mean error | release 6 to 0 | ripple (at load), span | "
                  "mode-one misses |",
                  "|" + "---|" * 10]
        for name, options in candidates():
            row = figures_of(results, point, options)
            missed = " ".join(f"({load * 1e3:.0f} mA, n {code}, {offset * 1e3:+.0f} mV)"
                              for load, code, offset in row["grid_missed"])
            lines.append(
                f"| {name} | {ns(row['recovery_2to4'])}, {ns(row['recovery_4to2'])} | {mv(row['droop_2to4'])} | "
                f"{mv(row['overshoot_4to2'])} | {mv(row['overshoot_0ma'])}, {mv(row['overshoot_3ma'])}, "
                f"{mv(row['overshoot_6ma'])} | {ns(row['settle_0ma'])}, {ns(row['settle_3ma'])}, "
                f"{ns(row['settle_6ma'])} | {mv(row['error_0ma'])} | {ns(row['release_6to0'])} | {mv(row['ripple'])} "
                f"({row['ripple_load'] * 1e3:.0f} mA), {row['span']:.0f} | "
                f"{row['grid_misses'] + row['misses']} {missed} |")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="transient rules of the controller on the loop model")
    parser.add_argument("near", help="folder of NAME/corner.json at the CI supplies")
    parser.add_argument("far", help="folder of NAME_110/corner.json and NAME_132/corner.json")
    parser.add_argument("table", help="markdown file to write")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        points, sources = read_points(args.near, args.far)
        results = search(points, args.jobs)
        write_tables(points, sources, results, args.table)
    except (measure.MeasureError, OSError, ValueError) as failure:
        print(f"rules: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
