SutureRail steady loop at 3 mA, gate-level controller
.include fixture.spice
.include ../spice/dldo_core.spice
.include ../build/ctrl/ctrl_gates.spice

.param t_enable=1n t_disable=1 t_clock_stop=1 t_end=1005n
.csparam t_enable={t_enable}
.csparam t_end={t_end}

vsup vsupply 0 {vdd}
vload load_set 0 3m
.ic v(vout)=0.9

.control
set num_threads=1
save v(vout) v(units) v(decision)
tran 100p $&t_end
let vref = 0.9
let period_ns = 10
let sample_ns = 14
let steady_periods = 60
let en_ns = t_enable * 1e9
let end_ns = t_end * 1e9
print vref period_ns sample_ns steady_periods en_ns end_ns > marks.txt
let vout = v(vout)
let units = v(units)
let decision = v(decision)
set wr_singlescale
set wr_vecnames
wrdata loop.txt vout units decision
.endc
.option interp klu
.end
