# SutureRail datasheet

SutureRail is a clocked digital LDO hard macro in IHP SG13G2. It regulates VOUT to the reference VREF (0.9
V) from a VIN of 1.10 to 1.32 V, for loads of 0 to 6 mA on 1 nF of cap_cmim placed outside the core. A
StrongARM comparator compares VOUT with VREF at every rising edge of the 100 MHz clock. An N+2
unidirectional ring controller turns 18 identical power units on and off. Each unit is a PMOS switch in
series with an rppd ballast resistor. Sixteen units carry the load and two more form the dither pair,
which holds the limit cycle at mode one. The on-set walks one way round the ring, so every unit carries
the same stress. The comparator offset is trimmed through a 5-bit capacitive array on its latch nodes,
searched in production through the TEST pin at 25 C.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.10 to 1.32 V | power units, gate drivers, comparator, clock buffer and controller |
| VSS | ground | 0 V | |
| VREF | input | 0.9 V | comparator reference, held inside by 15 pF of cap_cmim |
| VOUT | output | 0.9 V | regulated output, 0 to 6 mA |
| CLK | input | 0 to VIN, 100 MHz | sampling clock |
| EN | input | 0 to VIN, asynchronous | high regulates, low turns every unit off at once with or without a clock. EN is the controller's only reset and must be held low until VIN is inside its range. With EN high from power-up the controller can start in a state that it never leaves, and VOUT is then not regulated (for example every unit on) |
| TRIM[4:0] | input | 0 to VIN, static | signed trim code, +TRIM[3:0] with TRIM[4] high and -TRIM[3:0] with TRIM[4] low (the trip point rises with the code) |
| TEST | output | 0 to VIN | comparator decision registered at every CKD edge, also while EN is low |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VIN | 1.10 | 1.20 | 1.32 | V |
| VREF | | 0.90 | | V |
| Temperature | -40 | 25 | 125 | C |
| CLK frequency | | 100 | | MHz |
| Load current | 0 | | 6 | mA |
| Output capacitor, cap_cmim outside the core | | 1 | | nF |

Every figure below was taken with the sources of the testbenches. VIN comes through 0.5 ohm, CLK and the
logic pins through kit cells or 1 kohm with 100 ps edges, VREF through 10 kohm, and the load is a current
sink with 1 ns edges. Minimum, typical and maximum are taken over the four CI corners, and the typical
value is the tt corner.

| Corner | Process | VIN | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.20 V | 25 C | typical |
| ss_cold | ss | 1.10 V | -40 C | wcs |
| ss_hot | ss | 1.10 V | 125 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |

## Sources of the figures

In every run below the comparator, the trim array and the power array are simulated from their extracted
layouts (capacitance only, parallel fingers merged, strap resistances estimated in the core netlist). The
clock buffer and the kit cells stay schematic. The kit cells are the controller's last gates in the loop
benches, the whole synthesised controller in the quiescent and gate-level runs, and the TEST flip-flop of
the offset bench. In the loop benches the rest of the controller runs in Icarus through d_cosim with the
SDF delays of the Liberty corner nearest the supply. signoff labels every row of this configuration "on
the schematic" because of the blocks that stay schematic. "Extracted" in the tables below means this mix.
Only the loop model section below comes from the loop model.

| Run | Contents | Commit |
|---|---|---|
| CI | clean-clone run of `.ci/run`, `signoff run` whole on each configuration | 47e555c |
| crossings | `make crossings`, each block's shortest bench, the no-load case and the start-up outside the CI corners | |
| gatelevel | `make gatelevel`, the whole circuit with the synthesised controller on transistors at ss_hot | |
| trim-temperature | `make trim-temperature`, the trim search at 25 C and the trip point at the kept code from -40 C to 125 C | e15c5d5 |
| startup, droop | `make startup` and `make droop` at tt, the traces of the plots below | 1ecbd2f |
| flow | `make flow`, the controller through the stock OpenROAD flow, timed in OpenSTA at both Liberty corners | |
| power array | `signoff run signoff/power_array.toml`, the extracted array with the sink slice, DRC and LVS | |

