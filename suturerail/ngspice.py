import os
import subprocess
from pathlib import Path

FATAL = ("error on line", "simulation interrupted", "timestep too small", "simulation(s) aborted", "no such vector",
         "fatal")


class SimulationError(RuntimeError):
    pass


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def stdcells():
    return kit() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def write_spiceinit(folder):
    """The kit's OSDI models and one thread, for every run started in folder."""
    models = sorted((kit() / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        raise SimulationError(f"no OSDI models under {kit()}")
    lines = [f"osdi {path}" for path in models] + ["set num_threads=1"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def failed(returncode, text):
    lowered = text.lower()
    return returncode != 0 or any(word in lowered for word in FATAL)


def run(folder, name, deck):
    """Write name.sp, run it in folder and return its log; any ngspice error is a SimulationError."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if failed(done.returncode, log):
        raise SimulationError(f"ngspice failed in {name}; see {folder / name}.log")
    return log
