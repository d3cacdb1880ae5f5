* kisrampcolumn conversion bench circuit

.include $ROOT/spice/kisrampcolumn.spice
.include $ROOT/benches/bench_pixel.spice
.include $ROOT/benches/vrefp.inc

* judged code
.param code=2048
.param lsb={1.0/4096}
.param col_reset_target=1.6
.param delta_judged={(code + 0.5) * lsb}

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vdda_bench vdda_bench 0 {vdd}
vddd_bench vddd_bench 0 {vddd}
vrefp_source vrefp_source 0 {vrefp}
rrefp vrefp_source vrefp 5
crefp vrefp 0 10n
vrefn_source vrefn_source 0 0
rrefn vrefn_source vrefn 5
crefn vrefn 0 10n
iref vdda iref 2u

* clock, reset and start
* The conversion starts at the rising edge of 150 ns and loads its code at 5.75 us.
vclk clk_source 0 pulse(0 {vddd} 49.9n 0.2n 0.2n 49.8n 100n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 119.9n 0 120.1n {vddd})
rrst rst_source rst_n 50
rstart rst_n start 50

* state left by the previous conversion
* The run starts from zero with every bottom plate on VREFN. A and INP start
* one full-scale step below the previous reset level and the auto-zero level,
* so once the plates return to VREFP, A sits at the previous reset level and
* INP at its auto-zero level. That is the state a conversion of code 0
* leaves, and it gives INP the deepest kick when COLRST then discharges A.
* The reference decoupling starts charged, so that its charging current stays
* out of the power figure.
.param inp_start=0.3
.ic v(xdut.a)={col_reset_target - 1.0} v(xdut.xcomparator.inp)={inp_start} v(xdut.xcomparator.inn)=1.3 v(vrefp)={vrefp}

* column line and its pixel
* The select driver and the replicas below are bench circuits on
* their own supplies, so that supply currents belong to the converter.
ccol col 0 2p
xpixel vdda 0 gate pixsel_h col bench_pixel
xls_pixsel vdda_bench vddd_bench 0 pixsel pixsel_h pixsel_hb switch_driver

* pixel levels from replicas held at the target column levels
* Each replica gate is an integrator on 1 pF, so the loop is first order with a
* time constant of about 6 ns and settles long before the pixel is selected at
* 200 ns. The judged difference is the operating point of the same pixel and sink.
vtarget_reset target_reset 0 {col_reset_target}
vtarget_judged target_judged 0 {col_reset_target - delta_judged}
bservo_reset 0 gate_reset i = 2e-4*(v(target_reset) - v(col_replica_reset))
bservo_judged 0 gate_judged i = 2e-4*(v(target_judged) - v(col_replica_judged))
cservo_reset gate_reset 0 1p
cservo_judged gate_judged 0 1p
xreplica_reset vdda_bench 0 gate_reset vdda_bench col_replica_reset bench_pixel
xreplica_judged vdda_bench 0 gate_judged vdda_bench col_replica_judged bench_pixel
xsink_reset vdda_bench 0 iref_reset col_replica_reset ibp_reset vbc_reset bias
xsink_judged vdda_bench 0 iref_judged col_replica_judged ibp_judged vbc_judged bias
iref_reset vdda_bench iref_reset 2u
iref_judged vdda_bench iref_judged 2u

* pixel gate drive, 10 kOhm with 5 ns edges
bgate gate_drive 0 v = v(gate_judged)*(1-v(pixrst)/{vddd}) + v(gate_reset)*v(pixrst)/{vddd}
rgate gate_drive gate 10k

* converter
xdut col vrefp vrefn iref vdda 0 vddd 0 colrst sh az strobe clamp
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 sel_n16
+ sel_t0 sel_t1 sel_t2 sel_t3 sel_t4 sel_t5 sel_t6 sel_t7 sel_t8 sel_t9 sel_t10 sel_t11 sel_t12 sel_t13 sel_t14 sel_t15 sel_t16
+ tap_g0 tap_g1 tap_g2 tap_g3 tap_g4 tap_g5 tap_g6 tap_g7 tap_g8 tap_g9 tap_g10 tap_g11 tap_g12 tap_g13 tap_g14 tap_g15
+ tap_u0 tap_u1 tap_u2 tap_u3 tap_u4 tap_u5 tap_u6 tap_u7 tap_u8 tap_u9 tap_u10 tap_u11 tap_u12 tap_u13 tap_u14 tap_u15
+ dec kisrampcolumn

* conversion control
ain [clk rst_n start dec] [d_clk d_rst_n d_start d_dec] to_logic
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p

