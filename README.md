# SutureRail

SutureRail is a clocked digital LDO hard macro in IHP SG13G2. It regulates VOUT to the bench reference
VREF (0.9 V) from a noisy VIN of 1.10 to 1.32 V, for loads of 0 to 6 mA on 1 nF of cap_cmim outside the
core. A StrongARM comparator samples VOUT against VREF at every edge of the 100 MHz clock. An N+2
unidirectional ring controller turns 18 identical PMOS units on and off. Sixteen units carry the load,
and two more form the dither pair that holds the limit cycle at mode one. The on-set walks one way round
the ring, so every unit carries the same stress. The comparator's offset is trimmed by a 5-bit
capacitive trim on its latch nodes, searched in production through the TEST pin.

Every circuit runs from VIN. The leaf cells are xschem schematics on sg13_lv MOS, rppd and cap_cmim,
the level above them is hand-written SPICE, and the controller is SystemVerilog that runs in ngspice
through d_cosim or as a synthesised netlist of sg13g2_stdcell cells on transistors.

```
            +--------------+ CKC  +-------------+   DEC   +------------------+ ON[17:0] +------------------+
 CLK ------>| clock_buffer |----->| comparator  |-------->| ring controller  |--------->| power_array      |
            |              |----->| (StrongARM, |         | (SystemVerilog,  |          | 18 x (inverter + |
            +--------------+ CKD  |  SR latch)  |    CKD->|  sg13g2 cells)   |          |  PMOS + rppd)    |
                                  +-----+-------+         +--+-----------+---+          +--------+---------+
 VREF --------------------------> INP   | XP/XN              |           |                       |
 VOUT -------+------------------> INN   |             EN ----+           +----> TEST             |
             |                    +-----+-------+                                              |
             |        TRIM[4:0]-->| offset_trim |                                              |
             |                    +-------------+                                              |
             +---------------------------------------------------------------------------------+
```

## Results

All figures below come from one clean-clone run of `.ci/run` (`signoff run` whole on each configuration)
of this design at commit 47e555c. The comparator, the trim array and the power array are extracted from their
Magic layouts (capacitance only, parallel fingers merged, strap resistances estimated in
`spice/dldo_core.spice`); the clock buffer and the kit cells are schematics, the clock buffer with estimated
wire loads, as the architecture keeps it undrawn. The loop benches run the synthesised controller through
d_cosim with the SDF delays of the corner's Liberty view and its last gates on transistors. The model rows
come from the loop model with block runs of the same blocks at each corner; the flow rows from the routed
controller.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| function, function_typical: mean VOUT error at 3 mA | at most 25 mV | 0.16 | 0.35 | 1.46 | 4.52 | startup |
| startup: settled within 25 mV | at most 1000 ns | 445 | 388 | 385 | 326 | startup |
| ripple at 3 mA (at ff_cold one of two steps, see below) | at most 45 mV | 12.7 | 8.5 | 9.1 | 16.6 | startup |
| lco_mode: main-code span over 200 cycles | at most 1 | 0 | 0 | 1 | 0 | startup |
| vout_1ma: mean error | at most 25 mV | 1.69 | 0.03 | 1.09 | 1.78 | load |
| vout_6ma: mean error | at most 25 mV | 2.03 | 0.78 | 0.71 | 0.88 | load |
| droop, 2 to 4 mA in 1 ns, the bench's one phase of the step | at most 110 mV | 25.4 | 38.0 | 43.8 | 20.3 | droop |
| recovery into the ripple band: **missed at tt, ss_cold and ss_hot**, by the step's phase; the bench's one phase | at most 200 ns | **missed** (66.4) | **missed** (139.4) | **missed** (220.8) | 0 | droop |
| supply_noise: ripple rise, 30 mV at 5 MHz | at most 30 mV | 6.1 | 4.5 | 5.9 | 5.3 | vin_noise |
| array_current: 16 units, 1.1 V, -40 C and 125 C | at least 6.0 mA | 7.45, 7.20 | 6.76, 6.50 | 6.76, 6.50 | 8.33, 8.11 | array |
| bleeder: bleed current less off leakage, -40 C and 125 C | at least 0 uA | 7.9, 11.1 | 6.4, 9.2 | 6.4, 9.2 | 10.6, 12.3 | array |
| quiescent, no load: the parked current, without the 9.2 uA of bleeder current that the loop resupplies | at most 200 uA | 70.4 | | | | iq |
| offset_trimmed, worst of 20 samples | at most 2 mV | 0.63 | 0.38 | 0.63 | 0.63 | offset |
| trim_range: least margin, 20 samples | at least 0 mV | 7.5 | 2.5 | 4.5 | 10.5 | offset |
| offset_untrimmed (stretch, no limit): sigma of 20 samples | | 3.61 | 4.29 | 4.36 | 3.22 | offset |
| ckd_late: CLK to CKD | at most 1.9 ns | 1.06 | 1.59 | 1.72 | 0.68 | clock_buffer |
| dec_margin: DEC settled before CKD, 1 mV, codes 0 and +-15 | at least 0.2 ns | 0.46 | 0.64 | 0.78 | 0.28 | comparator |
| vref_kick | at most 1 mV | **1.77** | **1.42** | **1.52** | **2.15** | comparator |
| stress_balance: worst unit on-time from the mean, model | at most 10 % | 3.1 | 4.3 | 7.5 | 2.9 | model |
| model_agreement: model ripple against the transistors at 3 mA, block parameters | at most 20 % | 5.7 | 6.1 | 9.6 | 7.4 | model |
| nbti_stretch (stretch): ripple growth under NBTI, model | at most 20 % | -0.16 | -1.79 | -1.42 | 0.96 | model |
| logic_bench, logic_reset | 0 | 0, 0 | | | | logic |
| flow_setup: worst setup slack, slow and fast Liberty, 5 % derate | at least 0 ns | **-0.571** | | | | flow |
| flow_hold, flow_routed | at least 0 ns, 0 | 0.104, 0 | | | | flow |
| enable_clear: units on after EN falls, CLK held | at most 0.5 | 0.0000045 | | | | enable |
| ripple_stretch (at ff_cold one of two steps, see below) | at most 20 mV | 12.7 | 8.5 | 9.1 | 16.6 | startup |
| main_code_gate: CLK to the main-code unit gates, first climb | at most 4 ns | 2.40 | 3.60 | 3.71 | 1.70 | startup |

