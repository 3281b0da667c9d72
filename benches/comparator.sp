comparator and offset trim, block bench
.param ss=1 st=0 vc=0 sc=0 sstep=0.25m side=0 weight=0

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
* Two sources in series: a 21-step staircase about sc for the trip point,
* then 1 mV either side of it for the decision time.
VBASE out_base 0 0.9
VSTAIR out_stair out_base PWL(
+ 0 {ss*(sc + sstep*(-10))}
+ 17.5n {ss*(sc + sstep*(-10))} 17.6n {ss*(sc + sstep*(-9))}
+ 27.5n {ss*(sc + sstep*(-9))} 27.6n {ss*(sc + sstep*(-8))}
+ 37.5n {ss*(sc + sstep*(-8))} 37.6n {ss*(sc + sstep*(-7))}
+ 47.5n {ss*(sc + sstep*(-7))} 47.6n {ss*(sc + sstep*(-6))}
+ 57.5n {ss*(sc + sstep*(-6))} 57.6n {ss*(sc + sstep*(-5))}
+ 67.5n {ss*(sc + sstep*(-5))} 67.6n {ss*(sc + sstep*(-4))}
+ 77.5n {ss*(sc + sstep*(-4))} 77.6n {ss*(sc + sstep*(-3))}
+ 87.5n {ss*(sc + sstep*(-3))} 87.6n {ss*(sc + sstep*(-2))}
+ 97.5n {ss*(sc + sstep*(-2))} 97.6n {ss*(sc + sstep*(-1))}
+ 107.5n {ss*(sc + sstep*(-1))} 107.6n {ss*(sc + sstep*(0))}
+ 117.5n {ss*(sc + sstep*(0))} 117.6n {ss*(sc + sstep*(1))}
+ 127.5n {ss*(sc + sstep*(1))} 127.6n {ss*(sc + sstep*(2))}
+ 137.5n {ss*(sc + sstep*(2))} 137.6n {ss*(sc + sstep*(3))}
+ 147.5n {ss*(sc + sstep*(3))} 147.6n {ss*(sc + sstep*(4))}
+ 157.5n {ss*(sc + sstep*(4))} 157.6n {ss*(sc + sstep*(5))}
+ 167.5n {ss*(sc + sstep*(5))} 167.6n {ss*(sc + sstep*(6))}
+ 177.5n {ss*(sc + sstep*(6))} 177.6n {ss*(sc + sstep*(7))}
+ 187.5n {ss*(sc + sstep*(7))} 187.6n {ss*(sc + sstep*(8))}
+ 197.5n {ss*(sc + sstep*(8))} 197.6n {ss*(sc + sstep*(9))}
+ 207.5n {ss*(sc + sstep*(9))} 207.6n {ss*(sc + sstep*(10))})
VTOGGLE out_source out_stair PWL(
+ 0 {st*(vc-1m)}
+ 7.5n {st*(vc-1m)} 7.6n {st*(vc+1m)}
+ 17.5n {st*(vc+1m)} 17.6n {st*(vc-1m)}
+ 27.5n {st*(vc-1m)} 27.6n {st*(vc+1m)}
+ 37.5n {st*(vc+1m)} 37.6n {st*(vc-1m)}
+ 47.5n {st*(vc-1m)} 47.6n {st*(vc+1m)}
+ 57.5n {st*(vc+1m)} 57.6n {st*(vc-1m)}
+ 67.5n {st*(vc-1m)} 67.6n {st*(vc+1m)})
ROUT out_source inn 1
XLOAD inn 0 cap_cmim w=816u l=816u

* BLOCKS UNDER TEST
VPROBE vin vin_comparator 0
XCMP vin_comparator 0 ckc inp inn dec decb xp xn comparator
VPROBET vin vin_trim 0
XTRIM vin_trim 0 xp xn trim4 trim3 trim2 trim1 trim0 offset_trim
VT4 trim4_source 0 {vdd*side}
VTW trim_weight 0 {vdd*weight}
RT4 trim4_source trim4 1k
RT3 trim_weight trim3 1k
RT2 trim_weight trim2 1k
RT1 trim_weight trim1 1k
RT0 trim_weight trim0 1k

* NEXT STAGES
* DEC feeds the decision and TEST registers, CKD their clocks and the state
* clock's delay cell, each with the wire of the core.
RRESET vin reset_release 1k
XDECISION decision decision_n ckd dec reset_release vin 0 sg13g2_dfrbp_2
XREG test ckd dec reset_release vin 0 sg13g2_dfrbpq_1
XSTATE state_delayed ckd vin 0 sg13g2_dlygate4sd3_1
XWDEC dec 0 cparasitic C=10f
XWCKD ckd 0 cparasitic C=25f

* NOISE REPLICA
.include comparator_noise.spice

* The kit's MOS stalled one staircase at ss_cold with the default tolerance.
.option reltol=1e-4

.control
set num_threads=1
let half = 0
let supply = 0

