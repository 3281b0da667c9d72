import re
from pathlib import Path

import numpy as np

from . import measure, ngspice, trim
from .loop import NUMBER, read_trace, steady, uniform

ROOT = Path(__file__).resolve().parent.parent
UNITS = 18
PERIOD_NS = 10.0
VREF = 0.9


def units_sources(vdd, on=()):
    """One source a unit input, high for the units in on."""
    return "\n".join(f"VON{unit} on{unit} 0 {vdd if unit in on else 0}" for unit in range(UNITS))


def array_ports():
    return " ".join(f"on{unit}" for unit in reversed(range(UNITS)))


def mismatch_header(text):
    """The corner's header with the MOS and resistor sections that carry mismatch."""
    def section(match):
        name = match[2]
        return match[0] if name.endswith("_mismatch") else f"{match[1]} {name}_mismatch"
    changed, count = re.subn(r"(?im)^(\.lib\s+\S*corner(?:MOSlv|RES)\.lib)\s+(\w+)\s*$", section, text)
    if count != 2:
        raise ngspice.SimulationError(f"the header names {count} MOS and resistor sections, not 2")
    return changed


def read_table(path, columns):
    """Columns of an ngspice wrdata file with its vector names on the first line."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise measure.MeasureError(f"{path} holds no data")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path} is not a table of {columns} finite columns")
    return data


def printed(log, name):
    """The last value that ngspice printed as 'name = value'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, flags=re.M)
    if not found:
        raise measure.MeasureError(f"the log prints no {name}")
    return float(found[-1])


# POWER ARRAY

ARRAY = """model block: power array
.include {header}
.include {netlist}

VSUPPLY vin 0 {vdd}
VGROUND vss 0 0
VOUT vout 0 DC 0.9 AC 1
{sources}
VSINK sink 0 0
XARRAY vin vss vout {ports} sink power_array

* LOAD CAPACITOR ALONE
VCAP cap 0 DC 0 AC 1
XCAP cap 0 cap_cmim w=816.5u l=816.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CAPACITANCE AT 1 MHZ
ac lin 1 1meg 1meg
let c_load = abs(imag(i(vcap))) / (2 * pi * 1e6)
let c_array = abs(imag(i(vout))) / (2 * pi * 1e6)
print c_load c_array

* AGAINST VOUT
dc vout 0.6 1.1 0.01
wrdata vout_off.txt i(vout)
alter von0 dc = {vdd}
dc vout 0.6 1.1 0.01
wrdata vout_one.txt i(vout)

* GATE 20 MV ABOVE GROUND, AS A THRESHOLD SHIFT
alter vout dc = 0.9
alter von0 dc = 0
dc vground 0 0.02 0.02
wrdata shift_off.txt i(vout)
alter von0 dc = {vdd}
dc vground 0 0.02 0.02
wrdata shift_one.txt i(vout)

* SINK AGAINST VOUT, EVERY UNIT OFF
alter von0 dc = 0
dc vout {sink_low} {sink_high} 0.01
wrdata sink_off.txt i(vout)
alter vsink dc = {vdd}
dc vout {sink_low} {sink_high} 0.01
wrdata sink_on.txt i(vout)
.endc
.end
"""

SPREAD = """model block: unit currents over mismatch
.include {header}
.include {netlist}

VSUPPLY vin 0 {vdd}
VOUT vout 0 0.9
{sources}
XARRAY vin 0 vout {ports} 0 power_array

.control
set num_threads=1
op
let current = i(vout)
echo "off = $&current"
{steps}
.endc
.end
"""


SINK_SWEEP = (0.85, 1.15)


def sink_curve(on, off):
    """The sink's own current (A, drawn from VOUT) against VOUT, from sweeps with SINK high and low."""
    if on.shape != off.shape or not np.allclose(on[:, 0], off[:, 0]):
        raise measure.MeasureError("the sink sweeps differ")
    current = off[:, 1] - on[:, 1]
    if np.any(current <= 0):
        raise measure.MeasureError("the sink draws no current from VOUT with SINK high")
    return on[:, 0], current


