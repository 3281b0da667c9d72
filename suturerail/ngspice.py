import os
import subprocess
from pathlib import Path

FATAL = ("error on line", "simulation interrupted", "timestep too small", "simulation(s) aborted", "no such vector",
         "fatal")

# A pipe session also fails on an unknown command or any other error line.
SESSION_FATAL = FATAL + ("error", "no such command", "aborted", "interrupted")


class SimulationError(RuntimeError):
    pass


class Stall(SimulationError):
    """A transient stopped on a time step too small."""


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


# PIPE SESSION

def check(text):
    """Raise on any ngspice error in the output of a session command."""
    lowered = text.lower()
    if "timestep too small" in lowered:
        raise Stall("ngspice reported 'timestep too small'")
    found = [word for word in SESSION_FATAL if word in lowered]
    if found:
        raise SimulationError(f"ngspice reported {found[0]!r}")


class Session:
    """One ngspice process in pipe mode on one deck, driven by alter and tran.

    Each tran starts from its own operating point, so a run here matches a batch run of the
    same deck with the altered values written in. It is never paused: ngspice 45 can continue
    a resumed transient on other time points than an uninterrupted one.
    """

    def __init__(self, folder, name, deck):
        self.folder = Path(folder)
        self.marks = 0
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = open(self.folder / f"{name}.log", "a")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        try:
            self.command(["set noaskquit"])
        except SimulationError:
            self.close()
            raise

    def command(self, lines):
        """Send lines and return what ngspice printed up to an echoed mark after them; an error raises."""
        self.marks += 1
        mark = f"@@mark{self.marks}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in lines + [f"echo {mark}"]))
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise SimulationError("ngspice session closed") from None
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                text = "".join(output)
                check(text)
                return text
            output.append(line)
        raise SimulationError("ngspice session ended without an answer")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, ValueError):
                pass
            self.log.write(self.process.stdout.read())
            self.process.wait()
        self.log.close()
