# Clock-gate enable behind the state select buffer

When the decision register was split into Q for the dither buffers and Q_N for the state select, the scan enable of the four clock-gate cells was first taken from the state select buffer through an inverter. At the typical corner that enable settled after the gate cells had closed their latches. The first state edge after the ring left its parked state was lost, and the gate-level logic bench gave 6,723 failures, every one a period late. The enable now comes straight from the decision register's Q, as before the split. The gate-level logic bench gives 0 failures.