def power_array(folder, header, netlist, vdd):
    """Unit current at the array's own pins, bleeder, sink current against VOUT, threshold sensitivity and
    capacitances."""
    log = ngspice.run(folder, "array", ARRAY.format(
        header=header, netlist=netlist, vdd=vdd, sources=units_sources(vdd), ports=array_ports(),
        sink_low=SINK_SWEEP[0], sink_high=SINK_SWEEP[1]))
    folder = Path(folder)
    off = read_table(folder / "vout_off.txt", 2)
    vout, unit = unit_current(read_table(folder / "vout_one.txt", 2), off, conducting_to=VREF)
    bleed = -off[:, 1]

    shift_one = read_table(folder / "shift_one.txt", 2)
    shift_off = read_table(folder / "shift_off.txt", 2)
    shift_unit = shift_one[:, 1] - shift_off[:, 1]
    for table in (shift_one, shift_off):
        if len(table) != 2:
            raise measure.MeasureError(f"a sweep of 2 points gave {len(table)}")

    sink_vout, sink = sink_curve(read_table(folder / "sink_on.txt", 2), read_table(folder / "sink_off.txt", 2))

    at_vref = np.argmin(np.abs(vout - VREF))
    slope = np.polyfit(vout[at_vref - 1:at_vref + 2], bleed[at_vref - 1:at_vref + 2], 1)[0]
    return {
        "array_unit_ua": float(np.interp(VREF, vout, unit)) * 1e6,
        "unit_sensitivity": (shift_unit[0] - shift_unit[-1]) / (shift_one[-1, 0] - shift_one[0, 0]),
        "bleed_current": float(np.interp(VREF, vout, bleed)),
        "bleed_conductance": float(slope),
        "sink_vout": sink_vout,
        "sink_current": sink,
        "sink_at_vref": float(np.interp(VREF, sink_vout, sink)),
        "load_capacitance": printed(log, "c_load"),
        "array_capacitance": printed(log, "c_array"),
    }


def unit_current(on, off, units=1, conducting_to=np.inf):
    """Current (A, into VOUT) of each of the units on, against the swept voltage, from a sweep with them on
    and one with every unit off. The units must carry current wherever the swept voltage is at most
    conducting_to."""
    if on.shape != off.shape or not np.allclose(on[:, 0], off[:, 0]):
        raise measure.MeasureError("the sweeps with the units on and off differ")
    current = (on[:, 1] - off[:, 1]) / units
    if np.any(current[on[:, 0] <= conducting_to] <= 0):
        raise measure.MeasureError("the units on carry no current into VOUT")
    return on[:, 0], current


# UNIT IN THE LOOP
# The loop's units draw from VIN through the bench's 0.5 ohm and the core's
# straps, which also carry the load, so each unit sees less than the array's
# own VIN to VOUT. The units that carry the load run together on the straps,
# and the model takes their mean current.

LOOP_LOAD = 3e-3  # the load of the model's transistor run

STAGE = """model block: the units that carry the load, on the core's straps
.include {header}
.include {netlist}
.include {root}/spice/dldo_core.spice

VSUPPLY vsupply 0 {vdd}
RVIN vsupply vin 0.5
VOUT vout 0 0.9
{sources}
XSTAGE vin 0 vout {ports} 0 power_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* AGAINST VOUT
dc vout 0.6 1.1 0.01
wrdata stage_off.txt i(vout)
{units_on}
dc vout 0.6 1.1 0.01
wrdata stage_on.txt i(vout)

* AGAINST VIN, VOUT AT VREF
alter vout dc = 0.9
dc vsupply {vin_low} {vin_high} 0.02
wrdata stage_vin_on.txt i(vout)
{units_off}
dc vsupply {vin_low} {vin_high} 0.02
wrdata stage_vin_off.txt i(vout)
.endc
.end
"""


