Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases
through the plan by hand and with small discrete loop models; no circuit was simulated in the review.
A second review of the plan added cases S1 to S4, and a review of the first circuit as built added A1 to
A12. The table keeps the failing case, its severity, the fix and the test or run that covers it. Where a
run is named, its result is in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The input pair draws about 9 fC from VREF at each CKC edge; through 10 kohm alone VREF dips
       0.1 to 0.25 V during the decision and the loop settles tens of mV low.
     - high
     - 10 to 20 pF of cap_cmim from INP to VSS inside the comparator cell.
     - The loop benches (startup, load, droop, vin_noise) and the offset bench share one source set:
       VREF through 10 kohm, VOUT on the 1 nF cap_cmim. The comparator bench prints the VREF kick.
   * - R2
     - Corner temperatures paired the wrong way for a unit at VGS = VIN: 18 units sized cold give
       4 to 5.8 mA at ss and 125 C.
     - high
     - CI corners tt, ss_cold, ss_hot and ff_cold; the array row at -40 C and 125 C at every corner.
     - array_current, vout_6ma and ripple at the four corners (as their rows come to be met).
   * - R3
     - EN was the only reset and the tail was kept across enables, so ON starts unknown; a synchronised
       EN cannot turn the units off with the clock stopped.
     - high
     - EN low clears ON, n, p, the run count and the tail asynchronously; release through two
       flip-flops on CKD.
     - The logic bench (EN toggled with and without clock, unknown-output check after EN rises), and the
       enable bench, which stops CLK and then drops EN with the whole circuit regulating at 3 mA.
   * - R4
     - The next-state logic (8 to 12 gate levels) does not fit between DEC and the CKD edge; registering
       DEC first adds a period of delay.
     - high
     - Both next states precomputed from the registered state, with p driving only a select into each
       state flip-flop; CKD lag bounded on both sides. DEC itself reaches one flip-flop (S1).
     - The gate-level whole circuit at ss_cold (make target ``gatelevel``, 100 periods at 3 mA from VOUT at
       VREF, ripple and code span), run once and recorded.
   * - R5
     - A sign-only trim search ends on either code beside the trip point, so the residual can be a whole
       step; a 0.8 mV step gives too short a range.
     - high
     - The search finds the trip point at both codes that bracket the flip and keeps the nearer; untrimmed
       sigma at most 4 mV and a step of 1.3 to 3.0 mV.
     - offset_trimmed and trim_range; a pytest of the trim procedure against a synthetic comparator of
       known offset, and a missing or garbled TEST trace, which must fail.
   * - R6
     - Sixty flip-flops and their clock net draw 135 to 190 uA, so the total reaches 175 to 230 uA.
     - high
     - At most 35 flip-flops, and the parked ring's clock gated by a kit clock-gate cell.
     - The iq bench with the gate-level controller on transistors.
   * - R7
     - With K = 3, n climbs one unit every 30 ns after the load step, and recovery takes 180 to 270 ns.
     - high
     - Once a run of equal decisions reaches 2K, n steps on every edge until DEC reverses.
     - droop and recovery rows, startup at ss_cold and ss_hot (as their rows come to be met).
   * - R8
     - The iq run with the synthesised controller takes 17 to 63 minutes for 150 periods.
     - high
     - iq starts from the settled no-load state and runs 30 periods; faults aim at short benches.
     - CPU time of each bench at tt in the README.
   * - R9
     - Steady ripple at K = 3 moves in steps with I/u, so a model at VOUT = 0.9 V disagrees with the
       transistors by more than 20 % at many operating points.
     - medium
     - Noise off, every parameter from the block runs. u is the mean current of the units carrying 3 mA
       on the core's straps, VIN through 0.5 ohm, 1.2 to 2.1 % under the array's pins.
     - model_agreement on the model bench at the four corners (one whole-circuit run at 3 mA a corner,
       the load ramped up over 30 periods from VOUT at VREF, 150 steady periods).
   * - R10
     - d_cosim holds after alterparam and reset, so TEST stops updating in a trim search.
     - medium
     - The offset bench reads TEST through a kit flip-flop on transistors, with no d_cosim.
     - The offset bench.
   * - R11
     - At ff_cold the dip stays inside the steady band, so the minimum after the step is one of the
       steady troughs and recovery flips with a 1 % change of unit current.
     - high
     - The minimum is searched in the first 20 periods after the step, and recovery is 0 where VOUT never
       leaves the band (see S4 for the band test).
     - The droop bench's post measurement, with pytest cases of known answer: a dip inside the band
       (recovery 0), a later trough deeper by microvolts, and an overshoot after the first return.
   * - R12
     - With the ballast at two thirds of the unit the strong-to-weak ratio is 3.1 and ripple reaches
       47 mV at ff_cold.
     - medium
     - The rppd ballast carries at least three quarters of the unit at ss_hot, and the CLK-to-gate delay
       at ff_cold is at most 2 ns.
     - array_current; the ballast share at ss_hot and the CLK-to-gate delay at tt in the README.
   * - R13
     - Four corners bring CI to about 240 CPU minutes.
     - medium
     - load, droop and model runs start from VOUT preset at VREF by .ic; each trip point is a VOUT
       staircase in one transient.
     - The load and droop decks (.ic of VOUT), the offset bench's staircase, CPU times in the README.
   * - S1
     - A decision that resolves late changes DEC near the CKD edge. With DEC fanned out to about 30
       flip-flops, each picks its own side, and ON, the tail and n disagree. Noiseless runs and STA do not
       show it.
     - high
     - DEC is captured in one flip-flop, p, on CKD; TEST has its own flip-flop. The rest of the ring state
       runs on a copy of CKD delayed by a kit delay cell (1.0 ns at the slow Liberty corner, 0.46 ns at the
       fast one), which gives p that long to resolve and lets n, the tail and the run count follow the
       decision of the same period. A first cut that updated them one edge later made the loop ring into a
       143 mV limit cycle at tt (startup bench), recorded with the design failures.
     - The logic bench against the reference model, the startup bench at the four corners, and OpenSTA of
       the synthesised netlist (dither path, main-code path, setup of the state registers on p).
   * - S2
     - The regulation, ripple, droop and supply-noise rows are specified on extracted transistors, but the
       loop benches join schematic leaf cells with wire-load estimates.
     - high
     - The loop benches will instantiate the extracted comparator, trim array and power array once they
       are drawn. Until then these rows stay on the pending list.
     - Pending list (layouts not drawn).
   * - S3
     - With a steady odd n the arc moves by two each dither cycle, so the tail visits only the nine
       positions of one parity and those units carry 17 % more on-time than the mean.
     - medium
     - Once per ring turn, head and tail advance by one extra unit on the same edge, keeping the arc length.
       With the advance always where unit 0 left the arc, the units then in the arc lost a step every turn
       and the loop model gave 12 to 15 % of imbalance, so the advance now falls where a marked unit
       leaves, and the mark moves on by one unit at each advance (design failures, stress balance with a
       fixed turn mark).
     - The logic bench against the reference model, with a directed sequence that holds n at 2 while the
       pair walks the ring and checks that the mark moves (17 moves in 300 periods); the loop model against
       both on a shared sequence of
       4,000 decisions (pytest); stress_balance on the model bench at the four corners, over a 2000-cycle
       profile that holds n at 3, 5 and 7 as well as at even codes.
   * - S4
     - A recovery that stops at the first crossing of the lower band edge misses overshoot and ringing
       after the step.
     - medium
     - recovery_ns is measured from the step to the last time VOUT lies outside the band of the last 100
       periods, widened by 2 mV on both edges.
     - The droop bench's post measurement and its pytest case of an overshoot after the first return.
   * - A1
     - The loop benches ran the controller with typical logic delays and a fixed 450 ps output delay at
       every corner, so the main code reached the unit gates about 0.8 ns earlier at ss_hot than the
       synthesised netlist would.
     - high
     - The co-simulation view is the synthesised netlist with the SDF delays of the Liberty corner nearest
       the supply (slow at 1.10 V, fast at 1.32 V, typical at tt). It gives the inputs of each unit's last
       gate, and the last gate (sg13g2_nand2_2) is on transistors into the real ON wire and driver. d_cosim
       adds 200 ps to every output, because shorter delays lost output edges at the benches' 100 ps
       maximum step (design failures, lost edges in the co-simulation view).
     - The loop benches at the four corners; ``make gatelevel`` (the whole circuit with the gate-level
       controller on transistors at ss_hot: ripple 9.6 mV and a code span of 1 over its last 50 periods,
       against 9.1 mV and 1 with the view), recorded in the README.
   * - A2, A9
     - After a run of 2K the reversal brought n back only at the K cadence, so the loop overshot after
       the load step (recovery 308 ns at ss_hot) and at start-up (1.11 V at ff_cold).
     - high
     - A reversal after a run of 2K that moved n restarts the run count at K, so n steps back on the same
       edge. A run held at either end of the code moved nothing and restarts at 1. Full rate from K + 1 or
       K + 2 in place of 2K was tried for the recovery at ss_cold and not adopted (design failures,
       recovery after the load step).
     - The logic bench (a directed take-back sequence and 9,000 random periods against the reference
       model, which has the same rule); recovery and overshoot_mv in the droop bench, overshoot_mv in the
       startup bench, with pytest cases of known answer.
   * - A3
     - The controller could not close timing in the stock flow with the 5 % derate.
     - high
     - Kit output gates (a kept flip-flop for each unit, nand2_2 with the dither term), six clock-gate
       cells of at most eight flip-flops, the decision register split between the dither and state trees,
       a 32 fF ON load and the derate in the SDC. The kept flip-flops also remove the 10 to 200 ps pulses
       that the decoded kept term put on units that leave or stay; the gate-level run at ss_hot shows no
       pulse under 1 ns across half the supply on any unit input.
     - OpenSTA of the synthesised netlist at the slow and fast Liberty corners (make controller), and the
       flow bench: the stock OpenROAD flow with the delay cell kept through it, timed on the routed
       parasitics at both Liberty corners (flow_setup, flow_hold, flow_routed). Hold and routing are met.
       Setup misses (-0.185 ns with the moving turn mark, -0.158 ns before it); ten attempts on the flow's
       levers are recorded with the design failures and the row stands on the pending list.
   * - A4
     - CI would pass 120 minutes on a two-core machine once the model and the extracted blocks come in.
     - high
     - The drawn blocks simulated with their parallel fingers merged (189 transistors in place of 376,
       44.9 s in place of 85.7 s for the first 300 ns of the startup bench at tt); shorter windows with the
       200 periods of the ripple row kept; KLU for the iq bench. XSPICE step control was not adopted: it
       moved the ripple from 13.0 to 18.3 mV in one run and stopped another with a time step too small.
       KLU on the startup bench at tt took 408.6 s of user time against 437.5 s with the default solver
       (ripple 12.731 against 12.736 mV), and it was not adopted for that 7 %, because with gear
       integration it stopped the gate-level whole-circuit run on a time step too small (at 786 ns, and at
       466 ns with a 1 Tohm shunt on every node). That run uses KLU with trapezoidal integration (36 CPU
       minutes). The maximum step stays at 100 ps, under the 200 ps output delay of the co-simulation view.
       Later the startup, load and supply-noise decks took the XSPICE step control at 3 in place of 1, each
       checked at the four corners with its figures within 0.05 mV; at 7 the load deck stopped at ss_hot,
       and the model and droop benches keep the default.
     - CPU time of every bench, the total and a two-core projection in the README (clean-clone CI run at
       1b6984c: 159.4 CPU minutes, about 80 minutes on two cores).
   * - A5
     - Neither circuit fault was sure to be caught as planned.
     - medium
     - The power-array fault halves the switch in the slice that all 18 units share, in the schematic and
       the layout script alike.
     - The faults check of ``signoff run``: array_current at ss_hot falls to 5.22 mA with the power-array
       fault (trial run). A second circuit fault adds a pair of starved stages to the CKD delay line, which
       lengthens the loop delay that the model takes from its block run; ckd_late catches it at ss_hot
       (2.13 ns against 1.9 ns, trial run), and the model's ripple moves (README).
   * - A6
     - The comparator and clock_buffer benches gated nothing.
     - high
     - Own rows: ckd_late (CLK to CKD at most 1.9 ns), dec_margin (DEC settled at least 0.2 ns before CKD at
       1 mV overdrive and trim codes 0, +15 and -15) and vref_kick (at most 1 mV). The clock_buffer bench
       loads CKC with the comparator and CKD with the controller's input cells; the comparator bench loads
       DEC and CKD with the same cells.
     - Those rows at the four corners.
   * - A7
     - VOUT drifted up at no load at hot corners, because nothing sank the off array's leakage.
     - high
     - An rhigh bleeder of about 89 kohm inside the power array (15.5 uA against 3.1 uA of leakage at ff,
       125 C and 1.32 V).
     - The bleeder row on the array bench at -40 C and 125 C at every corner; the quiescent row includes
       the bleeder.
   * - A8
     - Every co-simulation run started with all 18 units on while EN was low.
     - medium
     - Each output of the view is inverted inside SPICE, so an output that Icarus has not driven yet, or an
       unknown one, leaves the unit off.
     - The startup trace from time 0 (no unit gate falls before the first CLK edge after EN).
   * - A10
     - Rails and straps carried no resistance, and extraction adds capacitance only.
     - medium
     - Strap resistances in dldo_core from the drawn array (VIN 0.43 ohm, VOUT 0.48 ohm, VSS 8.4 ohm), with
       the comparator and trim, and the clock buffer and controller, on their own estimated branches.
     - The loop benches.
   * - A11
     - ff_cold sits at the lco_mode limit at 3 mA, and one phase of the VIN sine was tried.
     - medium
     - A load sweep at ff_cold, a second sine phase and the unit current at 1.32 V, outside CI.
     - Crossings record in the README (``make crossings``): the startup bench at 2.50 to 3.50 mA at ff_cold
       (ripple 16.6 to 34.3 mV, code span at most 1), the VIN sine started 2.5, 5 and 7.5 ns later (ripple
       rise 1.8 to 5.3 mV), and the unit current at 1.32 V (1.144 mA at -40 C in the CI array bench).
   * - A12
     - The product trims once at one temperature, while the rows trim at each corner.
     - medium
     - The offset across temperature for the code searched at 25 C goes in the datasheet.
     - The datasheet's trimmed offset across temperature, from ``make trim-temperature`` (20 samples at tt,
       the code searched at 25 C held at -40 C and 125 C), run once and recorded.

