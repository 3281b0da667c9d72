offset trim array alone, latch node capacitance at every signed code

* SUPPLIES
VVIN vin_source 0 {vdd}
RVIN vin_source vin 0.5
RVSS vss 0 0.5

* TRIM CODE
.param t4=0 t3=0 t2=0 t1=0 t0=0
VT4 trim4_source 0 {vdd*t4}
RT4 trim4_source trim4 1k
VT3 trim3_source 0 {vdd*t3}
RT3 trim3_source trim3 1k
VT2 trim2_source 0 {vdd*t2}
RT2 trim2_source trim2 1k
VT1 trim1_source 0 {vdd*t1}
RT1 trim1_source trim1 1k
VT0 trim0_source 0 {vdd*t0}
RT0 trim0_source trim0 1k

* LATCH NODES
* Both sit 0.2 V under VIN, where the latch evaluates. The small signal goes on
* one node at a time while the other is held by its own source.
.param axp=1 axn=0
VXP xp_source 0 DC {vdd-0.2} AC {axp}
RXP xp_source xp 1k
VXN xn_source 0 DC {vdd-0.2} AC {axn}
RXN xn_source xn 1k

XDUT vin vss xp xn trim4 trim3 trim2 trim1 trim0 offset_trim

.control
set num_threads=1

* CAPACITANCE PER SIGNED CODE
* Index 0 to 30 is the signed code -15 to +15, and index 31 repeats code 0
* with TRIM[4] high, the other encoding of an idle array.
let cxp = vector(32)
let cxn = vector(32)
let index = 0
while index < 32
  let code = index - 15
  let side = code > 0
  if index eq 31
    let code = 0
    let side = 1
  end
  let size = abs(code)
  let b0 = floor(size) - 2 * floor(size / 2)
  let b1 = floor(size / 2) - 2 * floor(size / 4)
  let b2 = floor(size / 4) - 2 * floor(size / 8)
  let b3 = floor(size / 8) - 2 * floor(size / 16)
  alterparam t4 = $&side
  alterparam t3 = $&b3
  alterparam t2 = $&b2
  alterparam t1 = $&b1
  alterparam t0 = $&b0

  alterparam axp = 1
  alterparam axn = 0
  reset
  ac lin 1 100meg 100meg
  let node = imag(-i(vxp) / v(xp)) / (2 * pi * 100e6)
  set acplot = $curplot
  setplot const
  let value = {$acplot}.node
  let cxp[index] = value

  alterparam axp = 0
  alterparam axn = 1
  reset
  ac lin 1 100meg 100meg
  let node = imag(-i(vxn) / v(xn)) / (2 * pi * 100e6)
  set acplot = $curplot
  setplot const
  let value = {$acplot}.node
  let cxn[index] = value
  let index = index + 1
end

* FIGURES
* The trip point follows CXN - CXP, so it must rise by a positive step at
* every code.
let trim = (cxn - cxp) * 1e15
let steps = trim[1,30] - trim[0,29]
let idle_xp_ff = cxp[15] * 1e15
let idle_xn_ff = cxn[15] * 1e15
let zero_low = abs(trim[15])
let zero_high = abs(trim[31])
let imbalance_ff = (zero_low + zero_high + abs(zero_low - zero_high)) / 2
let unit_step_ff = trim[16] - trim[15]
let least_step_ff = vecmin(steps)
let largest_step_ff = vecmax(steps)
let range_ff = trim[30] - trim[0]
print idle_xp_ff
print idle_xn_ff
print imbalance_ff
print unit_step_ff
print least_step_ff
print largest_step_ff
print range_ff
.endc
.end