A missed row is printed in bold with its figure and stands on the pending list. The startup and droop runs
at tt, made before the moving turn mark went into the controller, gave 0.16 mV of mean error, 12.7 mV of
ripple, 445 ns of settling, 121 mV of start-up overshoot, 25.5 mV of droop and 66.5 ns of recovery, within
0.1 mV, 1 mV and 0.1 ns of the CI run's figures below.

## Regulation

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Mean VOUT error | 1 mA | 0.03 | 1.69 | 1.78 | mV | at most 25 | extracted | CI |
| Mean VOUT error | 3 mA | 0.16 | 0.16 | 4.52 | mV | at most 25 | extracted | CI |
| Mean VOUT error | 6 mA | 0.71 | 2.03 | 2.03 | mV | at most 25 | extracted | CI |
| Steady ripple, peak to peak | 3 mA, 200 periods; at ff_cold one of two steps, up to about 35 mV (below) | 8.5 | 12.7 | 16.6 | mV | at most 45 (stretch 20) | extracted | CI |
| Main-code span | 3 mA, 200 periods | 0 | 0 | 1 | units | at most 1 | extracted | CI |
| Supply-noise ripple rise | 3 mA, 30 mV at 5 MHz on VIN | 4.5 | 6.1 | 6.1 | mV | at most 30 | extracted | CI |

The mean error is the magnitude of the mean of VOUT less VREF. With the synthesised controller on
transistors in place of the co-simulation view, ss_hot at 3 mA gives 9.6 mV of ripple, a span of one unit
and a mean error of 1.76 mV over the last 50 of 100 periods (gatelevel run).

At ff_cold the ripple near 3 mA sits on either of two steps, depending on the trim code and the load. At
the loop benches' trim code -2 the whole circuit gives 16.6 mV with a span of 0, and at code -5, the code
that a trim search with a finer time step keeps on the nominal blocks, 36.1 mV with a span of 1 (extracted
blocks, controller in co-simulation, run once outside CI). A part's own code follows its mismatch, so the
ripple can reach the higher step of about 35 mV that the load sweep (34.3 mV at 2.75 mA, crossings run) and
the loop model (36.6 mV at 2.75 mA, CI run, `ripple_load.png` below) show. The 45 mV row and the span row
hold on either step.

Outside the CI corners the ripple stays inside its 45 mV and the span inside one unit, but the 20 mV
stretch row is missed in places (crossings run):

- ff, 125 C, 1.32 V gives 21.0 mV, and 1.10 V gives 5.5 mV.
- At ff_cold the load sweep gives 20.3, 34.3, 23.2 and 22.7 mV at 2.5, 2.75, 3.25 and 3.5 mA, against
  16.6 mV at 3 mA in CI. At 2.75 mA the code moves by one unit.
- The VIN sine at ff_cold started at three other clock phases gives a ripple rise of 5.3, 1.8 and 2.8 mV.

## Transient response

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Droop | 2 to 4 mA in 1 ns, the droop bench's one phase of the step | 20.3 | 25.4 | 43.8 | mV | at most 110 | extracted | CI |
| Recovery into the ripple band | 2 to 4 mA in 1 ns, the droop bench's one phase of the step | 0 | 66.4 | **220.8 (ss_hot)** | ns | at most 200, **missed at tt, ss_cold and ss_hot, depending on the step's phase** | extracted | CI |
| Overshoot after the load step | 2 to 4 mA in 1 ns, the droop bench's one phase of the step | 6.3 | 7.0 | 14.4 | mV | | extracted | CI |
| Start-up settling, within 25 mV | EN rise, 3 mA, VOUT from 0 V | 326 | 445 | 445 | ns | at most 1000 | extracted | CI |
| Start-up overshoot above VREF | EN rise, 3 mA, VOUT from 0 V | 67 | 120 | 174 | mV | | extracted | CI |