A review of the drawn core added B1 to B11, and a review of the transient repairs, with a small discrete loop
model, added C1 to C5. Rows whose fix is not in the circuit yet name the run that shows the failure and stand
on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - Recovery at ss_cold is 240.8 ns: the full-rate climb overshoots the load by three units and the
       one-unit take-back leaves a last dip outside the band.
     - high
     - A take-back of half the units of the full-rate run, chosen on the loop model (``make rules``); not
       in the RTL yet. The model gives 188 ns at ss_cold with the one-unit take-back, against 240.8 ns on
       transistors, by the same mechanism, so the transistor runs must confirm the new rule.
     - The recovery row at the four corners; the rule table in the README (model).
   * - B2
     - Start-up overshoots 67 to 174 mV at 3 mA, and 246 mV at no load at ff_cold.
     - high
     - Soft start and the discharge sink, chosen on the loop model; not in the RTL yet.
     - The noload_release bench at ff_cold (246.2 mV with today's controller), the startup bench's
       overshoot_mv.
   * - B3
     - A 6 mA to 0 release leaves VOUT high for microseconds, because only the bleeder pulls it down.
     - high
     - An NMOS sink at VOUT, drawn as one more slice of the power array (1.58 to 4.36 mA at 0.9 V over the
       corners, extracted); the controller does not drive it yet.
     - The sink_current row of the power array's configuration; the release bench at tt (215.5 mV peak,
       not back within 1200 ns with today's controller).
   * - B4
     - The select path has negative setup slack in the stock flow.
     - high
     - Seven buf_4 select buffers on p's Q_N and a second buffer in the state clock: the select path has
       0.055 ns of slack at slow in the flow. Setup still misses (-0.571 ns) on the dither pair and the full
       flag into the dither gates, now timed with their routed wires.
     - flow_setup and flow_hold in the clean-clone CI run at 1ed4146; the pending list.
   * - B5, B6, B9
     - The VREF kick, the drawn comparator's systematic offset and the undrawn clock buffer.
     - medium
     - Left to the comparator and clock-buffer work.
     - vref_kick and the pending list.
   * - B7
     - The loop fixture set trim codes found on the pre-layout schematic.
     - low
     - The codes of the production search on the drawn nominal comparator and trim array at each corner
       (-1 at tt and ss_hot, -2 at ss_cold and ff_cold).
     - The nominal trim-search record in the README; the loop benches' mean error.
   * - B8, C3
     - CI's CPU time grows with the model runs, the flow and the transient rows.
     - high
     - The XSPICE step control at 3 on the startup, load and supply-noise decks, each checked at the four
       corners.
     - The CPU table in the README (159.4 CPU minutes at 1b6984c alone on the machine; 192.2 at 1ed4146
       with another job sharing it, on the pending list).
   * - B10
     - The controller has more flip-flops than its first budget.
     - low
     - The budget is the quiescent current.
     - The quiescent row.
   * - B11
     - After a VIN step from 1.10 to 1.32 V at 3 mA and ss_hot the loop holds a second limit cycle of
       81 mV with n from 0 to 5.
     - high
     - The half take-back ends it on the loop model (span 1 after the step, 0 of 651 disturbed starts off
       mode one); not in the RTL yet.
     - The vin_step bench at ss_hot (span 5 and 81.5 mV with today's controller); the rule table.
   * - C1
     - A take-back on the reversal that releases the sink re-adds half the descent into no load.
     - high
     - The releasing reversal takes nothing back, and the first step of n after it waits for 2K equal
       decisions in place of K; without that wait the model's release misses at tt (1450 ns at 1.20 V).
       In the loop model's sink rule; not in the RTL yet.
     - The rule table's release column (model).
   * - C2
     - The K cadence from EN still overshoots at no load at ff_cold.
     - high
     - 10, 10 and 5 periods for the first three units, the first reversal taking back all of n.
     - The rule table's no-load start column (model).
   * - C4
     - No bench measured CLK to the main-code gates, and the co-simulation view adds 200 ps.
     - medium
     - The co-simulation view's SDF is shortened on the cell driving each output by the d_cosim delay
       (``flow/cosim_sdf.py``, tested), and the startup bench prints CLK to the main-code unit gates.
     - The own row main_code_gate: 2.40, 3.60, 3.71 and 1.70 ns at tt, ss_cold, ss_hot and ff_cold (CI run
       at 1ed4146).
   * - C5
     - A clock stop with the sink on would drain VOUT.
     - medium
     - The sink's gate renewed by each CKD edge and cleared by EN; with the RTL rule.
     - The logic bench's sink sequences, when the RTL takes the rule.