def loop_units(load, unit):
    """The whole number of units nearest to carrying the load, at least one."""
    if load < 0 or unit <= 0:
        raise ValueError("the load must not be negative and the unit current must be positive")
    return int(min(max(np.rint(load / unit), 1), UNITS - 2))


def unit_in_loop(folder, header, netlist, vdd, array_unit_ua):
    """u(VOUT) and du/dVIN, each the mean of the units that carry LOOP_LOAD, with the bench's VIN resistance and
    the core's straps."""
    count = loop_units(LOOP_LOAD, array_unit_ua * 1e-6)

    def switch(level):
        return "\n".join(f"alter von{unit} dc = {level}" for unit in range(count))
    ngspice.run(folder, "stage", STAGE.format(
        header=header, netlist=netlist, root=ROOT, vdd=vdd, sources=units_sources(vdd), ports=array_ports(),
        units_on=switch(vdd), units_off=switch(0), vin_low=f"{vdd - 0.02:.4f}", vin_high=f"{vdd + 0.02:.4f}"))
    folder = Path(folder)
    vout, unit = unit_current(read_table(folder / "stage_on.txt", 2), read_table(folder / "stage_off.txt", 2),
                              count, conducting_to=VREF)
    supply, vin_unit = unit_current(read_table(folder / "stage_vin_on.txt", 2),
                                    read_table(folder / "stage_vin_off.txt", 2), count)
    if len(supply) != 3:
        raise measure.MeasureError(f"a sweep of 3 points gave {len(supply)}")
    return {
        "unit_vout": vout,
        "unit_current": unit,
        "unit_vin_slope": (vin_unit[-1] - vin_unit[0]) / (supply[-1] - supply[0]),
        "loop_units": count,
    }


def unit_spread(folder, header_text, netlist, vdd):
    """Each unit's current alone at VOUT = VREF, with the kit's mismatch, relative to their mean."""
    steps = []
    for unit in range(UNITS):
        steps += [f"alter von{unit} dc = {vdd}", "op", "let current = i(vout)",
                  f'echo "unit{unit} = $&current"', f"alter von{unit} dc = 0"]
    header = Path(folder) / "mismatch_header.spice"
    header.write_text(mismatch_header(header_text))
    log = ngspice.run(folder, "spread", SPREAD.format(
        header=header, netlist=netlist, vdd=vdd, sources=units_sources(vdd), ports=array_ports(),
        steps="\n".join(steps)))
    off = printed(log, "off")
    currents = np.array([printed(log, f"unit{unit}") - off for unit in range(UNITS)])
    if np.any(currents <= 0):
        raise measure.MeasureError("a unit carries no current")
    return currents / currents.mean()


# COMPARATOR

STAIR_FIRST_MV = -6.0
STAIR_STEP_MV = 1.0
STAIR_LEVELS = 13
CLOCK_START_NS = 2.0
LEVEL_AT_NS = 5.5
SAMPLE_AT_NS = 7.0

COMPARATOR = """model block: comparator at the loop's trim code
.include {header}
.include {netlist}
.include {stdcells}

VVIN vin_source 0 {vdd}
RVIN vin_source vin 0.5
VCLK clk_source 0 PULSE(0 {vdd} {clock_start}n 100p 100p 4.9n {period}n)
RCLK clk_source clk 1k
XBUF vin 0 clk ckc ckd clock_buffer

VREF vref_source 0 {vref}
RREF vref_source inp 10k
VOUT out_source 0 PWL({pwl})
ROUT out_source inn 1
XLOAD inn 0 cap_cmim w=816u l=816u

XCMP vin 0 ckc inp inn dec decb xp xn comparator
.include {root}/benches/trim_pins.spice
XTRIM vin 0 xp xn trim4 trim3 trim2 trim1 trim0 offset_trim

* NEXT STAGES
RRESET vin reset_release 1k
XDECISION decision decision_n ckd dec reset_release vin 0 sg13g2_dfrbp_2
XREG test ckd dec reset_release vin 0 sg13g2_dfrbpq_1
XSTATE state_delayed ckd vin 0 sg13g2_dlygate4sd3_1
XWDEC dec 0 cparasitic C=10f
XWCKD ckd 0 cparasitic C=25f

* NOISE REPLICA
.include {root}/benches/comparator_noise.spice
.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n {stop}n
wrdata comparator.txt v(clk) v(ckc) v(xp) v(dec)
noise v(noise_xp, noise_xn) VNN lin 1 1e9 1e9
let density = inoise_spectrum
print density
.endc
.end
"""


