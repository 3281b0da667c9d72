SutureRail VIN step from 1.10 to 1.32 V and back at 3 mA
.include fixture.spice
.include ../spice/dldo_core.spice
.include ../spice/ctrl_cosim.spice

.param t_enable=1n t_disable=1 t_clock_stop=1 t_up=502n t_down=3002n t_end=5512n
.csparam t_up={t_up}
.csparam t_down={t_down}
.csparam t_end={t_end}

vsup vsupply 0 pwl(0 1.10 {t_up} 1.10 {t_up + 10n} 1.32 {t_down} 1.32 {t_down + 10n} 1.10)
vload load_set 0 pwl(0 0 300n 3m)
.ic v(vout)=0.9

.control
set num_threads=1
save v(vout) v(units) v(decision)
tran 100p $&t_end
let vref = 0.9
let period_ns = 10
let sample_ns = 14
let steady_periods = 200
let up_ns = t_up * 1e9
let down_ns = t_down * 1e9
let end_ns = t_end * 1e9
print vref period_ns sample_ns steady_periods up_ns down_ns end_ns > marks.txt
let vout = v(vout)
let units = v(units)
let decision = v(decision)
set wr_singlescale
set wr_vecnames
wrdata loop.txt vout units decision
.endc
.option interp
.end
