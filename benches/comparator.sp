comparator and offset trim, block bench
.param ss=1 st=0 vc=0

* SUPPLY AND CLOCK
VVIN vin_source 0 {vdd}
RVIN vin_source vin 0.5
VCLK clk_source 0 PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)
RCLK clk_source clk 1k
XBUF vin 0 clk ckc ckd clock_buffer

* REFERENCE
VREF vref_source 0 0.9
RREF vref_source inp 10k

* OUTPUT NODE
* Two sources in series: a 0.25 mV staircase for the trip point, then 1 mV either side
* of it for the decision time.
VBASE out_base 0 0.9
VSTAIR out_stair out_base PWL(
+ 0 {ss*(-2.5m)}
+ 17.5n {ss*(-2.5m)} 17.6n {ss*(-2.25m)}
+ 27.5n {ss*(-2.25m)} 27.6n {ss*(-2m)}
+ 37.5n {ss*(-2m)} 37.6n {ss*(-1.75m)}
+ 47.5n {ss*(-1.75m)} 47.6n {ss*(-1.5m)}
+ 57.5n {ss*(-1.5m)} 57.6n {ss*(-1.25m)}
+ 67.5n {ss*(-1.25m)} 67.6n {ss*(-1m)}
+ 77.5n {ss*(-1m)} 77.6n {ss*(-0.75m)}
+ 87.5n {ss*(-0.75m)} 87.6n {ss*(-0.5m)}
+ 97.5n {ss*(-0.5m)} 97.6n {ss*(-0.25m)}
+ 107.5n {ss*(-0.25m)} 107.6n {ss*(0m)}
+ 117.5n {ss*(0m)} 117.6n {ss*(0.25m)}
+ 127.5n {ss*(0.25m)} 127.6n {ss*(0.5m)}
+ 137.5n {ss*(0.5m)} 137.6n {ss*(0.75m)}
+ 147.5n {ss*(0.75m)} 147.6n {ss*(1m)}
+ 157.5n {ss*(1m)} 157.6n {ss*(1.25m)}
+ 167.5n {ss*(1.25m)} 167.6n {ss*(1.5m)}
+ 177.5n {ss*(1.5m)} 177.6n {ss*(1.75m)}
+ 187.5n {ss*(1.75m)} 187.6n {ss*(2m)}
+ 197.5n {ss*(2m)} 197.6n {ss*(2.25m)}
+ 207.5n {ss*(2.25m)} 207.6n {ss*(2.5m)})
VTOGGLE out_source out_stair PWL(
+ 0 {st*(vc-1)*1m}
+ 7.5n {st*(vc-1)*1m} 7.6n {st*(vc+1)*1m}
+ 17.5n {st*(vc+1)*1m} 17.6n {st*(vc-1)*1m}
+ 27.5n {st*(vc-1)*1m} 27.6n {st*(vc+1)*1m}
+ 37.5n {st*(vc+1)*1m} 37.6n {st*(vc-1)*1m}
+ 47.5n {st*(vc-1)*1m} 47.6n {st*(vc+1)*1m}
+ 57.5n {st*(vc+1)*1m} 57.6n {st*(vc-1)*1m}
+ 67.5n {st*(vc-1)*1m} 67.6n {st*(vc+1)*1m})
ROUT out_source inn 1
XLOAD inn 0 cap_cmim w=816u l=816u

* BLOCKS UNDER TEST
VPROBE vin vin_comparator 0
XCMP vin_comparator 0 ckc inp inn dec decb xp xn comparator
VPROBET vin vin_trim 0
XTRIM vin_trim 0 xp xn trim4 trim3 trim2 trim1 trim0 offset_trim
RT4 trim4 0 1k
RT3 trim3 0 1k
RT2 trim2 0 1k
RT1 trim1 0 1k
RT0 trim0 0 1k
XREG test testb ckd dec vin vin 0 sg13g2_dfrbp_1

* NOISE REPLICA
* The input pair and tail of the comparator at the start of evaluation: tail on, drains
* near the supply through 1 kohm loads on their own source. The loads add about 7% to
* the input-referred noise. Current-controlled sources in place of the loads stalled the
* transient at the slow corners.
VNSUP noise_supply 0 {vdd}
XNTAIL noise_tail noise_supply 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XNP noise_xp noise_inp noise_tail 0 sg13_lv_nmos w=8u l=0.5u ng=4
XNN noise_xn noise_inn noise_tail 0 sg13_lv_nmos w=8u l=0.5u ng=4
VNP noise_inp 0 0.9
VNN noise_inn 0 DC 0.9 AC 1
RNP noise_supply noise_xp 1k
RNN noise_supply noise_xn 1k

