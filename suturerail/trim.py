import math
import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ngspice
from .ngspice import SimulationError

FULL_CODE = 15
DEFAULT_STEP_MV = 2.0

PERIOD_NS = 10.0
CLOCK_START_NS = 2.0
WARM_PERIODS = 1           # periods before the first read decision
LEVEL_AT_NS = 5.5          # VOUT moves this long after a CLK rise, in the CKC low phase
SAMPLE_AT_NS = 7.0         # TEST is read this long after a CLK rise, after CKD and clock to Q
DECIDE_PERIODS = 1
RETRIES = 8                # window shifts allowed for one trip point

VREF = 0.9


class TraceError(ValueError):
    pass


class CodeFileError(ValueError):
    pass


class OutOfWindow(Exception):
    def __init__(self, side):
        super().__init__("trip point above the staircase" if side > 0 else "trip point below the staircase")
        self.side = side


# CODE AND PINS

def pins(code):
    """TRIM[4:0] for a signed code, TRIM[4] first; TRIM[4] high puts the units on XN."""
    if not -FULL_CODE <= code <= FULL_CODE or int(code) != code:
        raise ValueError(f"code {code} outside -{FULL_CODE} to {FULL_CODE}")
    magnitude = abs(int(code))
    return [1 if code >= 0 else 0] + [(magnitude >> bit) & 1 for bit in (3, 2, 1, 0)]


# TRACE AND STAIRCASE

def parse_trace(path, times_ns, vdd):
    """TEST at each time (ns) from an ngspice wrdata file of time and v(test), as 0 or 1."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"no TEST trace at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise TraceError(f"{path.name} line {number}: expected time and v(test), got {line!r}")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise TraceError(f"{path.name} line {number}: not a number: {line!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise TraceError(f"{path.name} line {number}: not finite: {line!r}")
        rows.append((time, value))
    if len(rows) < 2:
        raise TraceError(f"{path.name} holds no trace")
    for (before, _), (after, _) in zip(rows, rows[1:]):
        if after < before:
            raise TraceError(f"{path.name}: time runs backwards at {after:g} s")

    decisions = []
    index = 0
    for at_ns in times_ns:
        at = at_ns * 1e-9
        if at < rows[0][0] or at > rows[-1][0]:
            raise TraceError(f"{path.name}: {at_ns:g} ns lies outside the trace")
        while rows[index + 1][0] < at:
            index += 1
        (t0, v0), (t1, v1) = rows[index], rows[index + 1]
        value = v0 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0)
        if value > 0.8 * vdd:
            decisions.append(1)
        elif value < 0.2 * vdd:
            decisions.append(0)
        else:
            raise TraceError(f"{path.name}: TEST at {value:.3f} V at {at_ns:g} ns, between the rails")
    return decisions


def staircase_trip(first_mv, step_mv, decisions):
    """Trip point of a rising staircase: DEC reads 1 below it and 0 above it.

    The count of ones places it, so a decision that flips back once near the trip point
    moves the answer by half a step at most.
    """
    if not decisions:
        raise TraceError("a staircase with no decisions")
    if decisions[0] == 0:
        raise OutOfWindow(-1)
    if decisions[-1] == 1:
        raise OutOfWindow(+1)
    return first_mv + step_mv * (sum(decisions) - 0.5)


# SEARCH

@dataclass
class TrimResult:
    code: int
    trimmed_mv: float
    untrimmed_mv: float
    margin_mv: float
    step_mv: float | None


def majority(decisions):
    if not decisions:
        raise TraceError("no decisions")
    return 1 if 2 * sum(decisions) > len(decisions) else 0


def search(decide, trip):
    """Production trim: bisect the signed codes on TEST, then keep the nearer bracketing code.

    decide(code) gives the TEST decisions with VOUT at VREF (1: the trip point lies above VREF);
    trip(code) gives the trip point in mV, VOUT minus VREF. The trip point rises with the code.
    """
    low, high = -FULL_CODE - 1, FULL_CODE + 1      # codes just outside the range, never simulated
    while high - low > 1:
        middle = (low + high) // 2
        if majority(decide(middle)):
            high = middle
        else:
            low = middle

    measured = {}

    def trip_at(code):
        if code not in measured:
            measured[code] = trip(code)
        return measured[code]

    bracket = [code for code in (low, high) if -FULL_CODE <= code <= FULL_CODE]
    kept = min(bracket, key=lambda code: abs(trip_at(code)))
    step = trip_at(high) - trip_at(low) if len(bracket) == 2 else None

    untrimmed = trip_at(0)
    correcting = -FULL_CODE if untrimmed > 0 else FULL_CODE
    end = trip_at(correcting)
    margin = -end if correcting < 0 else end
    return TrimResult(kept, abs(trip_at(kept)), untrimmed, margin, step)


# BENCH

CIRCUIT = """offset trim search
.include {header}
.include {netlist}
.include {stdcells}

