comparator alone, decision time at 1 mV overdrive
.param ss=1 sc=0 sstep=2m vc=0

* SUPPLY AND CLOCK
* CKC comes from a kit inverter of about the clock buffer's drive, so its edge
* into the comparator's own load is close to the real one.
VVIN vin_source 0 {vdd}
RVIN vin_source vin 0.5
VCLK clk_source 0 PULSE({vdd} 0 2n 100p 100p 4.9n 10n)
RCLK clk_source clk_bar 1k
XDRIVER ckc clk_bar vin 0 sg13g2_inv_8
XWCKC ckc 0 cparasitic C=8f

* REFERENCE
VREF vref_source 0 0.9
RREF vref_source inp 10k

* INN
* A 21-step staircase about sc places the trip point, then INN steps 1 mV
* either side of it at each period so DEC toggles.
VBASE inn_base 0 0.9
VSTAIR inn_stair inn_base PWL(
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
VTOGGLE inn_source inn_stair PWL(
+ 0 {(1-ss)*(vc-1m)}
+ 7.5n {(1-ss)*(vc-1m)} 7.6n {(1-ss)*(vc+1m)}
+ 17.5n {(1-ss)*(vc+1m)} 17.6n {(1-ss)*(vc-1m)}
+ 27.5n {(1-ss)*(vc-1m)} 27.6n {(1-ss)*(vc+1m)}
+ 37.5n {(1-ss)*(vc+1m)} 37.6n {(1-ss)*(vc-1m)}
+ 47.5n {(1-ss)*(vc-1m)} 47.6n {(1-ss)*(vc+1m)})
RINN inn_source inn 1

VPROBE vin vin_comparator 0
XCMP vin_comparator 0 ckc inp inn dec decb xp xn comparator

* DEC AND DECB LOADS
* DEC drives the D inputs of the decision and TEST registers and the wire of
* the core, about 10 fF in all.
RRESET vin reset_release 1k
XDECISION decision decision_n held_clock dec reset_release vin 0 sg13g2_dfrbp_2
XTEST test held_clock dec reset_release vin 0 sg13g2_dfrbpq_1
VHELD held_clock 0 0
XWDEC dec 0 cparasitic C=7f
XWDECB decb 0 cparasitic C=3f

.option reltol=1e-4

.control
set num_threads=1

* TRIP POINT
* Coarse 2 mV and fine 0.2 mV staircases. Each slot reads DEC 1.5 ns after the
* CLK rise, and the count of ones places the trip point.
let centre = 0
foreach step_value 2m 0.2m
  alterparam ss = 1
  alterparam sc = $&centre
  alterparam sstep = $step_value
  reset
  tran 0.1n 224n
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
let offset_mv = centre * 1e3
echo "offset_mv = $&offset_mv"

* DECISION
* INN is 1 mV below the trip point from 17.6 ns to 27.5 ns and 1 mV above it
* on either side, so DEC rises after the CKC edge at 22 ns and falls after the
* one at 32 ns. Settled is 90 % of
* the supply for a rise and 10 % for a fall.
let half = supply / 2
let high_level = supply * 0.9
let low_level = supply * 0.1
set half_volts = $&half
set high_volts = $&high_level
set low_volts = $&low_level
alterparam ss = 0
alterparam vc = $&centre
reset
tran 0.02n 54n
meas tran ckc_rise when v(ckc)=$half_volts rise=1 td=21n
meas tran dec_high when v(dec)=$high_volts rise=1 td=21n
meas tran ckc_rise_next when v(ckc)=$half_volts rise=1 td=31n
meas tran dec_low when v(dec)=$low_volts fall=1 td=31n
let rise_ns = (dec_high - ckc_rise) * 1e9
let fall_ns = (dec_low - ckc_rise_next) * 1e9
let decision_ns = rise_ns
if fall_ns > rise_ns
  let decision_ns = fall_ns
end
echo "decision_rise_ns = $&rise_ns"
echo "decision_fall_ns = $&fall_ns"
echo "decision_ns = $&decision_ns"

* CKC EDGE AND KICK
meas tran ckc_10 when v(ckc)=$low_volts rise=1 td=21n
meas tran ckc_90 when v(ckc)=$high_volts rise=1 td=21n
let ckc_edge_ps = (ckc_90 - ckc_10) * 1e12
echo "ckc_edge_ps = $&ckc_edge_ps"
meas tran ref_before find v(inp) at=21.9n
meas tran ref_max max v(inp) from=21.9n to=23n
meas tran ref_min min v(inp) from=21.9n to=23n
let kick_mv = (ref_max - ref_before) * 1e3
if ref_before - ref_min > ref_max - ref_before
  let kick_mv = (ref_before - ref_min) * 1e3
end
echo "kick_mv = $&kick_mv"
meas tran comparator_current avg i(VPROBE) from=22n to=42n
let current_ua = comparator_current * 1e6
echo "current_ua = $&current_ua"
.endc
.end