def staircase():
    """VOUT levels (mV about VREF), the PWL points and the times (ns) at which DEC is read."""
    levels = [STAIR_FIRST_MV + STAIR_STEP_MV * j for j in range(STAIR_LEVELS)]
    points = [(0.0, levels[0])]
    for j in range(1, len(levels)):
        at = CLOCK_START_NS + j * PERIOD_NS + LEVEL_AT_NS
        points += [(at, levels[j - 1]), (at + 0.1, levels[j])]
    reads = [CLOCK_START_NS + (j + 1) * PERIOD_NS + SAMPLE_AT_NS for j in range(len(levels))]
    pwl = " ".join(f"{at:.3f}n {VREF + level * 1e-3:.7f}" for at, level in points)
    return levels, pwl, reads


def comparator(folder, header, netlist, vdd):
    """Trip point at the loop's trim code, CLK to CKC, and the input noise estimate from .noise."""
    levels, pwl, reads = staircase()
    log = ngspice.run(folder, "comparator", COMPARATOR.format(
        header=header, netlist=netlist, stdcells=ngspice.stdcells(), vdd=vdd, root=ROOT, vref=VREF,
        clock_start=CLOCK_START_NS, period=PERIOD_NS, pwl=pwl, stop=f"{reads[-1] + 0.5:.1f}"))
    table = read_table(Path(folder) / "comparator.txt", 5)
    time, clk, ckc, xp, dec = table.T

    trace = Path(folder) / "decisions.txt"
    trace.write_text("\n".join(f"{t:.6e} {v:.6e}" for t, v in zip(time, dec)) + "\n")
    decisions = trim.parse_trace(trace, reads, vdd)
    trip_mv = trim.staircase_trip(levels[0], STAIR_STEP_MV, decisions)

    # The level nearest the trip point sets the integration time, from the CKC
    # rise of its decision to XP 0.4 V below the supply.
    nearest = int(np.argmin([abs(level - trip_mv) for level in levels]))
    start = (reads[nearest] - SAMPLE_AT_NS - 1.0) * 1e-9
    after = time >= start
    clock_edge = first_crossing(time[after], clk[after], vdd / 2, rising=True)
    sample_edge = first_crossing(time[after], ckc[after], vdd / 2, rising=True)
    integrated = first_crossing(time[time >= sample_edge], xp[time >= sample_edge], vdd - 0.4, rising=False)
    integration = integrated - sample_edge
    density = printed(log, "density")
    return {
        "offset": trip_mv * 1e-3,
        "sample_delay": sample_edge - clock_edge,
        "integration": integration,
        "noise_density": density,
        "noise": density * np.sqrt(1 / (2 * integration)),
    }


def first_crossing(time, value, level, rising):
    """First time value crosses level in the given direction."""
    edges = measure.crossings(time, value, level)
    for at in edges:
        index = np.searchsorted(time, at)
        if index == 0 or index >= len(time):
            continue
        if (value[index] > value[index - 1]) == rising:
            return at
    raise measure.MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


# LOOP DELAY

