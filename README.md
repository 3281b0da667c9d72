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

All figures below come from `signoff sim signoff/dldo.toml BENCH --corner C` runs on this design's
schematics: the xschem leaf cells on sg13_lv MOS, rppd and cap_cmim with estimated wire loads, joined by
`spice/dldo_core.spice`. None comes from an extracted layout or from the loop model, neither of which
exists yet. The loop benches run the controller through d_cosim with kit cells on transistors as its
first and last stages; the iq bench runs the synthesised controller on transistors.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| function, function_typical: mean VOUT error at 3 mA | at most 25 mV | 0.72 | 0.97 | 0.57 | 1.39 | startup |
| startup: settled within 25 mV | at most 1000 ns | 539 | 493 | 520 | 354 | startup |
| ripple at 3 mA | at most 45 mV | 11.4 | 4.0 | 5.0 | 36.0 | startup |
| lco_mode: main-code span | at most 1 | 0 | 0 | 0 | 1 | startup |
| vout_1ma: mean error | at most 25 mV | 1.73 | 0.13 | 0.98 | 0.56 | load |
| vout_6ma: mean error | at most 25 mV | 4.64 | 0.44 | 1.33 | 2.40 | load |
| droop, 2 to 4 mA in 1 ns | at most 110 mV | 34.4 | 43.2 | 50.5 | 20.2 | droop |
| recovery into the ripple band | at most 200 ns | 81 | 187 | **308, missed** | 0 | droop |
| supply_noise: ripple rise, 30 mV at 5 MHz | at most 30 mV | 9.4 | 5.8 | 9.3 | 1.8 | vin_noise |
| array_current: 16 units, 1.1 V, -40 C and 125 C | at least 6.0 mA | 7.46, 7.21 | 6.76, 6.51 | 6.76, 6.51 | 8.34, 8.13 | array |
| quiescent, no load | at most 200 uA | 56.1 | | | | iq |
| offset_trimmed, worst of 20 samples | at most 2 mV | 1.13 | 0.63 | 0.88 | 1.38 | offset |
| trim_range: least margin beyond the untrimmed offset, 20 samples | at least 0 mV | 19.5 | 11.5 | 15.5 | 20.5 | offset |
| offset_untrimmed, sigma of 20 samples (reported) | | 5.2 mV | 4.7 mV | 5.8 mV | 4.9 mV | offset |
| logic_bench, logic_reset | 0 | 0, 0 | | | | logic |
| enable_clear (own row): units on after EN falls, CLK held | at most 0.5 | 0.0000014 | | | | enable |
| ripple_stretch | at most 20 mV | 11.4 | 4.0 | 5.0 | **36.0, missed** | startup |
| stress_balance, model_agreement, nbti_stretch | | not built | | | | model |
| flow_setup, flow_hold, flow_routed | | not built | | | | flow |

The loop benches set TRIM to the code that the trim search finds on the nominal schematic at each corner
(-1 at tt, ss_cold and ff_cold, 0 at ss_hot).

A clean-clone run of `.ci/run` (`signoff run` whole, ending SIGNOFF OPEN, about 37 minutes on 8 cores)
gave the same figures. Every row not met or not built stands in `signoff/pending` with its reason. The corners are not closed
yet: recovery at ss_hot and the stretch ripple at ff_cold miss, and the untrimmed sigma is about 5 mV
against the 4 mV planned in the architecture, which the trim range still covers.

The ballasted unit carries 0.413 mA at ss_hot with the rppd taking 0.766 of its drop, and 1.155 mA at
ff_cold, a ratio of 2.79 (array bench). The delay from the CLK pin to the first unit gate is 1.78 ns at
tt (startup bench), 2.40 ns at ss_cold, 2.61 ns at ss_hot and 1.30 ns at ff_cold.

### CPU time at tt

Each figure is the user time of one `signoff sim` run of the bench at tt on one thread.