* TRIP POINT AND DECISION AT EACH TRIM CODE
* Codes 0, +15 and -15 in turn. For each, a 5 mV staircase places the trip point
* within about 2.5 mV and a 0.5 mV staircase about it within 0.25 mV. DEC is averaged
* over the 21 decision slots, each from 1.5 ns after a CLK rise, so the count of
* ones places the trip point. The first slot must read 1 and the last 0; if not,
* the trip point lies outside the staircase and the run ends on an undefined vector.
let dec_margin = 1e9
let decision = 0
let code_index = 0
foreach side_value 0 1 0
  let code_index = code_index + 1
  let weight_value = 1
  if code_index = 1
    let weight_value = 0
  end
  alterparam side = $side_value
  alterparam weight = $&weight_value
  let centre = 0
  foreach step_value 5m 0.5m
    alterparam ss = 1
    alterparam st = 0
    alterparam sc = $&centre
    alterparam sstep = $step_value
    reset
    tran 0.2n 224n
    meas tran dec_mean avg v(dec) from=13.5n to=223.5n
    meas tran supply avg v(vin) from=13.5n to=223.5n
    meas tran dec_first find v(dec) at=20n
    meas tran dec_last find v(dec) at=220n
    let ones = 21 * dec_mean / supply
    let centre = centre + $step_value * (ones - 10.5)
    if dec_first < supply / 2
      let centre = trip_point_below_the_staircase
    end
    if dec_last > supply / 2
      let centre = trip_point_above_the_staircase
    end
  end
  let trip_mv = centre * 1e3
  if code_index = 1
    let offset = trip_mv
    echo "offset_mv = $&trip_mv"
    meas tran icmp_steady avg i(VPROBE) from=22n to=52n
    let iq_steady = icmp_steady * 1e6
    echo "iq_steady_ua = $&iq_steady"
  end
  if code_index = 2
    echo "trip_plus15_mv = $&trip_mv"
  end
  if code_index = 3
    echo "trip_minus15_mv = $&trip_mv"
  end

  * 1 mV either side of the trip point, so DEC toggles every period: the worst
  * case for the latch current.
  let half = supply / 2
  set half_volts = $&half
  let high_level = supply * 0.9
  let low_level = supply * 0.1
  set high_volts = $&high_level
  set low_volts = $&low_level
  alterparam ss = 0
  alterparam st = 1
  alterparam vc = $&centre
  reset
  tran 0.2n 77n
  meas tran ckc_rise when v(ckc)=$half_volts rise=1 td=41n
  meas tran dec_rise when v(dec)=$half_volts rise=1 td=41n
  meas tran dec_high when v(dec)=$high_volts rise=1 td=41n
  meas tran ckd_rise when v(ckd)=$half_volts rise=1 td=41n
  meas tran ckc_rise_next when v(ckc)=$half_volts rise=1 td=51n
  meas tran dec_fall when v(dec)=$half_volts fall=1 td=51n
  meas tran dec_low when v(dec)=$low_volts fall=1 td=51n
  meas tran ckd_rise_next when v(ckd)=$half_volts rise=1 td=51n
  let rise_ns = (dec_rise - ckc_rise) * 1e9
  let fall_ns = (dec_fall - ckc_rise_next) * 1e9
  if rise_ns > decision
    let decision = rise_ns
  end
  if fall_ns > decision
    let decision = fall_ns
  end
  let margin_rise = (ckd_rise - dec_high) * 1e9
  let margin_fall = (ckd_rise_next - dec_low) * 1e9
  if margin_rise < dec_margin
    let dec_margin = margin_rise
  end
  if margin_fall < dec_margin
    let dec_margin = margin_fall
  end
  if code_index = 1
    echo "decision_rise_ns = $&rise_ns"
    echo "decision_fall_ns = $&fall_ns"
    meas tran icmp avg i(VPROBE) from=22n to=62n
    meas tran itrim avg i(VPROBET) from=22n to=62n
    let iq = icmp * 1e6
    let iq_trim = itrim * 1e6
    echo "iq_ua = $&iq"
    echo "iq_trim_ua = $&iq_trim"

    * VREF KICK
    * INP over the decision, from the CKC rise to DEC settled, against its
    * value just before the CKC rise.
    meas tran ref_before find v(inp) at=41.9n
    meas tran ref_max max v(inp) from=41.9n to=43n
    meas tran ref_min min v(inp) from=41.9n to=43n
    meas tran ref_mean avg v(inp) from=22n to=62n
    let kick_up = ref_max - ref_before
    let kick_down = ref_before - ref_min
    let kick = kick_up * 1e3
    if kick_down > kick_up
      let kick = kick_down * 1e3
    end
    let shift = (ref_mean - 0.9) * 1e3
    echo "kick_mv = $&kick"
    echo "vref_shift_mv = $&shift"

    * NOISE ESTIMATE
    * ngspice has no periodic noise analysis, so this is an estimate: the pair's input-referred
    * density at 1 GHz over the noise bandwidth 1/(2 t_int) of an integration that ends when XP
    * has fallen 0.4 V, about where the NMOS latch takes over.
    let xp_level = supply - 0.4
    set xp_volts = $&xp_level
    meas tran xp_drop when v(xp)=$xp_volts fall=1 td=41n
    let t_int = xp_drop - ckc_rise
    let t_int_ns = t_int * 1e9
    echo "integration_ns = $&t_int_ns"
    set t_int_s = $&t_int
  end
end
echo "decision_ns = $&decision"
echo "dec_margin_ns = $&dec_margin"
noise v(noise_xp, noise_xn) VNN lin 1 1e9 1e9
let density = inoise_spectrum * 1e9
let noise = inoise_spectrum * sqrt(1 / (2 * $t_int_s)) * 1e6
echo "noise_density_nv = $&density"
echo "noise_uv = $&noise"
.endc
.end
