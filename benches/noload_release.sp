SutureRail start-up at no load, then a load release from 6 mA to 0
.include fixture.spice
.include ../spice/dldo_core.spice
.include ../spice/ctrl_cosim.spice

.param t_enable=20n t_disable=1 t_clock_stop=1 t_load=1202n t_release=2002n t_end=3202n
.csparam t_enable={t_enable}
.csparam t_load={t_load}
.csparam t_release={t_release}
.csparam t_end={t_end}

vsup vsupply 0 {vdd}
vload load_set 0 pwl(0 0 {t_load} 0 {t_load + 300n} 6m {t_release} 6m {t_release + 1n} 0)
.ic v(vout)=0

.control
set num_threads=1
save v(vout)
tran 100p $&t_end
let vref = 0.9
let period_ns = 10
let mean_periods = 100
let en_ns = t_enable * 1e9
let load_ns = t_load * 1e9
let release_ns = t_release * 1e9
let end_ns = t_end * 1e9
print vref period_ns mean_periods en_ns load_ns release_ns end_ns > marks.txt
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata loop.txt vout
.endc
.option interp
.option xtrtol=3
.end
