SutureRail droop for a 2 to 4 mA step
.include fixture.spice
.include ../spice/dldo_core.spice
.include ../spice/ctrl_cosim.spice

.param t_enable=1n t_disable=1 t_clock_stop=1 t_step=852n t_end=2152n
.csparam t_step={t_step}
.csparam t_end={t_end}

vsup vsupply 0 {vdd}
vload load_set 0 pwl(0 2m {t_step} 2m {t_step + 1n} 4m)
.ic v(vout)=0.9

.control
set num_threads=1
save v(vout)
tran 100p $&t_end
let period_ns = 10
let step_ns = t_step * 1e9
let end_ns = t_end * 1e9
print period_ns step_ns end_ns > marks.txt
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata loop.txt vout
.endc
.option interp
* With the moving turn mark the run at ss_hot stopped on a time step too small
* 810 ns after the step with the kit's default gmin; 1e-15 ran through with the
* same droop and recovery (44.2 mV, 165.9 ns).
.option gmin=1e-15
.end