def cosim_view(folder):
    """The controller's co-simulation view with its Icarus images linked into folder under lower-case names,
    since ngspice lowers the case of the path it passes to d_cosim."""
    text = (ROOT / "spice/ctrl_cosim.spice").read_text()
    for image in re.findall(r"\$ROOT/(build/ctrl/\S+?\.vvp)", text):
        link = Path(folder) / Path(image).name.lower()
        if not (ROOT / image).is_file():
            raise ngspice.SimulationError(f"{image} is not built")
        link.unlink(missing_ok=True)
        link.symlink_to(ROOT / image)
        text = text.replace(f"$ROOT/{image}", f"./{link.name}")
    if "$ROOT" in text:
        raise ngspice.SimulationError("the co-simulation view names a file that is not linked")
    view = Path(folder) / "ctrl_cosim.spice"
    view.write_text(text)
    return view


# VOUT is held below VREF from the start, so the ring adds the dither pair on its
# first free edge and one main unit K edges later; VOUT then steps above VREF, so
# the pair leaves on the next edge and the main unit K edges after that.
HOLD_HIGH_NS = 51.0
DELAY_STOP_NS = 86.0

DELAY = """model block: loop delay
.include {header}
.include {netlist}
.include {stdcells}
.include {root}/spice/dldo_core.spice
.include {view}

VSUPPLY vsupply 0 {vdd}
RVIN vsupply vin 0.5
VREF vref_source 0 {vref}
RREF vref_source vref 10k
VCLK clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
RCLK clk_source clk 1k
VEN en_source 0 pwl(0 0 1n 0 1.1n {vdd})
REN en_source en 1k
.include {root}/benches/trim_pins.spice
xdut vin 0 vref vout clk en trim4 trim3 trim2 trim1 trim0 test dldo_core
VOUT vout 0 pwl(0 {low} {hold}n {low} {hold_end}n {high})

* UNITS ON BY THEIR GATES
bgates gates 0 v = ({gates}) / {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gates) v(clk) i(vout)
tran 50p {stop}n
wrdata delay.txt v(gates) v(clk) i(vout)
.endc
.end
"""


def loop_delay(folder, header, netlist, vdd):
    """CLK pin to the unit gates of the dither pair and of the main code, both ways, and a unit's current rise."""
    gates = " + ".join(f"({vdd} - v(xdut.xstage.xarray.gate[{unit}]))" for unit in range(UNITS))
    ngspice.run(folder, "delay", DELAY.format(
        header=header, netlist=netlist, stdcells=ngspice.stdcells(), root=ROOT, view=cosim_view(folder),
        vdd=vdd, vref=VREF, low=VREF - 0.01, high=VREF + 0.01, hold=HOLD_HIGH_NS, hold_end=HOLD_HIGH_NS + 0.1,
        gates=gates, stop=DELAY_STOP_NS))
    time, on, clk, current = read_table(Path(folder) / "delay.txt", 4).T
    return gate_delays(time, on, clk, current, vdd, HOLD_HIGH_NS * 1e-9)