The droop bench steps the load at one instant of the limit cycle, so the droop, recovery and overshoot
above are for that phase of the step alone. Recovery misses the 200 ns at tt, ss_cold and ss_hot depending
on the phase. At tt the step placed at six successive periods of the 2 mA limit cycle, 3 ns after a CLK
rise, recovered in 213 to 240 ns at four phases and 72 to 73 ns at two, and a step 7 ns after the CLK rise
took 237 ns. At ss_cold the same step took 254 ns (extracted blocks, controller in co-simulation, VREF
through 10 kohm, run once outside CI). The droop at tt ranged from 28 to 42 mV over those phases, and the
loop model's worst droop over ten phases with this controller's rule is 63.4 mV (README, transient rules,
on the earlier block parameters). The full-rate climb after the step carries the code past the load, and
the correction leaves a last dip outside the band.

Overshoot has no row of its own yet. The start-up overshoot is largest at ff_cold (174 mV) and reaches
163 mV at ff, 125 C and 1.32 V and 182 mV with ff transistors and wcs passives at 1.32 V (crossings run).

![VOUT and the number of units on after EN rises at 3 mA, tt](startup_tt.png)

*Start-up at 3 mA and tt, from the startup run (`make startup`), with the comparator, trim array and
power array extracted and the clock buffer schematic.*

![VOUT about the 2 to 4 mA load step at tt](droop_tt.png)

*The 2 to 4 mA load step at tt, from the droop run (`make droop`), with the comparator, trim array and
power array extracted and the clock buffer schematic. The dashed line is the mean of VOUT over the 50
periods before the step.*

## Supply current and no load

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Quiescent current, parked | tt, no load, clock running, settled state, without the 9.2 uA of bleeder current that the loop resupplies | | 70.4 | | uA | at most 200 at tt | extracted, controller as kit cells | CI |
| No-load supply current | ff, 125 C, 1.32 V | | 390 | | uA | none outside tt | extracted, controller as kit cells | crossings |
| No-load supply current | ff, 125 C, 1.10 V | | 239 | | uA | none outside tt | extracted, controller as kit cells | crossings |

At tt the quiescent bench starts from the settled no-load state with every unit off and averages the
supply current over the last 10 of its 15 periods. In that window the bleeder's current comes from the
output capacitor. On average the loop resupplies it from VIN through the units, 9.2 uA at tt (the bleeder
less the off array's leakage at VOUT 0.9 V, model bench's array block run in the CI run), so the no-load VIN
current is about 79.6 uA, 13 % above the parked figure. At ff and 125 C the no-load case does not park. The
bleeder draws VOUT under VREF within the bench's window, the loop then dithers with up to two units on,
and the drivers and the controller at 125 C draw the currents above. The quiescent row is set at tt only
and gates nothing here, but the case is on the pending list. VOUT does not drift up at no load because the
bleeder sinks more than the off array leaks, as the power array table shows.

## Power array

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Array current, 16 units on | VIN 1.1 V, VOUT 0.9 V, -40 C | 6.76 | 7.45 | 8.33 | mA | at least 6.0 | extracted | CI |
| Array current, 16 units on | VIN 1.1 V, VOUT 0.9 V, 125 C | 6.50 | 7.20 | 8.11 | mA | at least 6.0 | extracted | CI |
| Bleeder current less off-array leakage | VOUT 0.9 V, -40 C | 6.4 | 7.9 | 10.6 | uA | at least 0 | extracted | CI |
| Bleeder current less off-array leakage | VOUT 0.9 V, 125 C | 9.2 | 11.1 | 12.3 | uA | at least 0 | extracted | CI |
| Sink current, SINK high | VOUT 0.9 V, every unit off | 1.58 | 2.72 | 4.36 | mA | 1.5 to 4.5 | extracted | power array |
| Sink current, SINK high | VOUT 1.0 V, every unit off | 1.61 | 2.77 | 4.46 | mA | | extracted | power array |
| Sink gate edge, 10 to 90 % | | 21.3 | | 48.1 | ps | | extracted | power array |
| Off sink leakage | VOUT 0.9 V, 125 C | 0.0013 | 0.010 | 0.041 | uA | | extracted | power array |

