# Gate-level view without delays

The co-simulation view and the gate-level logic bench read one SDF file for each Liberty corner. The first corner files were written without the typical field, so each delay read (0.1224::0.1514), and Icarus takes the typical value by default. The netlist therefore ran with no delay at all. The delayed state clock fell on the CKD edge itself, and the gate-level logic bench gave 1,248 failures against the reference model, each period one unit behind. The SDF is now written with -include_typ, so every triple carries the corner's own value. The gate-level logic bench gives 0 failures and 0 unknown outputs.