.control
set num_threads=1

* TRIP POINT AT CODE 0
* DEC is averaged over the 21 decision slots, each from 1.5 ns after a CLK rise, so the
* count of ones places the trip point. The first slot must read 1 and the last 0; if not,
* the trip point lies outside the staircase and the run ends on an undefined vector.
tran 0.2n 224n
meas tran dec_mean avg v(dec) from=13.5n to=223.5n
meas tran supply avg v(vin) from=13.5n to=223.5n
meas tran dec_first find v(dec) at=20n
meas tran dec_last find v(dec) at=220n
let ones = 21 * dec_mean / supply
meas tran icmp_steady avg i(VPROBE) from=22n to=52n
let iq_steady = icmp_steady * 1e6
echo "iq_steady_ua = $&iq_steady"
let offset = -2.5 + 0.25 * (ones - 0.5)
if dec_first < supply / 2
  let offset = trip_point_below_the_staircase
end
if dec_last > supply / 2
  let offset = trip_point_above_the_staircase
end
echo "offset_mv = $&offset"

* DECISION TIME, CURRENT AND KICKBACK
* 1 mV either side of the trip point found above, so DEC toggles every period: the worst
* case for the latch current. iq_steady_ua above holds DEC still.
let half = supply / 2
set half_volts = $&half
let xp_level = supply - 0.4
set xp_volts = $&xp_level
let ckc_low_level = supply * 0.1
let ckc_high_level = supply * 0.9
set ckc_low_volts = $&ckc_low_level
set ckc_high_volts = $&ckc_high_level
alterparam ss = 0
alterparam st = 1
alterparam vc = $&offset
reset
tran 0.2n 77n
meas tran ckc_rise when v(ckc)=$half_volts rise=1 td=41n
meas tran dec_rise when v(dec)=$half_volts rise=1 td=41n
meas tran ckc_rise_next when v(ckc)=$half_volts rise=1 td=51n
meas tran dec_fall when v(dec)=$half_volts fall=1 td=51n
meas tran ckc_low when v(ckc)=$ckc_low_volts rise=1 td=41n
meas tran ckc_high when v(ckc)=$ckc_high_volts rise=1 td=41n
let ckc_edge = (ckc_high - ckc_low) * 1e12
echo "ckc_rise_ps = $&ckc_edge"
let rise_ns = (dec_rise - ckc_rise) * 1e9
let fall_ns = (dec_fall - ckc_rise_next) * 1e9
let decision = rise_ns
if fall_ns > rise_ns
  let decision = fall_ns
end
echo "decision_rise_ns = $&rise_ns"
echo "decision_fall_ns = $&fall_ns"
echo "decision_ns = $&decision"
meas tran icmp avg i(VPROBE) from=22n to=62n
meas tran itrim avg i(VPROBET) from=22n to=62n
let iq = icmp * 1e6
let iq_trim = itrim * 1e6
echo "iq_ua = $&iq"
echo "iq_trim_ua = $&iq_trim"
meas tran ref_max max v(inp) from=22n to=62n
meas tran ref_min min v(inp) from=22n to=62n
meas tran ref_mean avg v(inp) from=22n to=62n
let kick = (ref_max - ref_min) * 1e3
let shift = (ref_mean - 0.9) * 1e3
echo "kick_mv = $&kick"
echo "vref_shift_mv = $&shift"

* NOISE ESTIMATE
* ngspice has no periodic noise analysis, so this is an estimate: the pair's input-referred
* density at 1 GHz over the noise bandwidth 1/(2 t_int) of an integration that ends when XP
* has fallen 0.4 V, about where the NMOS latch takes over.
meas tran xp_drop when v(xp)=$xp_volts fall=1 td=41n
let t_int = xp_drop - ckc_rise
let t_int_ns = t_int * 1e9
echo "integration_ns = $&t_int_ns"
set t_int_s = $&t_int
noise v(noise_xp, noise_xn) VNN lin 1 1e9 1e9
let density = inoise_spectrum * 1e9
let noise = inoise_spectrum * sqrt(1 / (2 * $t_int_s)) * 1e6
echo "noise_density_nv = $&density"
echo "noise_uv = $&noise"
.endc
.end