The startup overshoot is 120, 74, 67 and 174 mV at tt, ss_cold, ss_hot and ff_cold, and the droop bench's
overshoot after the load step 7.0, 6.3, 13.3 and 14.4 mV (same run).

The droop bench steps the load at one instant of the limit cycle, so its droop and recovery are figures of
one phase of the step. Recovery misses the 200 ns at tt, ss_cold and ss_hot depending on that phase. At tt
we placed the 2 to 4 mA step at six successive periods of the 2 mA limit cycle, 3 ns after a CLK rise
(extracted comparator, trim array and power array, controller in co-simulation, VREF through 10 kohm, run
once outside CI). Recovery into the 4 mA band widened by 2 mV, as the droop bench measures it, was 213 to
240 ns at four phases and 72 to 73 ns at two, and a step 7 ns after the CLK rise gave 237 ns. At ss_cold the
same step gave 254 ns. The droop at tt ranged from 28 to 42 mV over those phases, against 25.4 mV at the
bench's phase, and the loop model's worst over ten phases of the present rule is 63.4 mV (transient rules
below, on the earlier block parameters). The fix is the take-back rule chosen on the loop model, which is not in the RTL yet.

At ff_cold the steady ripple near 3 mA sits on either of two steps, depending on the trim code and the load.
The whole circuit at ff_cold and 3 mA gives 16.6 mV with a span of 0 at the loop benches' trim code -2, and
36.1 mV with a span of 1 at code -5, the code that a search with a finer time step keeps on the nominal
blocks (extracted blocks, controller in co-simulation, run once outside CI). A part's own code follows its
mismatch, so the 16.6 mV is one operating point, and the ripple can reach the higher step of about 35 mV
that the load sweep (34.3 mV at 2.75 mA, crossings below) and the loop model (36.6 mV at 2.75 mA, noise off,
`doc/ripple_load.png`) show. The 45 mV row and the span row hold on either step.

