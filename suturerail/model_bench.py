import json
import os
import resource
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

from . import activity, blocks, measure, model, ngspice, nbti


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"model: {', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise SystemExit(f"model: {name} names no file: {os.environ[name]}")
    return os.environ


def block_runs(folder, header, netlist, vdd):
    """Every block figure that the model takes, from simulations at this corner."""
    figures = {}
    figures.update(blocks.power_array(folder, header, netlist, vdd))
    figures.update(blocks.unit_in_loop(folder, header, netlist, vdd, figures["array_unit_ua"]))
    figures["unit_spread"] = blocks.unit_spread(folder, Path(header).read_text(), netlist, vdd)
    figures.update(blocks.comparator(folder, header, netlist, vdd))
    figures.update(blocks.loop_delay(folder, header, netlist, vdd))
    return figures


def corner_of(parts, vdd):
    """The loop model's corner from the block runs."""
    return model.Corner(
        vin=vdd, capacitance=parts["load_capacitance"] + parts["array_capacitance"],
        unit_vout=parts["unit_vout"], unit_current=parts["unit_current"],
        sample_delay=parts["sample_delay"], dither_delay=parts["dither_delay"], main_delay=parts["main_delay"],
        unit_rise=parts["unit_rise"], unit_vin_slope=parts["unit_vin_slope"], unit_spread=parts["unit_spread"],
        bleed_current=parts["bleed_current"], bleed_conductance=parts["bleed_conductance"],
        offset=parts["offset"], noise=parts["noise"])


def save_corner(corner, path):
    """The model's corner as JSON, for plots drawn from the run folder later."""
    values = {name: value.tolist() if isinstance(value, np.ndarray) else value
              for name, value in asdict(corner).items()}
    Path(path).write_text(json.dumps(values, indent=1) + "\n")


def save_sink(parts, path):
    """The sink's current against VOUT, kept beside the corner for the loop model."""
    values = {"vout": parts["sink_vout"].tolist(), "current": parts["sink_current"].tolist()}
    Path(path).write_text(json.dumps(values, indent=1) + "\n")


