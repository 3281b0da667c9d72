* clock buffer: CKC edges, CKD lag, supply current

* SUPPLIES
Vsupply supply 0 {vdd}
Rsupply supply vin 0.5
Vload load_supply 0 {vdd}
Rload load_supply vin_load 0.5

* CLOCK, 100 MHz
Vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rclock clock_source clk 1k

Xbuffer vin 0 clk ckc ckd clock_buffer

* CKC LOAD, THE COMPARATOR
* VOUT 1 mV below VREF, so DEC stays high and the latch settles the same way
* every period.
Vref ref_source 0 0.9
Rref ref_source inp 10k
Vout out_source 0 0.899
Rout out_source inn 1
Xcomparator vin_load 0 ckc inp inn dec decb xp xn comparator
Xwire_ckc ckc 0 cparasitic C=8f

* CKD LOAD, THE CONTROLLER INPUTS
* The decision and TEST registers and the state clock's delay cell, with the
* wire of the core.
Rreset vin_load reset_release 1k
Xdecision decision decision_n ckd dec reset_release vin_load 0 sg13g2_dfrbp_2
Xtest test ckd dec reset_release vin_load 0 sg13g2_dfrbpq_1
Xstate_delay state_delayed ckd vin_load 0 sg13g2_dlygate4sd3_1
Xstate_buffer state_clock state_delayed vin_load 0 sg13g2_buf_1
Xwire_ckd ckd 0 cparasitic C=25f

.control
set num_threads=1
tran 10p 41n
let level = v(vin)[0]
let half_level = 0.5*level
let low_level = 0.1*level
let high_level = 0.9*level
set half = $&half_level
set low = $&low_level
set high = $&high_level

* supply current over three periods, after settling
let supply_ua = -i(vsupply)*1e6
meas tran iq_ua avg supply_ua from=11n to=41n

* delays and edges at the third clock edge
let time_ns = time*1e9
setscale time_ns
meas tran ckc_delay_ns trig v(clk) val=$half rise=3 targ v(ckc) val=$half rise=3
meas tran ckd_lag_ns trig v(ckc) val=$half rise=3 targ v(ckd) val=$half rise=3
meas tran ckd_lag_fall_ns trig v(ckc) val=$half fall=3 targ v(ckd) val=$half fall=3
meas tran clk_to_ckd_ns trig v(clk) val=$half rise=3 targ v(ckd) val=$half rise=3

let time_ps = time*1e12
setscale time_ps
meas tran ckc_rise_ps trig v(ckc) val=$low rise=3 targ v(ckc) val=$high rise=3
meas tran ckc_fall_ps trig v(ckc) val=$high fall=3 targ v(ckc) val=$low fall=3
meas tran ckd_rise_ps trig v(ckd) val=$low rise=3 targ v(ckd) val=$high rise=3
meas tran ckd_fall_ps trig v(ckd) val=$high fall=3 targ v(ckd) val=$low fall=3
.endc

.end
