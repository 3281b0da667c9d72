import os
import resource
import sys
from pathlib import Path

from . import blocks, measure, ngspice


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
    figures["unit_spread"] = blocks.unit_spread(folder, Path(header).read_text(), netlist, vdd)
    figures.update(blocks.comparator(folder, header, netlist, vdd))
    figures.update(blocks.loop_delay(folder, header, netlist, vdd))
    return figures


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.write_spiceinit(folder)
    header, netlist, vdd = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"])
    try:
        parts = block_runs(folder, header, netlist, vdd)
        transistors = blocks.whole_circuit(folder, header, netlist, vdd)
    except (ngspice.SimulationError, measure.MeasureError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    for name, value in parts.items():
        if name in ("unit_vout", "unit_current", "unit_spread"):
            continue
        print(f"{name} = {value:.6g}")
    for name, value in transistors.items():
        print(f"transistor_{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
