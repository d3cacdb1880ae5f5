adc_ctrl cell netlist, logic power over one conversion

.include $ROOT/build/synth/adc_ctrl.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supply and inputs
vsupply vddd 0 {vddd}
vclk clk_src 0 pulse(0 {vddd} 49.9n 0.2n 0.2n 49.8n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 119.9n 0 120.1n {vddd})
rrst rst_src rst_n 50
vstart start_src 0 pwl(0 0 119.9n 0 120.1n {vddd} 5699.9n {vddd} 5700.1n 0)
rstart start_src start 50

* Decisions of a conversion of 2630.5 LSB. A plain PWL source is written by
* make logic-spice. An XSPICE file source sets trtol to 1, which slowed the
* run and stopped it at 550 ns with a timestep too small.
.include $ROOT/build/logic/logic_dec.inc
rdec dec_src dec 50

* Logic under test
xlogic clk rst_n start dec colrst sh az strobe
+ pixrst pixsel sel_n16 sel_n15 sel_n14 sel_n13 sel_n12 sel_n11
+ sel_n10 sel_n9 sel_n8 sel_n7 sel_n6 sel_n5 sel_n4 sel_n3
+ sel_n2 sel_n1 sel_n0 sel_t16 sel_t15 sel_t14 sel_t13 sel_t12
+ sel_t11 sel_t10 sel_t9 sel_t8 sel_t7 sel_t6 sel_t5 sel_t4
+ sel_t3 sel_t2 sel_t1 sel_t0 tap_g15 tap_g14 tap_g13 tap_g12
+ tap_g11 tap_g10 tap_g9 tap_g8 tap_g7 tap_g6 tap_g5 tap_g4
+ tap_g3 tap_g2 tap_g1 tap_g0 tap_u15 tap_u14 tap_u13 tap_u12
+ tap_u11 tap_u10 tap_u9 tap_u8 tap_u7 tap_u6 tap_u5 tap_u4
+ tap_u3 tap_u2 tap_u1 tap_u0 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0
+ valid clamp vddd 0
+ adc_ctrl

* Level shifter inputs, about 5 fF each
cl_colrst colrst 0 5f
cl_sh sh 0 5f
cl_az az 0 5f
cl_strobe strobe 0 5f
cl_pixrst pixrst 0 5f
cl_pixsel pixsel 0 5f
cl_sel_n16 sel_n16 0 5f
cl_sel_n15 sel_n15 0 5f
cl_sel_n14 sel_n14 0 5f
cl_sel_n13 sel_n13 0 5f
cl_sel_n12 sel_n12 0 5f
cl_sel_n11 sel_n11 0 5f
cl_sel_n10 sel_n10 0 5f
cl_sel_n9 sel_n9 0 5f
cl_sel_n8 sel_n8 0 5f
cl_sel_n7 sel_n7 0 5f
cl_sel_n6 sel_n6 0 5f
cl_sel_n5 sel_n5 0 5f
cl_sel_n4 sel_n4 0 5f
cl_sel_n3 sel_n3 0 5f
cl_sel_n2 sel_n2 0 5f
cl_sel_n1 sel_n1 0 5f
cl_sel_n0 sel_n0 0 5f
cl_sel_t16 sel_t16 0 5f
cl_sel_t15 sel_t15 0 5f
cl_sel_t14 sel_t14 0 5f
cl_sel_t13 sel_t13 0 5f
cl_sel_t12 sel_t12 0 5f
cl_sel_t11 sel_t11 0 5f
cl_sel_t10 sel_t10 0 5f
cl_sel_t9 sel_t9 0 5f
cl_sel_t8 sel_t8 0 5f
cl_sel_t7 sel_t7 0 5f
cl_sel_t6 sel_t6 0 5f
cl_sel_t5 sel_t5 0 5f
cl_sel_t4 sel_t4 0 5f
cl_sel_t3 sel_t3 0 5f
cl_sel_t2 sel_t2 0 5f
cl_sel_t1 sel_t1 0 5f
cl_sel_t0 sel_t0 0 5f
cl_tap_g15 tap_g15 0 5f
cl_tap_g14 tap_g14 0 5f
cl_tap_g13 tap_g13 0 5f
cl_tap_g12 tap_g12 0 5f
cl_tap_g11 tap_g11 0 5f
cl_tap_g10 tap_g10 0 5f
cl_tap_g9 tap_g9 0 5f
cl_tap_g8 tap_g8 0 5f
cl_tap_g7 tap_g7 0 5f
cl_tap_g6 tap_g6 0 5f
cl_tap_g5 tap_g5 0 5f
cl_tap_g4 tap_g4 0 5f
cl_tap_g3 tap_g3 0 5f
cl_tap_g2 tap_g2 0 5f
cl_tap_g1 tap_g1 0 5f
cl_tap_g0 tap_g0 0 5f
cl_tap_u15 tap_u15 0 5f
cl_tap_u14 tap_u14 0 5f
cl_tap_u13 tap_u13 0 5f
cl_tap_u12 tap_u12 0 5f
cl_tap_u11 tap_u11 0 5f
cl_tap_u10 tap_u10 0 5f
cl_tap_u9 tap_u9 0 5f
cl_tap_u8 tap_u8 0 5f
cl_tap_u7 tap_u7 0 5f
cl_tap_u6 tap_u6 0 5f
cl_tap_u5 tap_u5 0 5f
cl_tap_u4 tap_u4 0 5f
cl_tap_u3 tap_u3 0 5f
cl_tap_u2 tap_u2 0 5f
cl_tap_u1 tap_u1 0 5f
cl_tap_u0 tap_u0 0 5f
cl_code11 code11 0 5f
cl_code10 code10 0 5f
cl_code9 code9 0 5f
cl_code8 code8 0 5f
cl_code7 code7 0 5f
cl_code6 code6 0 5f
cl_code5 code5 0 5f
cl_code4 code4 0 5f
cl_code3 code3 0 5f
cl_code2 code2 0 5f
cl_code1 code1 0 5f
cl_code0 code0 0 5f
cl_valid valid 0 5f
cl_clamp clamp 0 5f

* Integrate with trapezoids, so that the average of the supply current over
* the time points is the charge that the cells drew. Gear's charge between two
* points is not the trapezoid of their currents, and read 15 % low. Steps of
* 5 ns and more stopped some runs with a timestep too small at a clock edge.
.option noinit method=trap klu

.control
save vsupply#branch vddd clk code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
tran 2n 5.8u 0 2n
let last = length(time) - 1
if time[last] < 5.79u
  echo "logic power: transient ended early"
  quit 1
end

* Average supply power over the 56 cycles from 150 ns
let supply_current = 0
meas tran supply_current avg i(vsupply) from=150n to=5750n
if supply_current >= 0
  echo "logic power: supply current not measured"
  quit 1
end
let logic_power_uw = -supply_current * v(vddd)[last] * 1e6
if logic_power_uw <= 0
  echo "logic power not measured"
  quit 1
end

* Check the code held after the conversion
let high = vecmax(v(clk))
let last = length(time) - 1
let number = 0
let weight = 2048
foreach bit 11 10 9 8 7 6 5 4 3 2 1 0
  let level = v(code$bit)[last]
  if level > 0.1 * high and level < 0.9 * high
    echo "code bit $bit not at a rail"
    quit 1
  end
  if level > 0.5 * high
    let number = number + weight
  end
  let weight = weight / 2
end
echo "code = $&number"
if number <> 2630
  echo "cell netlist gave the wrong code"
  quit 1
end
echo "logic_power_uw = $&logic_power_uw"
.endc

.end
