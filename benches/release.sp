SutureRail load release from 6 mA to 0
.include fixture.spice
.include ../spice/dldo_core.spice
.include ../spice/ctrl_cosim.spice

.param t_enable=1n t_disable=1 t_clock_stop=1 t_release=1002n t_end=2202n
.csparam t_release={t_release}
.csparam t_end={t_end}

vsup vsupply 0 {vdd}
* The load ramps up over 50 periods, slower than the K cadence adds units at
* this corner, so the loop reaches 6 mA without a full-rate climb.
vload load_set 0 pwl(0 0 500n 6m {t_release} 6m {t_release + 1n} 0)
.ic v(vout)=0.9

.control
set num_threads=1
save v(vout)
tran 100p $&t_end
let vref = 0.9
let release_ns = t_release * 1e9
print vref release_ns > marks.txt
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata loop.txt vout
.endc
.option interp
.option xtrtol=3
.end