actrl [d_clk d_rst_n d_start d_dec]
+ [
+ d_colrst d_sh d_az d_strobe d_pixrst d_pixsel d_sel_n16 d_sel_n15
+ d_sel_n14 d_sel_n13 d_sel_n12 d_sel_n11 d_sel_n10 d_sel_n9 d_sel_n8 d_sel_n7
+ d_sel_n6 d_sel_n5 d_sel_n4 d_sel_n3 d_sel_n2 d_sel_n1 d_sel_n0 d_sel_t16
+ d_sel_t15 d_sel_t14 d_sel_t13 d_sel_t12 d_sel_t11 d_sel_t10 d_sel_t9 d_sel_t8
+ d_sel_t7 d_sel_t6 d_sel_t5 d_sel_t4 d_sel_t3 d_sel_t2 d_sel_t1 d_sel_t0
+ d_tap_g15 d_tap_g14 d_tap_g13 d_tap_g12 d_tap_g11 d_tap_g10 d_tap_g9 d_tap_g8
+ d_tap_g7 d_tap_g6 d_tap_g5 d_tap_g4 d_tap_g3 d_tap_g2 d_tap_g1 d_tap_g0
+ d_tap_u15 d_tap_u14 d_tap_u13 d_tap_u12 d_tap_u11 d_tap_u10 d_tap_u9 d_tap_u8
+ d_tap_u7 d_tap_u6 d_tap_u5 d_tap_u4 d_tap_u3 d_tap_u2 d_tap_u1 d_tap_u0
+ d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4
+ d_code3 d_code2 d_code1 d_code0 d_valid d_clamp
+ ] adc_ctrl
.model adc_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/adc_ctrl.vvp"]

aout [
+ d_colrst d_sh d_az d_strobe d_pixrst d_pixsel d_sel_n16 d_sel_n15
+ d_sel_n14 d_sel_n13 d_sel_n12 d_sel_n11 d_sel_n10 d_sel_n9 d_sel_n8 d_sel_n7
+ d_sel_n6 d_sel_n5 d_sel_n4 d_sel_n3 d_sel_n2 d_sel_n1 d_sel_n0 d_sel_t16
+ d_sel_t15 d_sel_t14 d_sel_t13 d_sel_t12 d_sel_t11 d_sel_t10 d_sel_t9 d_sel_t8
+ d_sel_t7 d_sel_t6 d_sel_t5 d_sel_t4 d_sel_t3 d_sel_t2 d_sel_t1 d_sel_t0
+ d_tap_g15 d_tap_g14 d_tap_g13 d_tap_g12 d_tap_g11 d_tap_g10 d_tap_g9 d_tap_g8
+ d_tap_g7 d_tap_g6 d_tap_g5 d_tap_g4 d_tap_g3 d_tap_g2 d_tap_g1 d_tap_g0
+ d_tap_u15 d_tap_u14 d_tap_u13 d_tap_u12 d_tap_u11 d_tap_u10 d_tap_u9 d_tap_u8
+ d_tap_u7 d_tap_u6 d_tap_u5 d_tap_u4 d_tap_u3 d_tap_u2 d_tap_u1 d_tap_u0
+ d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4
+ d_code3 d_code2 d_code1 d_code0 d_valid d_clamp
+ ]
+ [
+ colrst sh_prompt az_prompt strobe pixrst_fast pixsel sel_n16 sel_n15
+ sel_n14 sel_n13 sel_n12 sel_n11 sel_n10 sel_n9 sel_n8 sel_n7
+ sel_n6 sel_n5 sel_n4 sel_n3 sel_n2 sel_n1 sel_n0 sel_t16
+ sel_t15 sel_t14 sel_t13 sel_t12 sel_t11 sel_t10 sel_t9 sel_t8
+ sel_t7 sel_t6 sel_t5 sel_t4 sel_t3 sel_t2 sel_t1 sel_t0
+ tap_g15 tap_g14 tap_g13 tap_g12 tap_g11 tap_g10 tap_g9 tap_g8
+ tap_g7 tap_g6 tap_g5 tap_g4 tap_g3 tap_g2 tap_g1 tap_g0
+ tap_u15 tap_u14 tap_u13 tap_u12 tap_u11 tap_u10 tap_u9 tap_u8
+ tap_u7 tap_u6 tap_u5 tap_u4 tap_u3 tap_u2 tap_u1 tap_u0
+ code11 code10 code9 code8 code7 code6 code5 code4
+ code3 code2 code1 code0 valid clamp
+ ] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=0.3n t_fall=0.3n

apixrst [d_pixrst] [pixrst] slow_edge
.model slow_edge dac_bridge out_low=0 out_high={vddd} t_rise=5n t_fall=5n

* az and sh through their own bridges, so that a run can delay them
.param az_delay=1p sh_delay=1p
adelay_az d_az d_az_late late_az
.model late_az d_buffer rise_delay={az_delay} fall_delay={az_delay}
adelay_sh d_sh d_sh_late late_sh
.model late_sh d_buffer rise_delay={sh_delay} fall_delay={sh_delay}
aaz_sh [d_az_late d_sh_late] [az sh] to_analog
