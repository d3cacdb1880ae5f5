adc_ctrl cell netlist, logic power over one conversion

.include $ROOT/build/synth/adc_ctrl.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supply and inputs
vsupply vddd 0 {vddd}
* Clock of 100 ns with 0.2 ns edges, written as corners. A PULSE source
* stopped runs with steps above 2 ns at the start of a rising edge. The first
* edge is the conversion's own at 150 ns, because reset holds every flop
* before it and each edge costs about 23 time points.
vclk clk_src 0 pwl(0 0
+ 149.9n 0 150.1n {vddd} 199.9n {vddd} 200.1n 0
+ 249.9n 0 250.1n {vddd} 299.9n {vddd} 300.1n 0
+ 349.9n 0 350.1n {vddd} 399.9n {vddd} 400.1n 0
+ 449.9n 0 450.1n {vddd} 499.9n {vddd} 500.1n 0
+ 549.9n 0 550.1n {vddd} 599.9n {vddd} 600.1n 0
+ 649.9n 0 650.1n {vddd} 699.9n {vddd} 700.1n 0
+ 749.9n 0 750.1n {vddd} 799.9n {vddd} 800.1n 0
+ 849.9n 0 850.1n {vddd} 899.9n {vddd} 900.1n 0
+ 949.9n 0 950.1n {vddd} 999.9n {vddd} 1000.1n 0
+ 1049.9n 0 1050.1n {vddd} 1099.9n {vddd} 1100.1n 0
+ 1149.9n 0 1150.1n {vddd} 1199.9n {vddd} 1200.1n 0
+ 1249.9n 0 1250.1n {vddd} 1299.9n {vddd} 1300.1n 0
+ 1349.9n 0 1350.1n {vddd} 1399.9n {vddd} 1400.1n 0
+ 1449.9n 0 1450.1n {vddd} 1499.9n {vddd} 1500.1n 0
+ 1549.9n 0 1550.1n {vddd} 1599.9n {vddd} 1600.1n 0
+ 1649.9n 0 1650.1n {vddd} 1699.9n {vddd} 1700.1n 0
+ 1749.9n 0 1750.1n {vddd} 1799.9n {vddd} 1800.1n 0
+ 1849.9n 0 1850.1n {vddd} 1899.9n {vddd} 1900.1n 0
+ 1949.9n 0 1950.1n {vddd} 1999.9n {vddd} 2000.1n 0
+ 2049.9n 0 2050.1n {vddd} 2099.9n {vddd} 2100.1n 0
+ 2149.9n 0 2150.1n {vddd} 2199.9n {vddd} 2200.1n 0
+ 2249.9n 0 2250.1n {vddd} 2299.9n {vddd} 2300.1n 0
+ 2349.9n 0 2350.1n {vddd} 2399.9n {vddd} 2400.1n 0
+ 2449.9n 0 2450.1n {vddd} 2499.9n {vddd} 2500.1n 0
+ 2549.9n 0 2550.1n {vddd} 2599.9n {vddd} 2600.1n 0
+ 2649.9n 0 2650.1n {vddd} 2699.9n {vddd} 2700.1n 0
+ 2749.9n 0 2750.1n {vddd} 2799.9n {vddd} 2800.1n 0
+ 2849.9n 0 2850.1n {vddd} 2899.9n {vddd} 2900.1n 0
+ 2949.9n 0 2950.1n {vddd} 2999.9n {vddd} 3000.1n 0
+ 3049.9n 0 3050.1n {vddd} 3099.9n {vddd} 3100.1n 0
+ 3149.9n 0 3150.1n {vddd} 3199.9n {vddd} 3200.1n 0
+ 3249.9n 0 3250.1n {vddd} 3299.9n {vddd} 3300.1n 0
+ 3349.9n 0 3350.1n {vddd} 3399.9n {vddd} 3400.1n 0
+ 3449.9n 0 3450.1n {vddd} 3499.9n {vddd} 3500.1n 0
+ 3549.9n 0 3550.1n {vddd} 3599.9n {vddd} 3600.1n 0
+ 3649.9n 0 3650.1n {vddd} 3699.9n {vddd} 3700.1n 0
+ 3749.9n 0 3750.1n {vddd} 3799.9n {vddd} 3800.1n 0
+ 3849.9n 0 3850.1n {vddd} 3899.9n {vddd} 3900.1n 0
+ 3949.9n 0 3950.1n {vddd} 3999.9n {vddd} 4000.1n 0
+ 4049.9n 0 4050.1n {vddd} 4099.9n {vddd} 4100.1n 0
+ 4149.9n 0 4150.1n {vddd} 4199.9n {vddd} 4200.1n 0
+ 4249.9n 0 4250.1n {vddd} 4299.9n {vddd} 4300.1n 0
+ 4349.9n 0 4350.1n {vddd} 4399.9n {vddd} 4400.1n 0
+ 4449.9n 0 4450.1n {vddd} 4499.9n {vddd} 4500.1n 0
+ 4549.9n 0 4550.1n {vddd} 4599.9n {vddd} 4600.1n 0
+ 4649.9n 0 4650.1n {vddd} 4699.9n {vddd} 4700.1n 0
+ 4749.9n 0 4750.1n {vddd} 4799.9n {vddd} 4800.1n 0
+ 4849.9n 0 4850.1n {vddd} 4899.9n {vddd} 4900.1n 0
+ 4949.9n 0 4950.1n {vddd} 4999.9n {vddd} 5000.1n 0
+ 5049.9n 0 5050.1n {vddd} 5099.9n {vddd} 5100.1n 0
+ 5149.9n 0 5150.1n {vddd} 5199.9n {vddd} 5200.1n 0
+ 5249.9n 0 5250.1n {vddd} 5299.9n {vddd} 5300.1n 0
+ 5349.9n 0 5350.1n {vddd} 5399.9n {vddd} 5400.1n 0
+ 5449.9n 0 5450.1n {vddd} 5499.9n {vddd} 5500.1n 0
+ 5549.9n 0 5550.1n {vddd} 5599.9n {vddd} 5600.1n 0
+ 5649.9n 0 5650.1n {vddd} 5699.9n {vddd} 5700.1n 0
+ 5749.9n 0 5750.1n {vddd} 5799.9n {vddd} 5800.1n 0)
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