The quiescent bench averages the VIN current over 10 periods of the parked no-load state with every unit
off, so the bleeder's current is drawn from the output capacitor in that window. On average the loop
resupplies it from VIN through the units: 9.2 uA at tt (the model bench's array block run in this run,
VOUT at 0.9 V, every unit off, the bleeder less the off array's leakage), so the no-load VIN current is about
79.6 uA, 13 % above the printed 70.4 uA.

Every planted fault was caught in the same run: the power-array fault (half the switch fingers in every
slice) by array_current, the trim-array layout fault (a finger without its gate via) by its block's row,
the clock-buffer fault (two more starved stages in the CKD line) by ckd_late, and the logic fault (the arc
joined one unit back, so the head steps the wrong way) by the logic bench.

The drawn blocks pass their own configurations in the same run, each with zero DRC errors and an LVS
match: comparator (12,903 um2, decision_time at most 0.8 ns on the block alone), offset_trim (816.86 um2,
trim_idle_balance) and power_array (1,980.2 um2, array_current and sink_current on the extracted layout).
Every row not met stands in `signoff/pending` with its reason: recovery at tt, ss_cold and ss_hot, vref_kick
at every corner and flow_setup.

The loop benches set the trim code that the production search (`suturerail/trim.py`) finds on the drawn
nominal comparator and trim array at each corner, through the extracted comparator and trim array and the
schematic clock buffer (`signoff sim signoff/dldo.toml offset --corner C --samples 0`, at commit a1cf85b).
The code follows the temperature in `benches/trim_pins.spice`, so a crossing at 125 C takes the code of
ss_hot and one at -40 C the code of ss_cold and ff_cold.

| Nominal trim search | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| kept code | -1 | -2 | -1 | -2 |
| untrimmed trip point | 1.625 mV | 1.375 mV | 1.125 mV | 1.875 mV |
| trimmed trip point | 0.375 mV | 0.125 mV | 0.125 mV | 0.625 mV |
| margin at the correcting end | 14.5 mV | 9.5 mV | 13.5 mV | 15.5 mV |
| step between the bracketing codes | 1.25 mV | 0.75 mV | 0.5 mV | 1.25 mV |
| simulations, CPU time | 9, 20.4 s | 10, 26.1 s | 10, 28.7 s | 9, 20.9 s |

Before, the loop runs took the codes found on the nominal schematic before the blocks were drawn (-1 at
tt, ss_cold and ff_cold, 0 at ss_hot).

### Crossings

The crossings run outside CI with `make crossings`, once, on the extracted comparator, trim array and
power array (`signoff sim`, runs in build/crossings). The figures below come from that run, except the
3 mA column of the load sweep and the zero shift of the sine, which are the clean-clone CI run's.

| Figure at ff, 125 C | 1.32 V | 1.10 V | Limit or budget |
|---|---|---|---|
| array_current, 16 units | 17.57 mA | 8.11 mA | at least 6.0 mA |
| unit current | 1.110 mA | 0.505 mA | |
| bleeder margin over off leakage | 12.3 uA | 12.9 uA | at least 0 uA |
| ckd_late: CLK to CKD | 0.80 ns | 1.05 ns | at most 1.9 ns |
| dec_margin | 0.31 ns | 0.44 ns | at least 0.2 ns |
| vref_kick | **2.26 mV** | **2.17 mV** | at most 1 mV |
| comparator trip point at code 0 | +2.16 mV | +1.75 mV | |
| no-load supply current, gate-level controller | **390 uA** | **239 uA** | 200 uA at tt only |
| ripple at 3 mA (startup bench) | 21.0 mV | 5.5 mV | at most 45 mV (stretch 20 mV) |
| main-code span over 200 cycles | 0 | 0 | at most 1 |
| startup overshoot | 163 mV | 73 mV | |

At the hot crossings the no-load case does not park: the bleeder draws VOUT under VREF within the 15
periods of the iq bench, the loop dithers with up to two units on, and the drivers and the logic at 125 C
draw 239 to 390 uA. The specification sets the quiescent row at the typical corner only, so this gates
nothing, but it is listed.

The processes against the other extreme of the passives, at -40 C and the corner's own supply:

| Figure | ss, bcs passives, 1.10 V | ff, wcs passives, 1.32 V | Limit or budget |
|---|---|---|---|
| array_current at 1.1 V, -40 C and 125 C | 7.68, 7.38 mA | 7.25, 7.05 mA | at least 6.0 mA |
| unit current at the supply, -40 C | 0.480 mA | 0.991 mA | |
| bleeder margin, least of -40 C and 125 C | 10.6 uA | 6.2 uA | at least 0 uA |
| ckd_late | 1.50 ns | 0.71 ns | at most 1.9 ns |
| dec_margin | 0.56 ns | 0.31 ns | at least 0.2 ns |
| vref_kick | **1.74 mV** | **1.76 mV** | at most 1 mV |
| ripple at 3 mA, code span | 7.0 mV, 0 | 18.8 mV, 0 | at most 45 mV, at most 1 |
| mean error, settling, startup overshoot | 1.6 mV, 326 ns, 62 mV | 1.1 mV, 372 ns, 182 mV | at most 25 mV, 1000 ns |

The load about the ff_cold operating point (startup bench, ff_cold, extracted blocks):

| Load | 2.50 mA | 2.75 mA | 3.00 mA | 3.25 mA | 3.50 mA |
|---|---|---|---|---|---|
| ripple | 20.3 mV | 34.3 mV | 16.6 mV | 23.2 mV | 22.7 mV |
| main-code span | 0 | 1 | 0 | 0 | 0 |

Every load meets the ripple row (45 mV) and lco_mode. At 2.75 mA the code moves by one unit, the largest
span the row allows, and the ripple is 34.3 mV. The stretch row's 20 mV is missed at four of the five loads.
The unit current at ff_cold and the corner's own 1.32 V is 1.144 mA at -40 C and 1.110 mA at 125 C
(array bench, clean-clone CI run), inside the 1.17 mA of the architecture's ripple budget.

The VIN sine at ff_cold, started 2.5, 5 and 7.5 ns after its CI start so that it meets the clock edges at
other phases, gives a ripple rise of 5.3, 1.8 and 2.8 mV against 3.0 mV at the CI phase (limit 30 mV).

No block stops working at a crossing. vref_kick misses there as it does at every corner.

### VOUT discharge sink

The power array carries the discharge device that takes VOUT back down after a load release. It is an
NMOS of 6.8 um (four fingers) from VOUT to VSS, driven from the array's last input, SINK, through two
inverters of the unit driver's size, so SINK high turns it on and loads the controller like an ON line.
Its current at ff_cold stays under three times its ss_hot current without a ballast, so it has none. It is
drawn as one more slice of the same pitch and rails, left of unit 0 and beside the VSS pin. VSS comes up
that slice's left edge on Metal2 for the sink, its second inverter and the bleeder, so the sink's current
does not run along the Metal1 rail. The array grows to 1,980.2 um2.

The controller has no sink output yet, so `spice/dldo_core.spice` holds SINK low from the logic's VSS
branch and every loop bench runs as before. The startup bench at tt with the sink in the core gives
0.16 mV of mean error, 445.3 ns of settling, 12.7 mV of ripple, a code span of 0 and 120 mV of overshoot,
the figures of the table above.

The figures below come from `signoff run signoff/power_array.toml` on the extracted array (DRC clean, LVS
match), every unit off, VIN at the corner's own supply. The schematic gives the same currents to four
digits and edges 2 to 7 ps faster.

| Figure | tt | ss_cold | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| sink_current: sink at VOUT 0.9 V | 2.72 mA | 1.73 mA | 1.58 mA | 4.36 mA | 1.5 to 4.5 mA |
| sink at VOUT 1.0 V | 2.77 mA | 1.75 mA | 1.61 mA | 4.46 mA | |
| sink gate rise, 10 to 90 % | 33.8 ps | 42.8 ps | 48.1 ps | 24.6 ps | |
| sink gate fall, 90 to 10 % | 28.3 ps | 37.2 ps | 42.0 ps | 21.3 ps | |
| SINK to the sink gate, rise and fall | 67, 63 ps | 106, 99 ps | 102, 97 ps | 43, 42 ps | |

At ss_hot the sink draws 1.59 mA at VOUT 0.925 V, and at ff_cold it is 2.76 times its ss_hot current. The
off sink leaks from VOUT to VSS, on the bleeder's side, so the bleeder row counts it with the bleeder. It
leaks 0.041 uA at ff and 125 C, against a bleeder margin of 12.4 uA there at 1.32 V. The bleeder row reads
6.4 to 12.4 uA at the four corners, within 0.1 uA of the CI run's (`signoff sim signoff/dldo.toml array`,
merged extracted array). The model bench keeps the sink's current against VOUT (0.85 to 1.15 V) in `sink.json`
beside `corner.json`, and the transient-rule search below takes it from there.

### Gate-level controller on transistors

`make gatelevel` runs the whole circuit at ss_hot and 3 mA with the synthesised controller on sg13g2_stdcell
transistors in place of the co-simulation view, from VOUT preset at 0.9 V and n at 0, for 100 periods.
The figures below come from one run of the bench's deck as `signoff sim` wrote it, with KLU and
trapezoidal integration as the bench now sets them (2,143 s of user time), measured by the bench's own
post-processing over its last 50 periods. The code settles about 45 periods after EN.

| Figure at ss_hot, 3 mA | Gate-level controller | Co-simulation view (CI run) |
|---|---|---|
| ripple | 9.6 mV | 9.1 mV |
| main-code span | 1 (n between 6 and 7) | 1 |
| mean VOUT error | 1.76 mV | 1.53 mV |
| pulses under 1 ns across half the supply, 18 unit inputs | 0 | |

Over the last 60 periods, which still hold the end of the start transient, the same trace gives 16.9 mV
and a span of 2. Pulses that stay on one side of half the supply are not counted. KLU with gear
integration stopped on a time step too small at 786 ns (also with a looser vntol) and at 466 ns with a
1 Tohm shunt on every node, and the default solver had not finished after 120 CPU minutes.

### Loop model

The loop model (`suturerail/model.py`) runs the controller of the RTL, with K, the 2K rule, its take-back,
the dither pair, n held at 0 and 16 and the once-per-turn advance at the moving mark, against the plant

    C dV/dt = sum over units on of u_i(V, VIN) - I_load - (I_bleed + G_bleed (V - VREF))
    u_i = s_i u(V) + du/dVIN (VIN - VIN0) - dI_i