* SUPPLY AND CLOCK
VVIN VINS 0 {{vdd}}
RVIN VINS VIN 0.5
VCLK CLKS 0 PULSE(0 {{vdd}} {clock_start}n 100p 100p 4.9n {period}n)
RCLK CLKS CLK 1k
XBUF VIN 0 CLK CKC CKD clock_buffer

* REFERENCE AND OUTPUT
VREF REFS 0 {vref}
RREF REFS INP 10k
VOUT OUTS 0 PWL({pwl})
ROUT OUTS INN 1
XLOAD INN 0 cap_cmim w=816u l=816u

* COMPARATOR, TRIM AND TEST REGISTER
XCMP VIN 0 CKC INP INN DEC DECB XP XN comparator
{trim_sources}
XTRIM VIN 0 XP XN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 offset_trim
XREG TEST TESTB CKD DEC VIN VIN 0 sg13g2_dfrbp_1
"""

BATCH = """
.control
set num_threads=1
tran 0.5n {stop}n
wrdata {trace} v(test)
.endc
.end
"""

TRIM_BITS = (4, 3, 2, 1, 0)


class Bench:
    def __init__(self, folder, header, netlist, vdd, stdcells):
        self.folder = Path(folder)
        self.header, self.netlist, self.stdcells = header, netlist, stdcells
        self.vdd = vdd
        self.runs = 0
        self.decided = {}
        self.trips = {}
        self.session = None
        self.folder.mkdir(parents=True, exist_ok=True)
        ngspice.write_spiceinit(self.folder)

    def _circuit(self, code, pwl):
        trim_sources = "\n".join(
            f"VT{bit} T{bit}S 0 {self._pin(value)}\nRT{bit} T{bit}S TRIM{bit} 1k"
            for bit, value in zip(TRIM_BITS, pins(code)))
        return CIRCUIT.format(header=self.header, netlist=self.netlist, stdcells=self.stdcells, vref=VREF,
                              clock_start=CLOCK_START_NS, period=PERIOD_NS, pwl=pwl, trim_sources=trim_sources)

    def _pin(self, value):
        return f"{value * self.vdd:.4f}"

    def _run(self, code, levels_mv):
        """One transient at one code; level j sets the decision read j periods after the warm-up."""
        self.runs += 1
        name = f"run{self.runs:02d}"
        start = CLOCK_START_NS + WARM_PERIODS * PERIOD_NS + LEVEL_AT_NS
        points = [(0.0, levels_mv[0])]
        for j in range(1, len(levels_mv)):
            at = start + (j - 1) * PERIOD_NS
            points += [(at, levels_mv[j - 1]), (at + 0.1, levels_mv[j])]
        pwl = " ".join(f"{at:.3f}n {VREF + level * 1e-3:.7f}" for at, level in points)
        samples = [CLOCK_START_NS + (WARM_PERIODS + j) * PERIOD_NS + SAMPLE_AT_NS for j in range(len(levels_mv))]
        stop = f"{samples[-1] + 0.5:.3f}"
        trace = self.folder / f"{name}.txt"
        trace.unlink(missing_ok=True)
        first = 0
        try:
            return self._piped(code, pwl, samples, stop, trace)
        except ngspice.Stall as failure:
            first = 1
            self._give_up(name, failure)
        except (SimulationError, TraceError) as failure:
            self._give_up(name, failure)

        # A session run that stalled was the plain attempt, so the batch runs go on with the
        # retries. A run that stalls on a short timestep at a clock edge is tried again with a
        # finer maximum step, then with a smaller gmin, then with a finer step and a tighter
        # reltol, which cleared two ff_cold stalls at VIN that the other retries did not.
        deck = self._circuit(code, pwl) + BATCH.format(stop=stop, trace=trace.name)
        attempts = (deck, deck.replace("tran 0.5n", "tran 0.1n"), deck.replace(".control", ".option gmin=1e-15\n.control"),
                    deck.replace("tran 0.5n", "tran 0.1n").replace(".control", ".option reltol=1e-4\n.control"))
        for text_of_deck in attempts[first:]:
            (self.folder / f"{name}.sp").write_text(text_of_deck)
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True)
            with open(self.folder / f"{name}.log", "a") as log:
                log.write(done.stdout + done.stderr)
            if not ngspice.failed(done.returncode, done.stdout + done.stderr):
                return parse_trace(trace, samples, self.vdd)
            trace.unlink(missing_ok=True)
        raise SimulationError(f"ngspice failed in {name} (code {code}); see {name}.log and session.log")

    def _give_up(self, name, failure):
        self.close()
        (self.folder / f"{name}.log").write_text(f"session: {failure}\n")
        (self.folder / f"{name}.txt").unlink(missing_ok=True)

    def _piped(self, code, pwl, samples, stop, trace):
        """The run in this sample's ngspice session, which loads the kit and the cells once."""
        if self.session is None:
            self.session = ngspice.Session(self.folder, "session", self._circuit(0, f"0.000n {VREF:.7f}") + ".end\n")
        alters = [f"alter vt{bit} = {self._pin(value)}" for bit, value in zip(TRIM_BITS, pins(code))]
        self.session.command(alters + [f"alter @vout[pwl] = [ {pwl} ]", f"tran 0.5n {stop}n",
                                       f"wrdata {trace.name} v(test)", "destroy all"])
        return parse_trace(trace, samples, self.vdd)

    def close(self):
        if self.session is not None:
            self.session.close()
            self.session = None

    def decide(self, code):
        decisions = self._run(code, [0.0] * DECIDE_PERIODS)
        self.decided[code] = majority(decisions)
        return decisions

    def _window(self, code):
        """First level, step and count of the staircase for a code, from what is known so far."""
        if not self.trips:
            if self.decided.get(code):
                return -0.25, 0.25, 12
            if code in self.decided:
                return -2.5, 0.25, 12
            return -8.0, 1.0, 17
        # The step is taken over the widest span of known codes, because two
        # adjacent codes differ by only two or three staircase steps.
        step = DEFAULT_STEP_MV
        codes = sorted(self.trips)
        if len(codes) > 1:
            step = (self.trips[codes[-1]] - self.trips[codes[0]]) / (codes[-1] - codes[0])
        known = min(codes, key=lambda known_code: abs(known_code - code))
        centre = self.trips[known] + (code - known) * step
        if abs(code) == FULL_CODE:
            return round(centre) - 6.0, 1.0, 13
        if abs(code - known) > 1:
            return round(2 * centre) / 2 - 2.0, 0.5, 9
        return round(4 * centre) / 4 - 1.0, 0.25, 9

    def trip(self, code):
        first, step, count = self._window(code)
        for _ in range(RETRIES + 1):
            levels = [first + step * j for j in range(count)]
            try:
                value = staircase_trip(first, step, self._run(code, levels))
            except OutOfWindow as outside:
                first += outside.side * step * (count // 2)
                continue
            self.trips[code] = value
            return value
        raise SimulationError(f"trip point at code {code} not found within {RETRIES} window shifts")


# HELD CODE

def read_codes(path):
    """Kept code of each sample from lines of sample number and signed code."""
    path = Path(path)
    if not path.is_file():
        raise CodeFileError(f"no code file at {path}")
    codes = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            sample, code = (int(field) for field in fields)
            pins(code)
        except ValueError:
            raise CodeFileError(f"{path.name} line {number}: expected a sample and a code, got {line!r}") from None
        if sample in codes:
            raise CodeFileError(f"{path.name} line {number}: sample {sample} given twice")
        codes[sample] = code
    if not codes:
        raise CodeFileError(f"{path.name} holds no codes")
    return codes


def fixed_trip(trip, code):
    """Trip point at a code chosen beforehand. The second staircase is centred on the
    first one's answer with a quarter of its step."""
    trip(code)
    return trip(code)


# ENTRY

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"trim: {', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise SystemExit(f"trim: {name} names no file: {os.environ[name]}")
    return os.environ


def held(bench, path, seed):
    """The trip point at the code that an earlier search kept for this sample."""
    try:
        codes = read_codes(path)
        if seed not in codes:
            raise CodeFileError(f"{Path(path).name} has no code for sample {seed}")
        code = codes[seed]
        value = fixed_trip(bench.trip, code)
    except (CodeFileError, SimulationError, TraceError) as failure:
        print(f"trim: {failure}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"held_trip_mv = {value:.3f}")
    print(f"runs = {bench.runs}")
    return 0


def main():
    env = environment()
    bench = Bench(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"]),
                  ngspice.stdcells())
    try:
        if env.get("TRIM_CODES"):
            return held(bench, env["TRIM_CODES"], int(env.get("SIGNOFF_SEED", "0")))
        result = search(bench.decide, bench.trip)
    except (SimulationError, TraceError) as failure:
        print(f"trim: {failure}", file=sys.stderr)
        return 1
    finally:
        bench.close()

    print(f"untrimmed_mv = {result.untrimmed_mv:.3f}")
    print(f"trimmed_mv = {result.trimmed_mv:.3f}")
    print(f"trim_margin_mv = {result.margin_mv:.3f}")
    print(f"code = {result.code}")
    if result.step_mv is not None:
        print(f"step_mv = {result.step_mv:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    print(f"runs = {bench.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
