SutureRail steady loop at 3 mA, gate-level controller
.include fixture.spice
.include ../spice/dldo_core.spice
.include ../build/ctrl/ctrl_gates.spice

.param t_enable=1n t_disable=1 t_clock_stop=1 t_end=1005n
.csparam t_enable={t_enable}
.csparam t_end={t_end}
.csparam half_supply={vdd/2}

vsup vsupply 0 {vdd}
vload load_set 0 3m
.ic v(vout)=0.9

.control
set num_threads=1
save v(vout) v(units) v(decision)
* The unit inputs, for the short pulses that the controller leaves on them.
save v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.on4) v(xdut.on5) v(xdut.on6) v(xdut.on7) v(xdut.on8) v(xdut.on9) v(xdut.on10) v(xdut.on11) v(xdut.on12) v(xdut.on13) v(xdut.on14) v(xdut.on15) v(xdut.on16) v(xdut.on17)
tran 100p $&t_end
let vref = 0.9
let period_ns = 10
let sample_ns = 14
* The code settles about 45 periods after EN, since n starts at 0.
let steady_periods = 50
let en_ns = t_enable * 1e9
let end_ns = t_end * 1e9
let half_supply_v = half_supply
print vref period_ns sample_ns steady_periods en_ns end_ns half_supply_v > marks.txt
let vout = v(vout)
let units = v(units)
let decision = v(decision)
let on0 = v(xdut.on0)
let on1 = v(xdut.on1)
let on2 = v(xdut.on2)
let on3 = v(xdut.on3)
let on4 = v(xdut.on4)
let on5 = v(xdut.on5)
let on6 = v(xdut.on6)
let on7 = v(xdut.on7)
let on8 = v(xdut.on8)
let on9 = v(xdut.on9)
let on10 = v(xdut.on10)
let on11 = v(xdut.on11)
let on12 = v(xdut.on12)
let on13 = v(xdut.on13)
let on14 = v(xdut.on14)
let on15 = v(xdut.on15)
let on16 = v(xdut.on16)
let on17 = v(xdut.on17)
set wr_singlescale
set wr_vecnames
wrdata loop.txt vout units decision on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17
.endc
* Without interp, so the short pulses on the unit inputs keep their own time steps.
* KLU with gear integration stopped at 786 ns on a time step too small, and the
* default solver ran past 120 CPU minutes, so KLU runs with trapezoidal integration.
.option klu method=trap
.end
