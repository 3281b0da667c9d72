SutureRail quiescent current with no load, gate-level controller
.include fixture.spice
.include ../spice/dldo_core.spice
.include ../build/ctrl/ctrl_gates.spice

.param t_enable=1n t_disable=1 t_clock_stop=1

* Settled no-load state: VOUT just above VREF with every unit off, so the ring parks.
vsup vsupply 0 {vdd}
vload load_set 0 0
.ic v(vout)=0.905

* KLU halved this run on this machine with the same quiescent current.
.option klu

.control
set num_threads=1
save i(vsup) v(units)
tran 50p 155n
meas tran supply_avg avg i(vsup) from=55n to=155n
meas tran units_max max v(units) from=55n to=155n
let iq_ua = -supply_avg * 1e6
print iq_ua units_max
.endc
.end