on a fixed sub-step of 0.1 ns. The comparator decides DEC = V < VREF + V_trip + v_n at the sampling
instant after each CLK rise. At the dither delay the pair follows the new decision with the old stored
state, and at the main delay the whole new on-set (new n, new tail, turn advance) reaches the unit gates; a
unit's current ramps over its rise time after its gate switches. The controller matches the logic bench's
reference model and the RTL on every period of a shared sequence of 4,000 decisions (pytest, Icarus). The
published controller, a bidirectional shift register with K = 1, no 2K rule and the pair on units 16 and
17, runs on the same plant for comparison.

The run-count rule is a parameter of the model, so the transient rules that the RTL may take next run on
the same plant before the RTL changes. Its default is today's rule, which the shared sequence checks. The
other rules are a take-back of a share of the units that a full-rate run's own steps moved, at once or one
unit an edge while DEC holds; a take-back also where the run's last edge took n to 0 or 16; a soft start
from EN; a full-rate lock-out after each full-rate reversal; and the discharge sink. The sink is a current
against VOUT held in the corner (a square-law estimate until the drawn slice has a block run), turned on at
the main delay of the edge that arms it and off at the main delay of the edge that releases it. Start-ups
take the benches' load, I tanh(max(V, 0)/50 mV), so that VOUT does not go below ground before the units
catch up.

The model bench (`python3 -m suturerail.model_bench`, a command bench with the four analog cells) takes
every parameter from block runs at the corner, through the corner's header and netlist, so each CI corner
has its own model:

| Parameter | Block run |
|---|---|
| u(V) and du/dVIN, one unit | the array on the core's straps (`power_stage`) with VIN through 0.5 ohm, the mean current of the units nearest to carrying 3 mA, DC sweep of VOUT from 0.6 to 1.1 V and of VIN by 20 mV either side |
| s_i, the spread of the 18 units | power array with the kit's mismatch sections, fixed seed, each unit alone at 0.9 V |
| I_bleed, G_bleed | power array with every unit off |
| sink current against VOUT, kept for the model | power array, every unit off, DC sweep of VOUT from 0.85 to 1.15 V with SINK high and low |
| dI/dVth for NBTI | power array, the unit gate raised 20 mV above ground |
| C | the 1 nF cap_cmim at the corner plus the off array, AC at 1 MHz |
| V_trip | comparator, trim array and clock buffer at the loop's trim code, VOUT staircase of 1 mV steps |
| noise v_n | .noise of the comparator's input pair over the integration time of the same run, an estimate, since ngspice has no periodic noise analysis |
| sampling instant | CLK to CKC in the same run |
| dither and main delays, unit rise | the core with the co-simulation view and VOUT held 10 mV either side of VREF, CLK to the unit gates for the pair and a main unit, both ways |

The bench then runs the whole circuit once at 3 mA from VOUT preset at VREF, with the load ramped up over
30 periods so that the loop reaches it without a full-rate climb, for 200 periods, and takes its steady
ripple over the last 150, where the code has settled at every corner (from period 50 on at ss_hot).
model_agreement compares the model's steady ripple over the same window, with the same load and every
parameter from the block runs, with the transistors'. The model's noise is off for this figure, since the
transistor run is noiseless. The model's own figures (ripple, droop, recovery) use the same parameters with
the noise on and a fixed seed.

Steady ripple at K = 3 moves in steps with I/u, so the unit current must be the one that the loop's units
carry. In the loop they draw from VIN through the bench's 0.5 ohm and the core's VIN and VOUT straps,
which also carry the load, and each unit then carries 1.2 to 2.1 % less than at the array's own pins. The
unit-current run therefore puts the array on its straps and takes the mean current of the units that carry
3 mA. For comparison the bench also prints the model's ripple with u and the trip point fitted to the
transistor run (u scaled to its mean units on, the trip point moved until the mean VOUT agrees). That
figure gates nothing.

stress_balance is the largest departure of a unit's on-time fraction from the mean, in percent, over a
2000-cycle profile: 250 periods each at loads that hold n at 3, 5 and 7 and at 2, 4 and 6, then 2 and 4 mA
in turn every 50 periods. The activity factor is measured by `suturerail/activity.py` from the model's
per-period on-sets. nbti_growth_pct is the growth of the largest steady ripple over loads of 2.6 to 3.4 mA
once each unit's threshold has shifted by 30 mV times its activity factor to the power 1/6, the power law
of "Reliability Enhanced On-Chip Digital LDO with Limit Cycle Oscillation Mitigation", Section II.C. The
kit carries no NBTI fit, so the 30 mV end-of-life shift of a unit on all the time is an assumption; the
ballast resistor carries most of the unit's drop, so a unit loses only about 0.13 to 0.15 mA per volt of
shift (array block run).

The model bench's figures in the clean-clone run above (model figures, with the block parameters of the
same run; the transistor run has the comparator, trim array and power array extracted):

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| unit current at 0.9 V: at the array's pins, in the loop (units averaged) | 716.9, 707.0 uA (4) | 430.3, 421.1 uA (7) | 413.7, 405.2 uA (7) | 1156.5, 1142.8 uA (3) |
| CLK to dither-pair gates, to main-code gates, block run | 1.90, 2.33 ns | 2.72, 3.48 ns | 2.85, 3.61 ns | 1.34, 1.64 ns |
| comparator trip point at the loop's code, noise estimate (rms) | +0.5 mV, 0.41 mV | -0.5 mV, 0.30 mV | +0.5 mV, 0.52 mV | -0.5 mV, 0.35 mV |
| transistor ripple and code span at 3 mA over 150 periods | 12.79 mV, 0 | 8.54 mV, 0 | 9.20 mV, 1 | 16.93 mV, 0 |
| model ripple and code span at 3 mA, noise off | 13.52 mV, 0 | 9.06 mV, 0 | 10.09 mV, 1 | 18.17 mV, 0 |
| model_agreement | 5.7 % | 6.1 % | 9.6 % | 7.4 % |
| model fitted to the transistor run, against the transistors (gates nothing) | 4.4 % | 3.7 % | 8.6 % | 7.4 % |
| model ripple and code span at 3 mA, noise on | 14.23 mV, 0 | 9.28 mV, 0 | 10.79 mV, 1 | 18.17 mV, 0 |
| model droop and recovery, 2 to 4 mA, one phase | 36.3 mV, 213 ns | 41.4 mV, 176 ns | 54.4 mV, 220 ns | 35.1 mV, 43 ns |
| published controller: ripple and code span at 3 mA | 36.2 mV, 3 | 13.9 mV, 2 | 16.8 mV, 3 | 64.9 mV, 3 |
| stress_balance, ring | 3.1 % | 4.3 % | 7.5 % | 2.9 % |
| stress balance, published controller | 244 % | 204 % | 200 % | 258 % |
| nbti_stretch, ring (largest threshold shift) | -0.16 % (24.5 mV) | -1.79 % (25.0 mV) | -1.42 % (25.3 mV) | +0.96 % (24.2 mV) |
| NBTI ripple growth, published controller | -1.21 % | -0.44 % | -1.82 % | -0.27 % |