def load_corner(path):
    try:
        values = json.loads(Path(path).read_text())
        return model.Corner(**values)
    except (json.JSONDecodeError, TypeError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None


def ramped(load):
    """The transistor run's load: up from 0 over the ramp, then steady."""
    return model.load_profile([0.0, blocks.RAMP_PERIODS * blocks.PERIOD_NS * 1e-9], [0.0, load])


MATCHING_RUNS = 3


def quiet_steady(corner, load):
    """Steady figures and mean VOUT of the model with the transistor run's load and length, noise off."""
    result = model.run(replace(corner, noise=0.0), model.RingController(), ramped(load),
                       periods=blocks.WHOLE_PERIODS)
    window = result.time >= result.time[-1] - blocks.STEADY_PERIODS * corner.period
    return model.steady(result, blocks.STEADY_PERIODS), result.vout[window].mean()


def relative_error_pct(value, reference):
    if not reference > 0:
        raise measure.MeasureError("the transistor run gives no ripple")
    return abs(value - reference) / reference * 100


def agreement(corner, transistors):
    """Model steady ripple at the transistor run's load against the transistors', with every parameter from
    the block runs and the noise off, since the transistor run is noiseless."""
    figures, mean_vout = quiet_steady(corner, transistors["load"])
    return {"ripple_error_pct": relative_error_pct(figures["ripple"], transistors["ripple_mv"] * 1e-3),
            "quiet_ripple_mv": figures["ripple"] * 1e3, "quiet_span": figures["span"],
            "quiet_vout_error_mv": (mean_vout - transistors["mean_vout"]) * 1e3}


def matched(corner, transistors):
    """The same ripple with u scaled to the transistor run's mean units on and the trip point moved until the
    model's mean VOUT is the transistor run's. Printed beside the agreement row, gating nothing."""
    point = model.at_operating_point(corner, transistors["mean_units"], transistors["load"],
                                     transistors["mean_vout"])
    for attempt in range(MATCHING_RUNS):
        if attempt:
            point = replace(point, offset=point.offset + shift)
        figures, mean_vout = quiet_steady(point, transistors["load"])
        shift = transistors["mean_vout"] - mean_vout
    return {"matched_error_pct": relative_error_pct(figures["ripple"], transistors["ripple_mv"] * 1e-3),
            "matched_ripple_mv": figures["ripple"] * 1e3, "matched_span": figures["span"],
            "matched_unit_ua": point.unit(transistors["mean_vout"]) * 1e6,
            "matched_trip_move_mv": (point.offset - corner.offset) * 1e3, "matched_vout_error_mv": -shift * 1e3}


STEP_AT = 852e-9  # the droop bench's step
STEP_PERIODS = 215
SEED = 1


def loop_figures(corner):
    """The model's own ripple at 3 mA and the 2 to 4 mA step, with its noise, from the block parameters."""
    steady = model.run(corner, model.RingController(), ramped(3e-3), periods=blocks.WHOLE_PERIODS,
                       noise_seed=SEED)
    figures = model.steady(steady, blocks.STEADY_PERIODS)
    step = model.run(corner, model.RingController(), model.load_step(2e-3, 4e-3, STEP_AT), periods=STEP_PERIODS,
                     noise_seed=SEED)
    response = model.step_response(step, STEP_AT)
    published = model.run(corner, model.ShiftController(), ramped(3e-3), periods=blocks.WHOLE_PERIODS,
                          noise_seed=SEED)
    shift_figures = model.steady(published, blocks.STEADY_PERIODS)
    return {"model_ripple_mv": figures["ripple"] * 1e3, "model_span": figures["span"],
            "model_error_mv": figures["error"] * 1e3, "model_droop_mv": response["droop"] * 1e3,
            "model_recovery_ns": response["recovery"] * 1e9, "model_overshoot_mv": response["overshoot"] * 1e3,
            "published_ripple_mv": shift_figures["ripple"] * 1e3, "published_span": shift_figures["span"]}


def stress_figures(corner, sensitivity):
    """Stress balance over the 2000-cycle profile and ripple growth under NBTI, for the ring and the
    published controller."""
    ring = nbti.growth(corner, model.RingController(), sensitivity)
    published = nbti.growth(corner, model.ShiftController(), sensitivity)
    return {"balance_pct": activity.balance_pct(ring.activity),
            "published_balance_pct": activity.balance_pct(published.activity),
            "nbti_growth_pct": ring.growth_pct, "published_nbti_growth_pct": published.growth_pct,
            "nbti_ripple_before_mv": ring.ripple_before * 1e3, "nbti_ripple_after_mv": ring.ripple_after * 1e3,
            "nbti_largest_shift_mv": ring.shift.max() * 1e3}


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.write_spiceinit(folder)
    header, netlist, vdd = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"])
    try:
        parts = block_runs(folder, header, netlist, vdd)
        transistors = blocks.whole_circuit(folder, header, netlist, vdd)
        corner = corner_of(parts, vdd)
        save_corner(corner, folder / "corner.json")
        save_sink(parts, folder / "sink.json")
        results = {**agreement(corner, transistors), **matched(corner, transistors), **loop_figures(corner),
                   **stress_figures(corner, parts["unit_sensitivity"])}
    except (ngspice.SimulationError, measure.MeasureError, OSError, ValueError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    for name, value in parts.items():
        if name in ("unit_vout", "unit_current", "unit_spread", "sink_vout", "sink_current"):
            continue
        print(f"{name} = {value:.6g}")
    print(f"unit_ua = {corner.unit(corner.vref) * 1e6:.6g}")
    for name, value in transistors.items():
        print(f"transistor_{name} = {value:.6g}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