The array rows run at 1.1 V and at both temperatures at every corner, so ss_cold and ss_hot give the same
figures. At ff_cold and its own 1.32 V one unit carries 1.144 mA at -40 C and 1.110 mA at 125 C (CI run).
At ff, 125 C the 16 units give 17.57 mA at 1.32 V and 8.11 mA at 1.10 V, with a bleeder margin of 12.3 and
12.9 uA (crossings run).

The sink is an NMOS from VOUT to VSS behind two inverters of the unit driver's size, switched by the
array's SINK input, which the core holds low until the controller drives it. The sink rows run at the
corner's own supply and temperature, so the minimum is at ss_hot and the maximum at ff_cold, 2.76 times the
minimum. The off sink leaks on the bleeder's side and is counted with it in the bleeder rows.

## Comparator and trim

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Offset before trim, sigma | 20 samples | 3.22 | 3.61 | 4.36 | mV | reported | extracted | CI |
| Offset after trim, worst sample | 20 samples, trim searched at the corner | 0.38 | 0.63 | 0.63 | mV | at most 2 | extracted | CI |
| Trim range beyond the offset, least margin | 20 samples | 2.5 | 7.5 | 10.5 | mV | at least 0 | extracted | CI |
| Trim step | tt, 20 samples, code 0 to the full correcting code | 1.06 | 1.10 | 1.21 | mV | | extracted | trim-temperature |
| Decision time | 1 mV overdrive, comparator alone | | | 0.790 (ss_cold) | ns | at most 0.8 | extracted | CI |
| DEC settled before CKD | 1 mV overdrive, codes 0 and +-15 | 0.28 | 0.46 | 0.78 | ns | at least 0.2 | extracted | CI |
| VREF kick at INP | VREF through 10 kohm | **1.42** | **1.77** | **2.15** | mV | at most 1, **missed at every corner** | extracted | CI |
| CLK to CKD | comparator and controller inputs as load | 0.68 | 1.06 | 1.72 | ns | at most 1.9 | schematic | CI |

The offset bench reads the trip point through TEST, so its rows carry the clock buffer and the TEST
flip-flop as schematics. The trim-step row gives the mean and the spread over the samples at tt. It is the
span from code 0 to the full code that corrects each sample, divided by 15. The comparator bench at
ss_cold gives a span of 22.0 mV from code -15 to +15 (as recorded on the pending list), a step of 0.73 mV,
which is under the 1.3 mV floor of the architecture's trim budget. The trim range still covers every
sample. The untrimmed sigma is above the 4 mV of the architecture's comparator budget at ss_cold and
ss_hot. The VREF kick misses because the kickback-cancel device returns its charge before the input pair
draws its own. All three are on the pending list. At the crossings the kick is 1.74 to 2.26 mV.

## Trimmed offset across temperature

A part is trimmed once, at 25 C and 1.2 V. We ran the production search on the 20 mismatch samples of the
offset bench at tt and then held each sample's kept code while the same sample (the same seed, so the same
draw) ran at -40 C, 25 C and 125 C. The comparator and the trim array are extracted, and the clock buffer
and the TEST flip-flop are schematics. The trip point at each temperature is read with two staircases, the
second at 0.25 mV steps. At 25 C the held-code runs repeat the search's trimmed offset for every sample.
The 2 mV of the offset row applies to a trim searched at the corner, so these figures gate nothing.

| Temperature | Runs | Failed | Worst trip point | Mean | Sigma |
|---|---|---|---|---|---|
| -40 C | 20 | 0 | -1.875 mV (sample 16) | -0.075 mV | 0.805 mV |
| 25 C | 20 | 0 | -0.625 mV (sample 11) | 0.000 mV | 0.329 mV |
| 125 C | 20 | 0 | +4.625 mV (sample 16) | +0.375 mV | 1.405 mV |