The model meets the agreement row at every corner with the block parameters alone, within 10 %. Its margin
lies in u more than in the row. Scaling u in steps of 0.4 % moves the ripple onto the next step 0.4 % away
at ff_cold and 0.8 to 1.6 % away at the other corners, because the ripple against I/u has steps
(`doc/ripple_load.png`, the model's ripple over 0.25 to 6 mA at the four corners with the transistor runs'
3 mA points). The model's droop after the step at the droop bench's instant is within about 15 mV of the
droop bench's, and its recovery misses the 200 ns at tt and ss_hot, where the droop bench gives 66.4 and
220.8 ns at the same instant. The published controller, on the same plant, has a code span of 2 to 3 units
and 1.5 to 3.6 times the ripple, and its units' on-time departs from the mean by 200 to 260 %. The ballast
resistor makes a unit lose only about 0.13 to 0.15 mA per volt of threshold shift, so NBTI moves the ring's
ripple by under 2 % at every corner.

The clock-buffer fault (two more starved stages in the CKD line) lengthens the block-run loop delay at
ss_hot from 2.84 to 3.25 ns for the dither pair and from 3.72 to 4.12 ns for the main code, and at ff_cold
from 1.34 to 1.49 ns and from 1.73 to 1.89 ns (model bench on a copy with the fault's patch, one run at each
of the two corners). With those delays in the model, the mean steady ripple over loads of 0.25 to 6 mA rises
from 8.02 to 8.57 mV at ss_hot (largest 12.40 to 12.90 mV) and from 26.31 to 26.59 mV at ff_cold (largest
37.40 to 37.55 mV), noise off, with the block parameters of the clean-clone run at commit 24430af, whose
blocks and controller are those of this design.
ckd_late catches the fault at ss_hot (2.13 ns against 1.9 ns).

### Transient rules

`make rules` runs every candidate rule on the loop model, with and without the sink, at the four corners'
block parameters and at the far end of the VIN range, and writes `doc/transient_rules.md` (generated; the
definitions and targets are at its head). Each candidate sees steady loads of 0 to 6 mA, load steps of 2 to
4, 4 to 2 and 6 to 0 mA at ten phases of the step against the clock, start-ups from EN at 0, 3 and 6 mA,
the VIN step from 1.10 to 1.32 V and back at 3 mA, and a grid of 48 disturbed starts (codes 2 to 14, VOUT
30 to 100 mV off VREF, 1 to 5 mA) at each of the nine corner and supply points and at the VIN-step
condition of each corner.

The committed table was run on the block parameters of the clean-clone CI run at 1b6984c (tt at 1.20 V,
ss_cold and ss_hot at 1.10 V, ff_cold at 1.32 V) and on model-bench runs of the same design at the other
end of the VIN range (tt at 1.10 and 1.32 V, ss_cold and ss_hot at 1.32 V, ff_cold at 1.10 V). Those runs
predate `sink.json`, so the sink at the CI points is the drawn slice's current at VOUT 0.9 and 1.0 V from
the array table above, held flat outside, and at the other supply it is moved by the square law. The run
took 20.6 CPU minutes on two processes. Those block runs also predate the unit current taken on the core's
straps, so their u is that of the array's own pins, 1.2 to 2.1 % above the loop's (loop model, above). The
table has not been rerun with the new u.

We recommend the half take-back at once, also where the run's last edge took n to 0, with the soft start
(10, 10 and 5 high decisions before the first three units, then K, no full rate before the first
reversal, which takes back all of n), and the discharge sink, after whose release the first step of n
needs 2K equal decisions instead of K. It is the only candidate that meets every target:

| Figure, worst over the nine points | Recommended rule | Today's rule | Target |
|---|---|---|---|
| recovery after 2 to 4 mA | 194 ns (tt, 1.10 V) | 252 ns | under 200 ns |
| recovery at the CI points (tt, ss_cold, ss_hot, ff_cold) | 120, 127, 174, 53 ns | 170, 188, 212, 53 ns | |
| recovery after 4 to 2 mA, recorded | 227 ns | 468 ns | |
| droop, 2 to 4 mA | 63.4 mV | 63.4 mV | 110 mV |
| start-up overshoot at 3 mA | 41.0 mV (ff_cold, 1.32 V) | 221.3 mV | 50 mV |
| no-load start at ff_cold: overshoot, mean error over the last 100 periods | 34.3 mV, 19.4 mV | 325.6 mV, 273.9 mV | 50 mV, 25 mV |
| start-up settle at 3 mA | 661 ns | 429 ns | 1000 ns |
| release from 6 mA to 0, back within 25 mV | 352 ns (ss_hot, 1.10 V) | not back in 3000 ns | 1000 ns |
| steady ripple, code span, 0 to 6 mA | 37.4 mV, 1 | 37.4 mV, 1 | 45 mV at 3 mA, 1 |
| code span after the VIN step up and back | 1 | 5 at ss_hot | 1 |
| starts that miss mode one | 0 of 651 | 9 of 651 | 0 |

The margins are thin in three places. Recovery after the 2 to 4 mA step is 194 ns at tt and 1.10 V, where
the take-back lands one unit short and the K step that follows leaves the narrow band of a small ripple,
and 174 ns at ss_hot. The no-load start at ss_cold and 1.32 V keeps a mean error of 24.7 mV. At ff_cold
the no-load start's 100 ns running mean is back within 25 mV only after 1006 ns, because only the bleeder
brings the 34 mV overshoot down.

What the other candidates miss:

- Today's rule keeps B11. After the VIN step at ss_hot n swings from 0 to 5, and 9 of the 48 grid starts
  on the 1.32 V unit with the 1.10 V delays end in that cycle.
- Half without the end take-back recovers from 4 to 2 mA in 331 ns, because a descent that reaches 0
  takes nothing back and the climb from 0 overshoots again.
