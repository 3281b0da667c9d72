SutureRail regulation at 1 mA and 6 mA
.include fixture.spice
.include ../spice/dldo_core.spice
.include ../spice/ctrl_cosim.spice

.param t_enable=1n t_disable=1 t_clock_stop=1 t_step=752n t_end=1652n
.csparam t_step={t_step}
.csparam t_end={t_end}

vsup vsupply 0 {vdd}
vload load_set 0 pwl(0 1m {t_step} 1m {t_step + 1n} 6m)
.ic v(vout)=0.9

.control
set num_threads=1
save v(vout)
tran 100p $&t_end
let vref = 0.9
let period_ns = 10
let mean_periods = 50
let step_ns = t_step * 1e9
let end_ns = t_end * 1e9
print vref period_ns mean_periods step_ns end_ns > marks.txt
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata loop.txt vout
.endc
.option interp
* Keeps the co-simulation's time-step tolerance at 3 instead of 1, for CPU time.
* At 7 the run stopped on a time step too small at ss_hot.
.option xtrtol=3
.end
