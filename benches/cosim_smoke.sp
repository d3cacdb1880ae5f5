adc_ctrl through d_cosim, one conversion from a recorded decision waveform

* Sources
vclk clk_src 0 pulse(0 {vddd} 49.9n 0.2n 0.2n 49.8n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 119.9n 0 120.1n {vddd})
rrst rst_src rst_n 50
vstart start_src 0 pwl(0 0 119.9n 0 120.1n {vddd} 5699.9n {vddd} 5700.1n 0)
rstart start_src start 50

* Decisions of a behavioural conversion of 2630.5 LSB
adec %v([dec_src]) dec_wave
.model dec_wave filesource (file="$ROOT/tests/cases/logic_dec_2630.txt" amploffset=[0] amplscale=[{vddd/1.2}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
rdec dec_src dec 50

* Logic under test
ain [clk rst_n start dec] [d_clk d_rst_n d_start d_dec] to_logic
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p

actrl [d_clk d_rst_n d_start d_dec]
+ [d_colrst d_sh d_az d_strobe d_pixrst d_pixsel d_sel_n16 d_sel_n15
+ d_sel_n14 d_sel_n13 d_sel_n12 d_sel_n11 d_sel_n10 d_sel_n9 d_sel_n8 d_sel_n7
+ d_sel_n6 d_sel_n5 d_sel_n4 d_sel_n3 d_sel_n2 d_sel_n1 d_sel_n0 d_sel_t16
+ d_sel_t15 d_sel_t14 d_sel_t13 d_sel_t12 d_sel_t11 d_sel_t10 d_sel_t9 d_sel_t8
+ d_sel_t7 d_sel_t6 d_sel_t5 d_sel_t4 d_sel_t3 d_sel_t2 d_sel_t1 d_sel_t0
+ d_tap_g15 d_tap_g14 d_tap_g13 d_tap_g12 d_tap_g11 d_tap_g10 d_tap_g9 d_tap_g8
+ d_tap_g7 d_tap_g6 d_tap_g5 d_tap_g4 d_tap_g3 d_tap_g2 d_tap_g1 d_tap_g0
+ d_tap_u15 d_tap_u14 d_tap_u13 d_tap_u12 d_tap_u11 d_tap_u10 d_tap_u9 d_tap_u8
+ d_tap_u7 d_tap_u6 d_tap_u5 d_tap_u4 d_tap_u3 d_tap_u2 d_tap_u1 d_tap_u0
+ d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4
+ d_code3 d_code2 d_code1 d_code0 d_valid d_clamp] adc_ctrl
.model adc_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/adc_ctrl.vvp"]

aout [d_colrst d_sh d_az d_strobe d_pixrst d_pixsel d_sel_n16 d_sel_n15
+ d_sel_n14 d_sel_n13 d_sel_n12 d_sel_n11 d_sel_n10 d_sel_n9 d_sel_n8 d_sel_n7
+ d_sel_n6 d_sel_n5 d_sel_n4 d_sel_n3 d_sel_n2 d_sel_n1 d_sel_n0 d_sel_t16
+ d_sel_t15 d_sel_t14 d_sel_t13 d_sel_t12 d_sel_t11 d_sel_t10 d_sel_t9 d_sel_t8
+ d_sel_t7 d_sel_t6 d_sel_t5 d_sel_t4 d_sel_t3 d_sel_t2 d_sel_t1 d_sel_t0
+ d_tap_g15 d_tap_g14 d_tap_g13 d_tap_g12 d_tap_g11 d_tap_g10 d_tap_g9 d_tap_g8
+ d_tap_g7 d_tap_g6 d_tap_g5 d_tap_g4 d_tap_g3 d_tap_g2 d_tap_g1 d_tap_g0
+ d_tap_u15 d_tap_u14 d_tap_u13 d_tap_u12 d_tap_u11 d_tap_u10 d_tap_u9 d_tap_u8
+ d_tap_u7 d_tap_u6 d_tap_u5 d_tap_u4 d_tap_u3 d_tap_u2 d_tap_u1 d_tap_u0
+ d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4
+ d_code3 d_code2 d_code1 d_code0 d_valid d_clamp]
+ [colrst sh az strobe pixrst pixsel sel_n16 sel_n15
+ sel_n14 sel_n13 sel_n12 sel_n11 sel_n10 sel_n9 sel_n8 sel_n7
+ sel_n6 sel_n5 sel_n4 sel_n3 sel_n2 sel_n1 sel_n0 sel_t16
+ sel_t15 sel_t14 sel_t13 sel_t12 sel_t11 sel_t10 sel_t9 sel_t8
+ sel_t7 sel_t6 sel_t5 sel_t4 sel_t3 sel_t2 sel_t1 sel_t0
+ tap_g15 tap_g14 tap_g13 tap_g12 tap_g11 tap_g10 tap_g9 tap_g8
+ tap_g7 tap_g6 tap_g5 tap_g4 tap_g3 tap_g2 tap_g1 tap_g0
+ tap_u15 tap_u14 tap_u13 tap_u12 tap_u11 tap_u10 tap_u9 tap_u8
+ tap_u7 tap_u6 tap_u5 tap_u4 tap_u3 tap_u2 tap_u1 tap_u0
+ code11 code10 code9 code8 code7 code6 code5 code4
+ code3 code2 code1 code0 valid clamp] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=0.3n t_fall=0.3n

.option noinit

.control
save clk dec strobe sh valid code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
tran 1n 6u

* Check that valid came with the load edge at 5750 ns
let high = vecmax(v(clk))
let half = high / 2
let valid_at = 0
meas tran valid_at when v(valid)=$&half rise=1
if valid_at < 5.74e-6 or valid_at > 5.77e-6
  echo "valid not asserted at the load edge"
  quit 1
end

* Read the code at the end of the run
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
.endc

.end