- Three quarters overcorrects (395 ns after 2 to 4 mA), and a half taken back one unit an edge is slower
  (231 ns), since the loop keeps deciding during the take-back.
- The lock-out ends the second cycle too, but the K cadence after each full-rate reversal recovers in 232
  ns, and it overshoots 298 mV at 3 mA from EN.
- A soft start whose first reversal takes back half of n overshoots 61.7 mV at no load at ff_cold, and
  every rule without the soft start overshoots 93 mV or more at 3 mA.
- Without the sink a 6 to 0 mA release stays high for the whole 3 us after the step.
- With the sink but without the wait, the release misses at tt (1450 ns at 1.20 V, 2814 ns at 1.32 V)
  and at ss_cold and 1.32 V (2996 ns). There the sink pulls VOUT about 20 mV under VREF in the period
  before its release, three high decisions add a unit, and VOUT then sits about 36 mV high on the bleeder.
  The wait costs 21 ns of recovery after 4 to 2 mA at tt, where that descent also arms the sink.

Cost in the RTL. Today the arc moves by at most one unit at the head or the tail on each edge, besides the
dither pair, so each arc flip-flop's next state depends on its neighbours alone.

- A take-back at once moves the tail (or the head) by up to eight units plus the pair on one edge. Each arc
  bit then needs a comparison with the take-back count over about ten positions, a wider shift-and-join
  than today's, in the state path whose select slack is already negative (-0.108 ns at the slow Liberty
  corner). It also needs a counter of the run's own steps (four bits) and a halving, which is wiring.
- A take-back one unit an edge keeps today's datapath and adds a three-bit count of units still owed, but
  it misses the recovery target (231 ns).
- The end take-back is one flag, set when the last edge moved n.
- The soft start needs a count to 10 (the run counter widened to four bits), a two-bit index and a flag.
  Its first take-back of all of n clears the arc and n on one edge, which is a synchronous clear and not a
  shift. Half of n would need the wider shift.
- The lock-out is a flag and a two-bit count of short runs, with no datapath change.
- The sink is an armed flag and a landed flag, with a gate pulse that each CKD edge renews and that EN
  clears. The wait after its release is a restart of the run count one K lower, which needs the run
  counter's fourth bit.

What was not run: no rule has been tried in the RTL or on transistors, and the sink's curve below VOUT 0.85
V and at the far supplies is not a block run. The model does not reproduce B1: with today's rule its worst
recovery at ss_cold after the 2 to 4 mA step is 188 ns (n climbs from 4 to 11 where 8 are needed, and the
descent leaves it at 7), against 240.8 ns on transistors, so the transistor runs must confirm the
recommended rule's recovery. The model reproduces B11 only with the loop delays of 1.10 V at the 1.32 V
unit, as the VIN-step bench runs, since its co-simulation view keeps the Liberty delays of the supply it
starts from; with the block runs' own delays at 1.32 V no grid start leaves mode one under any rule. The
load steps run with the comparator noise off, as the transistors do, because with it on a single
noise-driven excursion of the steady cycle outside the band of the last periods reads as a recovery of up
to 980 ns. The recovery band is taken over the last 200 periods instead of 100, for the same reason at
ss_cold, where the mode-one cycle moves n by one unit every 40 to 80 periods. At ss_hot and 1.32 V the
model bench's unit rise reads 2.8 ns, because its 10 to 90 % window reaches the next CLK edge while the
trace rises in under 0.1 ns, so the search takes the unit rise of the CI corner at the other supply.

### CPU time

The clean-clone run of `.ci/run` at commit 47e555c passed and took 416.2 CPU minutes (24,820 s user and
154 s system, `/usr/bin/time` of the whole script) and 56.5 minutes on 8 cores, with nothing else on the
machine. That is more than twice the 180 CPU minutes that CI may take, and a two-core machine would need
about 208 minutes, past CI's 120. The run stands on the pending list. Apart from the flow, which grew with
the faster select tree, and the model's short unit-current run added since, the benches do the same work as
in the run at 1b6984c, which took 159.4 CPU minutes and 22.6 minutes on 8 cores on the machine of that day.
This machine is slower. Alone on it, the nominal trim search at tt (`signoff sim signoff/dldo.toml offset
--corner tt --samples 0`, 9 simulations) took 37.4 s of CPU time against the 20.4 s recorded at a1cf85b,
and with eight runs at once every simulation's run folder took 2.0 to 3.0 times as long as at 1b6984c. Each
ngspice run is one thread, so the time each run folder took, from its first file to its last, is its CPU
time to within the load of the machine; the command benches print their own CPU time.