The search at 25 C kept codes from -5 to +8, with an untrimmed sigma of 3.61 mV and a worst trimmed offset
of 0.625 mV, the figures of the CI run at tt. At 125 C one sample of 20 leaves the 2 mV band. Its trip
point moves from -1.875 mV at -40 C through +0.125 mV at 25 C to +4.625 mV at 125 C, and every other
sample stays within 1.875 mV at both ends of the range. At 125 C the coarse staircase of that sample
places its trip point between +4 and +5 mV and the fine one between +4.5 and +4.75 mV.

## Loop model

The loop model runs the controller of the RTL against the plant, with every parameter from block runs at
the corner (README, loop model). Its figures come from the model bench in the CI run.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Stress balance, worst unit from the mean | 2000-cycle profile with steady odd and even n | 2.9 | 3.1 | 7.5 | % | at most 10 | model | CI |
| Steady ripple, model against transistors | 3 mA, block parameters, model noise off | 5.7 | 5.7 | 9.6 | % | at most 20 | model and extracted | CI |
| Ripple growth after NBTI | 30 mV end-of-life shift at full activity, power law 1/6, loads 2.6 to 3.4 mA | -1.79 | -0.16 | 0.96 | % | at most 20, stretch | model | CI |
| Stress balance, published controller | same profile | 200 | 244 | 258 | % | | model | CI |

The model's unit current is the mean of the units that carry 3 mA with the array on its straps and VIN
through 0.5 ohm, as the loop's units draw it. The 30 mV shift is an assumption, since the kit carries no
NBTI fit. Each unit's shift follows its own measured activity factor, and the ballast resistor leaves a
unit only about 0.13 to 0.15 mA per volt of shift, so NBTI hardly moves the ripple.

![Steady ripple against load, loop model](ripple_load.png)

*Steady ripple against load from the loop model with the block parameters of each corner in the CI run,
noise off; crosses mark a code span over one unit, circles the transistor runs' ripple at 3 mA (extracted
comparator, trim array and power array). Drawn by `make plots`.*

## Controller

The controller is the synthesised SystemVerilog ring on sg13g2_stdcell, 55 flip-flops and 776 cells (about
9,950 um2 of cell area after synthesis). Through the kit's stock OpenROAD flow (`make flow`) it routes with
no DRC violation and holds hold slack at both Liberty corners, but misses setup at slow. The flow's leaf nets
now carry their routed wires, which an earlier flow left out, so the figures below are not comparable with
that flow's -0.185 ns.

| Parameter | Conditions | slow_1p08V_125C | fast_1p32V_m40C | Limit | Source | Run |
|---|---|---|---|---|---|---|
| Setup slack, worst path | 5% derate, routed parasitics | **-0.571** | 0.030 | at least 0 ns, **missed** | flow | flow |
| Select path slack | 5% derate, routed parasitics | 0.055 | 0.030 | at least 0 ns | flow | flow |
| Hold slack | 5% derate, routed parasitics | 0.288 | 0.104 | at least 0 ns | flow | flow |
| Detailed-route DRC violations | | 0 | | 0 | flow | flow |
| CKD to ON, dither pair | 32 fF on each ON | 0.937 | | 0.8 ns budget | flow | flow |
| CKD to ON, kept registers | 32 fF on each ON | 2.112 | | | flow | flow |
| CKD to ON, full flag into the dither gates | 32 fF on each ON | 2.571 | | 2.0 ns budget | flow | flow |
| Routed cells, area without fill | | 1,046, 12,655 um2 | | | flow | flow |

## Drawn blocks

Each drawn block passes its own configuration with zero DRC errors and an LVS match (CI run).

| Block | Area |
|---|---|
| comparator | 12,903 um2 |
| offset_trim | 816.86 um2 |
| power_array | 1,980.2 um2, with the sink slice (power array run) |

![Comparator layout](comparator_layout.png)

*Comparator, from its Magic script.*

![Trim array layout](offset_trim_layout.png)

*Trim array, from its Magic script.*

![Power array layout](power_array_layout.png)

*Power array with its gate drivers, bleeder and the sink slice at the left end, from its Magic script.*