def gate_delays(time, on, clk, current, vdd, hold_high):
    """Delays from the CLK pin rise before each step of the units on: 0 to 2 (pair on), 2 to 3 (main unit on),
    then, after hold_high, 3 to 1 (pair off) and 1 to 0 (main unit off)."""
    clock_rises = [at for at in measure.crossings(time, clk, vdd / 2)
                   if np.interp(at + 1e-12, time, clk) > vdd / 2]

    def delay(level, rising, after):
        part = time >= after
        at = first_crossing(time[part], on[part], level, rising)
        before = [edge for edge in clock_rises if edge < at]
        if not before:
            raise measure.MeasureError(f"no clock edge before the step through {level:g}")
        return at - before[-1], at

    # The pair that leaves first holds unit 0, where the turn mark starts, so the
    # ring advances on that edge and the main unit hands over to its neighbour
    # at the state clock. The main unit's own turn-off comes K edges later.
    handover = 5e-9
    pair_on, pair_on_at = delay(1.0, True, 0.0)
    main_on, main_on_at = delay(2.5, True, pair_on_at)
    pair_off, pair_off_at = delay(2.0, False, hold_high)
    main_off, main_off_at = delay(0.5, False, pair_off_at + handover)
    plateaus = ((pair_on_at, main_on_at, 2, 0.5e-9), (main_on_at, pair_off_at, 3, 0.5e-9),
                (pair_off_at, main_off_at, 1, handover), (main_off_at, time[-1], 0, 0.5e-9))
    for start, stop, level, settle in plateaus:
        inside = (time > start + settle) & (time < stop - 0.5e-9)
        if not inside.any() or np.max(np.abs(on[inside] - level)) > 0.1:
            raise measure.MeasureError(f"the units on do not hold at {level} from {start:g} to {stop:g} s")

    # A unit's current, read at the main unit's step: 10 to 90 % of its rise.
    window = (time >= main_on_at - 2e-9) & (time <= main_on_at + 3e-9)
    start, end = current[window][0], current[window][-1]
    step = end - start
    if step <= 0:
        raise measure.MeasureError("the main unit's current does not rise")
    part_time, part_current = time[window], current[window]
    low = first_crossing(part_time, part_current, start + 0.1 * step, rising=True)
    high = first_crossing(part_time, part_current, start + 0.9 * step, rising=True)
    return {
        "dither_delay": (pair_on + pair_off) / 2,
        "main_delay": (main_on + main_off) / 2,
        "dither_on_delay": pair_on, "dither_off_delay": pair_off,
        "main_on_delay": main_on, "main_off_delay": main_off,
        "unit_rise": high - low,
    }


# WHOLE CIRCUIT

# The load ramps up over the first periods, slower than the K cadence adds units
# at the weakest corner, so the loop reaches 3 mA without a full-rate climb and
# its overshoot, and has settled 50 periods in; from a step the code settled
# only after 65 periods at ss_hot. The model and the transistors are compared
# over the same 150 steady periods, to keep the bench inside CI's CPU budget.
WHOLE_PERIODS = 200
RAMP_PERIODS = 30
STEADY_PERIODS = 150

WHOLE = """model whole circuit at 3 mA from VOUT at VREF, the load ramped up
.include {header}
.include {netlist}
.include {stdcells}
.include {root}/benches/fixture.spice
.include {root}/spice/dldo_core.spice
.include {view}

.param t_enable=1n t_disable=1 t_clock_stop=1
vsup vsupply 0 {vdd}
vload load_set 0 pwl(0 0 {ramp}n {load})
.ic v(vout)={vref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(units) v(decision)
tran 100p {stop}n
let vout = v(vout)
let units = v(units)
let decision = v(decision)
wrdata loop.txt vout units decision
.endc
.option interp
.end
"""


def whole_circuit(folder, header, netlist, vdd, load=3e-3):
    """The macro from VOUT at VREF at a steady load: steady figures and the mean units on over the window."""
    stop = 1.0 + WHOLE_PERIODS * PERIOD_NS
    ngspice.run(folder, "whole", WHOLE.format(
        header=header, netlist=netlist, stdcells=ngspice.stdcells(), root=ROOT, view=cosim_view(folder),
        vdd=vdd, vref=VREF, load=load, ramp=RAMP_PERIODS * PERIOD_NS, stop=stop))
    trace = loop_trace(Path(folder) / "loop.txt")
    marks = {"vref": VREF, "period_ns": PERIOD_NS, "sample_ns": 14.0, "steady_periods": STEADY_PERIODS,
             "end_ns": stop}
    figures = steady_figures(trace, marks)
    figures["load"] = load
    return figures


def loop_trace(path):
    return uniform(read_trace(path, ("vout", "units", "decision")))


def steady_figures(trace, marks):
    """The startup bench's steady figures, and the time means of VOUT and of the units on over the same window."""
    figures = steady(trace, marks)
    stop = marks["end_ns"] * 1e-9
    start = stop - marks["steady_periods"] * marks["period_ns"] * 1e-9
    inside = measure.window(trace["time"], start, stop)
    figures["mean_vout"] = float(trace["vout"][inside].mean())
    figures["mean_units"] = float(trace["units"][inside].mean())
    return figures