| Bench | CPU | What drives it |
|---|---|---|
| startup (350 periods) | 9.3 min | comparator, clock buffer and array on PSP at every clock edge, and the d_cosim controller's 22 kit cells |
| load (300 periods) | 12.4 min | as startup; the 6 mA part switches more units |
| droop (250 periods) | 7.2 min | as startup |
| vin_noise (450 periods) | 11.2 min | as startup |
| iq (30 periods) | 25 min | the synthesised controller on transistors: 500 cells, 3,930 MOS |
| enable (35 periods) | 0.9 min | |
| offset, one mismatch sample | 25 to 43 s | 8 to 10 short ngspice runs of the trim search and staircases |
| array, comparator, clock_buffer | 2 s, 18 s, 12 s | |
| logic | 2 s | Icarus |

The whole-circuit runs are over the 5-minute budget of the architecture by up to 2.5 times, and iq by 5
times. The gate-level whole circuit at ss_cold (`make gatelevel`, 100 periods) was started once and
stopped after 25 CPU minutes, because at the rate of the iq run it needs about 2.5 CPU hours; it is on the
pending list.

## Controller

The on-set is one contiguous arc of the ring. Units are added at the head and removed at the tail only,
so the arc walks one way. The arc length is n + 2p, where p is the latest decision and n the main-array
code (0 to 16). n steps toward the decision after K = 3 equal decisions, and on every edge once a run
reaches 2K. Once a ring turn, head and tail advance by one extra unit on the same edge, so that a steady odd
n does not leave the tail on positions of one parity.

DEC reaches one flip-flop, p, on the rising edge of CKD, so a decision that resolves late cannot split the
ring state. The rest of the state (arc, n, run count) runs on a copy of CKD delayed by a kit delay cell
and samples p in the same period. p gates the dither pair into ON directly.

| Path, synthesised netlist, OpenSTA | slow_1p08V_125C | fast_1p32V_m40C | Budget |
|---|---|---|---|
| CKD to ON through p (dither pair) | 0.785 ns | 0.351 ns | 0.8 ns at slow |
| CKD to ON through the state registers (main code) | 1.975 ns | 0.873 ns | 2.0 ns at slow |
| delay between CKD and the state clock | 1.026 ns | 0.463 ns | |
| worst setup and hold slack | 0.015 ns, 0.313 ns | 0.035 ns, 0.133 ns | not negative |

The netlist has 33 flip-flops and 500 cells. EN low clears the ring asynchronously, and its release is
synchronised by two flip-flops; TEST keeps sampling DEC with EN low. The ring's clock is gated by kit
clock-gate cells while the arc is parked.

| Port | Direction | Function |
|---|---|---|
| VIN, VSS | supply | 1.10 to 1.32 V |
| VREF | input | 0.9 V reference, held by 15 pF of cap_cmim inside the comparator |
| VOUT | output | regulated output, 0 to 6 mA on 1 nF |
| CLK | input | 100 MHz sampling clock |
| EN | input | high regulates; low turns every unit off at once, with or without a clock |
| TRIM[4:0] | input | signed trim code s = +TRIM[3:0] with TRIM[4] high, -TRIM[3:0] with TRIM[4] low; the trip point rises with s |
| TEST | output | comparator decision registered at CKD |

## Use

The project needs `signoff`, the project's sign-off command, on the PATH, with ngspice, xschem, Icarus
Verilog, Yosys and OpenROAD and the IHP SG13G2 kit under `$PDK_ROOT`. Only a `signoff run` whose last line
is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands on the pending list
in `signoff/pending`.

The main job builds everything and runs the startup bench at the typical corner, prints its figures and
writes `doc/startup_tt.png` (VOUT and the number of units on):

    make startup

The tests (pytest of the measurements, the trim procedure and the controller netlist converter, and the
controller's self-checking Icarus bench):

    make test

CI (`.ci/run`) installs what it uses, builds from source, runs `make test`, runs `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: comparator, offset_trim, power_array, clock_buffer |
| spice/ | dldo_core above the leaves, the d_cosim view of the controller |
| rtl/ | ring controller SystemVerilog |
| tb/ | controller benches and reference model for Icarus |
| benches/ | ngspice decks, one a bench, and the shared loop fixture |
| flow/ | controller synthesis, timing repair, STA and the netlist converter |
| suturerail/ | measurements of the loop benches, the production trim procedure, plots |
| signoff/ | configuration, the locked limits copy, pending list |
| tests/ | pytest, with tests/cases and tests/fixtures |
| doc/ | design review table, design failures, plots |
