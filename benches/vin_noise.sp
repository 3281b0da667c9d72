SutureRail ripple with a 5 MHz sine on VIN at 3 mA
.include fixture.spice
.include ../spice/dldo_core.spice
.include ../spice/ctrl_cosim.spice

.param t_enable=1n t_disable=1 t_clock_stop=1 t_noise=1002n t_end=2102n
* The DC level is kept 30 mV inside the VIN range, so the sine stays within it.
.param vin_level={min(max(vdd, 1.13), 1.29)}
.csparam t_noise={t_noise}
.csparam t_end={t_end}

* The sine is a twentieth of the clock, so it meets the clock edges at one set of
* phases; the crossings start it a fraction of a period later for another set.
.param vin_shift=0
vsup vsupply 0 dc {vin_level} sin({vin_level} 30m 5meg {t_noise + vin_shift})
* The load ramps up over 30 periods, slower than the K cadence adds units at
* ss_hot, so the loop reaches 3 mA without a full-rate climb and settles about
* 50 periods in; from a 3 mA step at VOUT = VREF it took 65 periods.
vload load_set 0 pwl(0 0 300n 3m)
.ic v(vout)=0.9

.control
set num_threads=1
save v(vout)
tran 100p $&t_end
let period_ns = 10
let quiet_periods = 50
let noisy_periods = 100
let noise_ns = t_noise * 1e9
let end_ns = t_end * 1e9
print period_ns quiet_periods noisy_periods noise_ns end_ns > marks.txt
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata loop.txt vout
.endc
.option interp
* Co-simulation time-step tolerance at 3 instead of 1, for CPU time; the
* figures held to 0.05 mV at the four corners.
.option xtrtol=3
.end