* Charge drawn from VDDD, 1 V for each nC. The capacitor follows the same
* integration formula as the cells' own charges, so the reading does not
* depend on how the current is averaged between time points. How finely each
* edge is resolved still moves the charge by about 2 %.
fcharge charge 0 vsupply 1e-3
ccharge charge 0 1p
rcharge charge 0 1e15
.ic v(charge)=0

* Time points at the ends of the window
vwindow window 0 pwl(0 0 150n 0 5750n 0)

* Steps grow up to 50 ns between the edges. Plain trapezoids rang after each
* rising edge (CLK and the supply current changed sign at every point) and
* stopped runs with a timestep too small, so xmu 0.4 damps them. Gear read
* 2 to 3 % more charge than trapezoids at 2 ns steps, and took more points.
* The direct operating point fails on the cells' noise nodes, and source
* stepping (gminsteps=0) finds it in less than half the iterations of gmin
* stepping.
.option noinit method=trap xmu=0.4 klu gminsteps=0

.control
save charge vddd code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
tran 2n 5.8u 0 50n
let last = length(time) - 1
if time[last] < 5.79u
  echo "logic power: transient ended early"
  quit 1
end

* Average supply power over the 56 cycles from 150 ns
let charge_start = 0
let charge_end = 0
meas tran charge_start find v(charge) at=150n
meas tran charge_end find v(charge) at=5750n
let logic_power_uw = (charge_end - charge_start) * 1e-9 / 5.6u * v(vddd)[last] * 1e6
if logic_power_uw <= 0
  echo "logic power not measured"
  quit 1
end

* Check the code held after the conversion
let high = v(vddd)[last]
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
