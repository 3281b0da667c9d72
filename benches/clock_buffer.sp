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

* CKC LOAD, STRONGARM TAIL AND RESET SWITCHES
Xtail 0 ckc 0 0 sg13_lv_nmos w=16u l=0.13u ng=4
Xreset1 vin_load ckc vin_load vin_load sg13_lv_pmos w=3u l=0.13u ng=1
Xreset2 vin_load ckc vin_load vin_load sg13_lv_pmos w=3u l=0.13u ng=1
Xreset3 vin_load ckc vin_load vin_load sg13_lv_pmos w=3u l=0.13u ng=1
Xreset4 vin_load ckc vin_load vin_load sg13_lv_pmos w=3u l=0.13u ng=1

* CKD LOAD, CLOCK GATE, DIRECT FLIP-FLOPS, CLOCK TREE ROOT
Rgate vin_load gate_enable 1k
Rreset vin_load reset_release 1k
Rdata 0 data_low 1k
Xgate gated_clock ckd gate_enable vin_load 0 sg13g2_lgcp_1
Xsync1 sync1 sync1_n ckd data_low reset_release vin_load 0 sg13g2_dfrbp_1
Xsync2 sync2 sync2_n ckd data_low reset_release vin_load 0 sg13g2_dfrbp_1
Xtest test test_n ckd data_low reset_release vin_load 0 sg13g2_dfrbp_1
Xroot1 root1 ckd vin_load 0 sg13g2_buf_8
Xroot2 root2 ckd vin_load 0 sg13g2_buf_8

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

let time_ps = time*1e12
setscale time_ps
meas tran ckc_rise_ps trig v(ckc) val=$low rise=3 targ v(ckc) val=$high rise=3
meas tran ckc_fall_ps trig v(ckc) val=$high fall=3 targ v(ckc) val=$low fall=3
meas tran ckd_rise_ps trig v(ckd) val=$low rise=3 targ v(ckd) val=$high rise=3
meas tran ckd_fall_ps trig v(ckd) val=$high fall=3 targ v(ckd) val=$low fall=3
.endc

.end