| Bench, all its runs | Runs | CPU at 47e555c | Longest run | CPU at 1b6984c |
|---|---|---|---|---|
| startup (282 periods) | 4 corners | 62.0 min | 1019 s, tt | 21.8 min |
| vin_noise (210 periods) | 4 corners | 46.5 min | 821 s, ff_cold | 15.9 min |
| droop (215 periods) | 4 corners | 62.4 min | 983 s, tt | 21.7 min |
| model (block runs and 200 periods of the whole circuit) | 4 corners | 55.5 min | 892 s, ff_cold | 23.1 min |
| load (165 periods) | 4 corners | 36.1 min | 595 s, ff_cold | 11.9 min |
| offset (trim search, 20 samples, one ngspice process a sample) | 80 | 83.4 min | 107 s | 32.9 min |
| comparator | 4 corners | 25.2 min | 420 s, ss_cold | 11.9 min |
| iq (gate-level controller, 15 periods) | 1 | 16.4 min | 984 s | 8.2 min |
| flow (stock OpenROAD flow and its timing) | 1 | 12.5 min | 749 s | 4.0 min |
| enable, clock_buffer, array, logic | 22 | 4.6 min | 130 s, enable | 1.5 min |
| sum of the run folders | | 404.5 min | | 152.9 min |
| the rest (build, tests, the drawn blocks' own configurations, the faults) | | about 11.7 min | | about 6.5 min |

The run before it, at commit 38f4970, took 186.0 CPU minutes and 26.0 minutes on 8 cores. The startup,
load and supply-noise decks now keep the co-simulation's time-step tolerance at 3 (`.option xtrtol=3`)
instead of the 1 that d_cosim sets. Run at each corner against the 38f4970 run, every figure of those
three benches held to 0.05 mV and settle_ns to 0.1 ns, and the three benches took 15 to 28 % less CPU time
at the corners. At 7 the load deck stopped on a time step at ss_hot, and in the model bench's whole-circuit
run a tolerance of 3 moved the transistor ripple at ss_hot from 9.18 to 9.05 mV for 7 % less time, so the model
and droop benches keep the default (design failures, load bench stopped with the co-simulation tolerance
at 7). The trim search runs every simulation of a sample in one ngspice process, which loads the kit's
models and the cells once; ending a staircase early did not keep the figures (design failures, staircases
ended early).

## Controller

The on-set is one contiguous arc of the ring. Units are added at the head and removed at the tail only,
so the arc walks one way. The arc length is n + 2p, where p is the latest decision and n the main-array
code (0 to 16). n steps toward the decision after K = 3 equal decisions, and on every edge once a run
reaches 2K. A reversal after a run of 2K that moved n restarts the run count at K, so n steps back on that
same edge instead of overshooting. Once a ring turn, where a marked unit leaves the arc, head and tail
advance by one extra unit on the same edge, so that a steady odd n does not leave the tail on positions of
one parity. The mark then moves on by one unit, so the units that lose that step of dwell change from turn
to turn (design failures, stress balance with a fixed turn mark).

DEC reaches one flip-flop, p, on the rising edge of CKD, so a decision that resolves late cannot split the
ring state. Its Q drives the dither gates, and its Q_N drives seven buf_4 select buffers, each on at most
eight multiplexers. The rest of the state runs on a copy of CKD delayed by a kit delay cell and two buf_1,
through seven clock-gate cells of at most eight flip-flops each, and samples p in the same period through
one kit multiplexer a bit. The two arc bits that reset high pass their multiplexer inverted, so synthesis
puts no inverter between the select and their flip-flops. Each unit's kept term is a flip-flop of its own,
loaded from the next state, so it changes once at the state clock. Each ON is a kit nand2_2 of the kept
flip-flop and the dither term (o21ai_1).

| Path, synthesised netlist (`make controller`), OpenSTA with the 5% derate and 32 fF on each ON | slow_1p08V_125C | fast_1p32V_m40C | Budget |
|---|---|---|---|
| CKD to ON through p (dither pair) | 0.930 ns | 0.413 ns | 0.8 ns at slow |
| CKD to ON through the kept registers | 1.855 ns | | |
| CKD to ON, worst main-code path (full flag into the dither gates) | 2.214 ns | 0.978 ns | 2.0 ns at slow |
| state clock lag at the clock-gate outputs | 1.111 ns | 0.497 ns | |
| select path into the state registers and gate enables, slack | 0.094 ns | 0.056 ns | not negative |
| hold slack | 0.299 ns | 0.132 ns | not negative |

The synthesised controller holds 55 flip-flops and 776 cells (about 9,950 um2 of cell area, Yosys on the
typical Liberty view).

The select path is met. The single select buffer left it at -0.108 ns, and the second buf_1 in the state
clock adds 0.081 ns of lag at slow for the flow's wires (design failures, controller paths with the 5%
derate). The dither pair and the full flag's path stay over their budgets and on the pending list. The
full flag only holds the clear pair on when n reaches 16, so the units that turn on as n steps come through
the kept registers.

The binding figure is the CLK rise to the main code's unit gates on transistors, at most 4 ns. The startup
bench prints it as clk_to_main_ns, the latest CLK rise to unit gate time over the steps of the first climb
after EN, leaving out the dither pair (row main_code_gate). `signoff sim signoff/dldo.toml startup` with
this netlist gave:

| Corner | clk_to_main_ns | clk_to_gate_ns (dither pair) |
|---|---|---|
| ss_hot | 3.709 | 2.907 |
| ss_cold | 3.601 | 2.779 |
| ff_cold | 1.697 | 1.396 |

At ss_hot with 6 mA, where the climb reaches n = 16, the same bench gave 3.633 ns before the second buf_1
was added. The loop benches run this netlist in Icarus through d_cosim with the SDF delays of the Liberty
corner nearest the supply (slow at 1.10 V, fast at 1.32 V, typical at 1.20 V). The view gives the inputs of
every unit's last gate, and that gate is on transistors into the real ON wire and driver. d_cosim adds 200
ps to every output, because shorter delays lost output edges at the benches' 100 ps maximum step (design
failures, lost edges in the co-simulation view). The view's SDF therefore takes up to 200 ps off the last
stage into its outputs (flow/cosim_sdf.py). Each last-stage cell loses one amount on all its arcs, at most
its fastest arc, so it keeps the order and the filtering of its inputs:

| View SDF | kept path | dither gate |
|---|---|---|
| slow | 200.0 ps | 69.8 ps |
| typical | 183.8 ps | 46.4 ps |
| fast | 120.3 ps | 32.0 ps |

Note that Icarus drops the ifnone branches of the kit's Verilog models, so the o21ai_1 has no B1 delay
for the dither pair in either SDF. Shortening that arc changes nothing there, and the view's dither pair
stays 200 ps behind the same netlist in Icarus without d_cosim.

EN low clears the ring asynchronously, and its release is synchronised by two flip-flops; TEST keeps
sampling DEC with EN low.

| Port | Direction | Function |
|---|---|---|
| VIN, VSS | supply | 1.10 to 1.32 V |
| VREF | input | 0.9 V reference, held by 15 pF of cap_cmim inside the comparator |
| VOUT | output | regulated output, 0 to 6 mA on 1 nF |
| CLK | input | 100 MHz sampling clock |
| EN | input | high regulates; low turns every unit off at once, with or without a clock. EN is the controller's only reset and must be held low until VIN is inside its range. With EN high from power-up the ring can start in a state that it never leaves, and VOUT is then not regulated (for example every unit on) |
| TRIM[4:0] | input | signed trim code s = +TRIM[3:0] with TRIM[4] high, -TRIM[3:0] with TRIM[4] low; the trip point rises with s |
| TEST | output | comparator decision registered at CKD |

### Stock flow

