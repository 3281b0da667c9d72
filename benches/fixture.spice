* SUPPLY AND REFERENCE
rvin vsupply vin 0.5
vref vref_source 0 0.9
rref vref_source vref 10k

* CLOCK, ENABLE AND TRIM PINS
vclk clk_pulse 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
bclk clk_source 0 v = time < t_clock_stop ? v(clk_pulse) : 0
rclk clk_source clk 1k
ven en_source 0 pwl(0 0 {t_enable} 0 {t_enable + 100p} {vdd} {t_disable} {vdd} {t_disable + 100p} 0)
ren en_source en 1k
.include trim_pins.spice

* MACRO
xdut vin 0 vref vout clk en trim4 trim3 trim2 trim1 trim0 test dldo_core

* LOADS
* The sink keeps its set current above about 0.2 V, as a mirror would, so VOUT
* at 0 V before enable does not pull the node below ground.
xload_cap vout 0 cap_cmim w=816.5u l=816.5u
bload vout 0 i = v(load_set) * tanh(max(v(vout), 0) / 0.05)
vbench vbench 0 {vdd}
xtest_load test_read test vbench 0 sg13g2_buf_1

* PROBES
bunits units 0 v = (v(xdut.on0) + v(xdut.on1) + v(xdut.on2) + v(xdut.on3) + v(xdut.on4) + v(xdut.on5)
+ + v(xdut.on6) + v(xdut.on7) + v(xdut.on8) + v(xdut.on9) + v(xdut.on10) + v(xdut.on11)
+ + v(xdut.on12) + v(xdut.on13) + v(xdut.on14) + v(xdut.on15) + v(xdut.on16) + v(xdut.on17)) / v(vin)
bdecision decision 0 v = v(test) / v(vin)
