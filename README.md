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

RESULTS_TABLE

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