`make flow` runs the controller through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform
ihp-sg13g2, under `$FLOW_HOME`) from the RTL to the routed and filled layout, with all its files in
build/flow. Synthesis is the flow's own Yosys run on rtl/ring_controller.sv through its slang frontend, not
the project's netlist. The flow reads flow/ctrl.sdc unchanged and repairs against the kit's slow and fast
Liberty views at once. The script then reads the routed database with the flow's extracted parasitics in
OpenSTA, once with slow_1p08V_125C and once with fast_1p32V_m40C, each time with the same SDC, and runs the
detailed router's DRC check on the final layout. A second corner in the same session timed the cells with
the first corner's pin capacitances, which is why each corner has a session of its own. The script exits
non-zero when a step fails, a figure is missing, the delay cell is not between CKD and every gate cell in
the routed netlist, a cell has an open supply pin or input, or a loaded net has no routed parasitics.

The flow's own levers are set as follows:

- The delay cell (state_delay), the two state clock buffers, the arc buffers, the state select buffers
  and the last gates are dont_touch from the floorplan on, so that remove_buffers and the repair keep them.
  Their supply pins are joined first, because global_connect skips a dont_touch instance.
- At the floorplan the RTL's dither buffer is replaced by one level of buf_8 leaves driven by the decision
  register, and the gate enables come from Q_N through one inv_2. The repair alone chained two or three
  buffers on the dither net to meet the kit's fanout limit of 8. The loop benches and the gate-level runs
  keep the project's own netlist, which has none of these changes.
- The clock tree builder skips CKD, so that the dither pair's budget still counts from the port. It then
  finds no other clock net, and the clock network stays as the RTL builds it: the delay cell, two buf_1 and
  seven gate cells of at most eight flip-flops each.
- The ports are not buffered. The routing tracks follow the cell grid (0.48 um by 0.42 um on Metal1 to
  Metal5) with a global-route layer adjustment of 0.3, and the fill has no decap cells. Timing is repaired
  again after the tree stage with the SDC read anew, and hold to a 0.05 ns margin.

| Routed controller, `make flow` | slow_1p08V_125C | fast_1p32V_m40C | Limit |
|---|---|---|---|
| setup slack, worst path | -0.571 ns | 0.030 ns | not negative |
| hold slack | 0.288 ns | 0.104 ns | not negative |
| select path into the state registers and gate enables, slack | 0.055 ns | 0.030 ns | not negative |
| CKD to ON, dither pair | 0.937 ns | | 0.8 ns at slow |
| CKD to ON, kept registers | 2.112 ns | | |
| CKD to ON, worst main-code path (full flag into the dither gates) | 2.571 ns | | 2.0 ns at slow |
| detailed-route DRC violations | 0 | | 0 |

These figures come from `make flow` on this RTL (329.7 s user and 13.4 s system), and the worst setup
slack at fast is the select path. The routed controller has 1,046 cells and 12,655 um2 of them without the
fill, and no slew or capacitance violation at either corner; one net has 9 loads. Hold and routing meet
their rows. Setup does not, and the row stands on the pending list. The select path is met at both
corners. The two paths that miss are the dither pair, which is limited by the RTL's own stages (the
decision register, one leaf buffer, the o21ai_1 and the nand2_2 into 32 fF), and the full flag into the
dither gates, which follows the state clock that the select path needs. The flow's figures before these
changes (-0.185 ns of setup slack) timed the leaf nets without their wires, because each shared its name
with its buffer and the SPEF reader dropped it. The seventeen attempts are recorded with the design
failures (setup slack of the controller after the stock flow).

## Use

The project needs `signoff`, the project's sign-off command, on the PATH, with ngspice, xschem, Icarus
Verilog, Yosys and OpenROAD and the IHP SG13G2 kit under `$PDK_ROOT`. Only a `signoff run` whose last line
is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands on the pending list
in `signoff/pending`.

The main job builds everything and runs the startup bench at the typical corner, prints its figures and
writes `doc/startup_tt.png` (VOUT and the number of units on):

    make startup

The tests (pytest of the measurements, the trim procedure, the controller netlist converter, the finger
merge and the flow's figures, and the controller's self-checking Icarus bench):

    make test

The controller through the stock OpenROAD flow, with its figures (about 6 CPU minutes):

    make flow

CI (`.ci/run`) installs what it uses, builds from source, runs `make test`, runs `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`.

Longer runs stay outside CI, with their figures under Results or in the datasheet (`doc/datasheet.md`):

| Target | What it runs | CPU |
|---|---|---|
| `make crossings` | each block's shortest bench, the no-load case and the start-up outside the CI corners | about 60 min |
| `make gatelevel` | the whole circuit with the synthesised controller on transistors at ss_hot | about 36 min |
| `make trim-temperature` | the trim search at 25 C on 20 samples at tt, then each sample at its kept code at -40, 25 and 125 C | about 28 min |
| `make droop` | the droop bench at tt and its plot, `doc/droop_tt.png` | about 6 min |
| `make rules-blocks` | the model bench at the far end of the VIN range (tt at 1.10 and 1.32 V, ss_cold and ss_hot at 1.32 V, ff_cold at 1.10 V), into build/rules | about 25 min |
| `make rules` | the transient-rule search on the loop model, `doc/transient_rules.md`, from the model bench's folders of a whole `signoff run` and build/rules | about 21 min on two processes |

`make plots` redraws `doc/startup_tt.png` and `doc/droop_tt.png` from the run folders that `make startup`
and `make droop` leave, and `doc/ripple_load.png` from the model bench's folders of a whole `signoff run`
(the loop model over 0.25 to 6 mA with each corner's block parameters), and fails where a folder is
missing. The committed `doc/ripple_load.png` was drawn from the clean-clone CI run at 38f4970.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: comparator, offset_trim, power_array, clock_buffer |
| layout/ | Magic Tcl scripts of the drawn blocks (comparator, offset_trim, power_array) |
| spice/ | dldo_core above the leaves with the power array on its straps (power_stage), the d_cosim view of the controller |
| rtl/ | ring controller SystemVerilog |
| tb/ | controller benches and reference model for Icarus |
| benches/ | ngspice decks, one a bench, and the shared loop fixture |
| flow/ | controller synthesis, timing repair, STA, the stock OpenROAD flow's configuration, hooks and script, the netlist converter and the finger merge of the drawn blocks |
| suturerail/ | the loop model, its block runs and bench, the transient-rule search, activity factor and NBTI, measurements of the loop benches, the production trim procedure and its record over temperature, plots |
| signoff/ | configuration, the locked limits copy, pending list; crossings/ holds the configurations of the runs outside CI |
| tests/ | pytest, with tests/cases, tests/fixtures and tests/faults |
| doc/ | datasheet, design review table, design failures, plots |
