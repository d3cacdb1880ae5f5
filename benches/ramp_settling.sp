Ramp settling at the comparator input

.param vrefp=1.02
.option method=gear reltol=1e-4

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* references through 10 Ohm with 1 nF decoupling
VREFPS vrefp_source 0 {vrefp}
RREFP vrefp_source vrefp 10
CREFP vrefp 0 1n
VREFNS vrefn_source 0 0
RREFN vrefn_source vrefn 10
CREFN vrefn 0 1n

* ladder and tap muxes
xladder vrefp vrefn 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder
xmuxg 0 vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tapg sg0 sg1 sg2 sg3 sg4 sg5 sg6 sg7 sg8 sg9 sg10 sg11 sg12 sg13 sg14 sg15 tap_mux
xmuxu 0 vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tapu su0 su1 su2 su3 su4 su5 su6 su7 su8 su9 su10 su11 su12 su13 su14 su15 tap_mux

* group switches
xgs1 vdda vddd 0 b1 vrefp vrefn tapg sn1_in st1_in group_switch
xgs2 vdda vddd 0 b2 vrefp vrefn tapg sn2_in st2_in group_switch
xgs3 vdda vddd 0 b3 vrefp vrefn tapg sn3_in st3_in group_switch
xgs4 vdda vddd 0 b4 vrefp vrefn tapg sn4_in st4_in group_switch
xgs5 vdda vddd 0 b5 vrefp vrefn tapg sn5_in st5_in group_switch
xgs6 vdda vddd 0 b6 vrefp vrefn tapg sn6_in st6_in group_switch
xgs7 vdda vddd 0 b7 vrefp vrefn tapg sn7_in st7_in group_switch
xgs8 vdda vddd 0 b8 vrefp vrefn tapg sn8_in st8_in group_switch
xgs9 vdda vddd 0 b9 vrefp vrefn tapg sn9_in st9_in group_switch
xgs10 vdda vddd 0 b10 vrefp vrefn tapg sn10_in st10_in group_switch
xgs11 vdda vddd 0 b11 vrefp vrefn tapg sn11_in st11_in group_switch
xgs12 vdda vddd 0 b12 vrefp vrefn tapg sn12_in st12_in group_switch
xgs13 vdda vddd 0 b13 vrefp vrefn tapg sn13_in st13_in group_switch
xgs14 vdda vddd 0 b14 vrefp vrefn tapg sn14_in st14_in group_switch
xgs15 vdda vddd 0 b15 vrefp vrefn tapg sn15_in st15_in group_switch
xgs16 vdda vddd 0 b16 vrefp vrefn tapg sn16_in st16_in group_switch
xgsu vdda vddd 0 bu vrefp vrefn tapu snu_in stu_in group_switch

* bank
xbank a b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 bu 0 cap_bank

* column at the reset level through the follower's 2.9 kOhm
IREF vdda iref 2u
xbias vdda 0 iref vdda ibp vbc bias
VCOL col_source 0 1.6
RCOL col_source col 2.9k
CCOL col 0 2p

* sample switch and comparator on A, strobe idle
* A follows the column until SH opens at 151 ns, after auto-zero has opened at 101 ns. Auto-zero
* closes again from 2.21 us to 2.45 us, so that the preamplifier is near balance and linear for the
* mid-tap step at 2.6 us.
VSH sh_drive 0 pwl(0 {vddd} 151n {vddd} 151.3n 0)
RSH sh_drive sh_in 200
VAZ az_drive 0 pwl(0 {vddd} 101n {vddd} 101.3n 0 2211n 0 2211.3n {vddd} 2451n {vddd} 2451.3n 0)
RAZ az_drive az_in 200
xdriver_sh vdda vddd 0 sh_in sh_h sh_hb switch_driver
xdriver_colrst vdda vddd 0 ctl_low colrst_h colrst_hb switch_driver
xdriver_az vdda vddd 0 az_in az_h az_hb switch_driver
xdriver_strobe vdda vddd 0 ctl_low strobe_h strobe_hb switch_driver
xsample vdda 0 col a sh_h sh_hb colrst_h sample_switch
xcomparator vdda 0 ibp vbc a vrefn az_h az_hb strobe_h dec 0 vdda comparator_core
xdecision vddd 0 dec dec_l decision_buffer

* level shifters on the tap lines
xls_sg0 vdda vddd 0 sg0_in sg0 sg0_b level_shifter
xls_sg1 vdda vddd 0 sg1_in sg1 sg1_b level_shifter
xls_sg2 vdda vddd 0 sg2_in sg2 sg2_b level_shifter
xls_sg3 vdda vddd 0 sg3_in sg3 sg3_b level_shifter
xls_sg4 vdda vddd 0 sg4_in sg4 sg4_b level_shifter
xls_sg5 vdda vddd 0 sg5_in sg5 sg5_b level_shifter
xls_sg6 vdda vddd 0 sg6_in sg6 sg6_b level_shifter
xls_sg7 vdda vddd 0 sg7_in sg7 sg7_b level_shifter
xls_sg8 vdda vddd 0 sg8_in sg8 sg8_b level_shifter
xls_sg9 vdda vddd 0 sg9_in sg9 sg9_b level_shifter
xls_sg10 vdda vddd 0 sg10_in sg10 sg10_b level_shifter
xls_sg11 vdda vddd 0 sg11_in sg11 sg11_b level_shifter
xls_sg12 vdda vddd 0 sg12_in sg12 sg12_b level_shifter
xls_sg13 vdda vddd 0 sg13_in sg13 sg13_b level_shifter
xls_sg14 vdda vddd 0 sg14_in sg14 sg14_b level_shifter
xls_sg15 vdda vddd 0 sg15_in sg15 sg15_b level_shifter
xls_su0 vdda vddd 0 su0_in su0 su0_b level_shifter
xls_su1 vdda vddd 0 su1_in su1 su1_b level_shifter
xls_su2 vdda vddd 0 su2_in su2 su2_b level_shifter
xls_su3 vdda vddd 0 su3_in su3 su3_b level_shifter
xls_su4 vdda vddd 0 su4_in su4 su4_b level_shifter
xls_su5 vdda vddd 0 su5_in su5 su5_b level_shifter
xls_su6 vdda vddd 0 su6_in su6 su6_b level_shifter
xls_su7 vdda vddd 0 su7_in su7 su7_b level_shifter
xls_su8 vdda vddd 0 su8_in su8 su8_b level_shifter
xls_su9 vdda vddd 0 su9_in su9 su9_b level_shifter
xls_su10 vdda vddd 0 su10_in su10 su10_b level_shifter
xls_su11 vdda vddd 0 su11_in su11 su11_b level_shifter
xls_su12 vdda vddd 0 su12_in su12 su12_b level_shifter
xls_su13 vdda vddd 0 su13_in su13 su13_b level_shifter
xls_su14 vdda vddd 0 su14_in su14 su14_b level_shifter
xls_su15 vdda vddd 0 su15_in su15 su15_b level_shifter

* 1.2 V control edges
* Clock edges come every 400 ns from 200 ns, and each control edge starts 1 ns later for the logic delay.
* The steps are group 1 down (coarse), groups 2 and 3 down, both back up (return of two), group 2 to T15
* (first tap), T8, T7 (mid tap), the unit to T8 and T7 (unit tap). The level before the next edge is the settled one.
VSN1 sn1_drive 0 pwl(0 0 201n 0 201.3n {vddd})
RSN1 sn1_drive sn1_in 200
VSN2 sn2_drive 0 pwl(0 0 601n 0 601.3n {vddd} 1401n {vddd} 1401.3n 0)
RSN2 sn2_drive sn2_in 200
VSN3 sn3_drive 0 pwl(0 0 1001n 0 1001.3n {vddd} 1401n {vddd} 1401.3n 0)
RSN3 sn3_drive sn3_in 200
RSN4 ctl_low sn4_in 200
RSN5 ctl_low sn5_in 200
RSN6 ctl_low sn6_in 200
RSN7 ctl_low sn7_in 200
RSN8 ctl_low sn8_in 200
RSN9 ctl_low sn9_in 200
RSN10 ctl_low sn10_in 200
RSN11 ctl_low sn11_in 200
RSN12 ctl_low sn12_in 200
RSN13 ctl_low sn13_in 200
RSN14 ctl_low sn14_in 200
RSN15 ctl_low sn15_in 200
RSN16 ctl_low sn16_in 200
RST1 ctl_low st1_in 200
VST2 st2_drive 0 pwl(0 0 1801n 0 1801.3n {vddd})
RST2 st2_drive st2_in 200
RST3 ctl_low st3_in 200
RST4 ctl_low st4_in 200
RST5 ctl_low st5_in 200
RST6 ctl_low st6_in 200
RST7 ctl_low st7_in 200
RST8 ctl_low st8_in 200
RST9 ctl_low st9_in 200
RST10 ctl_low st10_in 200
RST11 ctl_low st11_in 200
RST12 ctl_low st12_in 200
RST13 ctl_low st13_in 200
RST14 ctl_low st14_in 200
RST15 ctl_low st15_in 200
RST16 ctl_low st16_in 200
RSNU ctl_low snu_in 200
VSTU stu_drive 0 pwl(0 0 3001n 0 3001.3n {vddd})
RSTU stu_drive stu_in 200
RSG0 ctl_low sg0_in 200
RSG1 ctl_low sg1_in 200
RSG2 ctl_low sg2_in 200
RSG3 ctl_low sg3_in 200
RSG4 ctl_low sg4_in 200
RSG5 ctl_low sg5_in 200
RSG6 ctl_low sg6_in 200
VSG7 sg7_drive 0 pwl(0 0 2601n 0 2601.3n {vddd})
RSG7 sg7_drive sg7_in 200
VSG8 sg8_drive 0 pwl(0 0 2201n 0 2201.3n {vddd} 2601n {vddd} 2601.3n 0)
RSG8 sg8_drive sg8_in 200
RSG9 ctl_low sg9_in 200
RSG10 ctl_low sg10_in 200
RSG11 ctl_low sg11_in 200
RSG12 ctl_low sg12_in 200
RSG13 ctl_low sg13_in 200
RSG14 ctl_low sg14_in 200
VSG15 sg15_drive 0 pwl(0 0 1801n 0 1801.3n {vddd} 2201n {vddd} 2201.3n 0)
RSG15 sg15_drive sg15_in 200
RSU0 ctl_low su0_in 200
RSU1 ctl_low su1_in 200
RSU2 ctl_low su2_in 200
RSU3 ctl_low su3_in 200
RSU4 ctl_low su4_in 200
RSU5 ctl_low su5_in 200
RSU6 ctl_low su6_in 200
VSU7 su7_drive 0 pwl(0 0 3401n 0 3401.3n {vddd})
RSU7 su7_drive su7_in 200
VSU8 su8_drive 0 pwl(0 0 3001n 0 3001.3n {vddd} 3401n {vddd} 3401.3n 0)
RSU8 su8_drive su8_in 200
RSU9 ctl_low su9_in 200
RSU10 ctl_low su10_in 200
RSU11 ctl_low su11_in 200
RSU12 ctl_low su12_in 200
RSU13 ctl_low su13_in 200
RSU14 ctl_low su14_in 200
RSU15 ctl_low su15_in 200
VLOW ctl_low 0 0

* one level shifter on its own supplies, loaded by a tap switch
VLSA ls_vdda 0 {vdd}
VLSD ls_vddd 0 {vddd}
VLSIN ls_drive 0 pwl(0 0 21n 0 21.3n {vddd} 121n {vddd} 121.3n 0)
RLSIN ls_drive ls_in 200
xlsprobe ls_vdda ls_vddd 0 ls_in ls_out ls_outb level_shifter
xmuxprobe 0 vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ls_tap ls_out 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tap_mux
CLSTAP ls_tap 0 100f

.control
save v(a) v(xcomparator.inp) v(xcomparator.out1) v(xcomparator.out2) v(ls_in) v(ls_out) vdda vddd i(VLSA) i(VLSD)
tran 0.05n 3800n 0 1n

* stop if the transient gave up early
let stop_time = time[length(time) - 1]
if stop_time < 3799n
  echo "ramp_settling: transient stopped at $&stop_time"
  quit 1
end

* read each step against the first point, because meas keeps only seven digits
let lsb = 244.14u
let a_rel = v(a) - v(a)[0]
let inp_rel = v(xcomparator.inp) - v(xcomparator.inp)[0]
let out_diff = v(xcomparator.out1) - v(xcomparator.out2)
let out_rel = out_diff - out_diff[0]
let halfa = vdda[0] / 2
let halfd = vddd[0] / 2
set names = ( a_start a_coarse a_tap_before a_tap_after a_unit_before a_unit_after a_first_before a_first_after )
set names = ( $names inp_start inp_coarse inp_tap_before out_tap_before out50_tap outset_tap )
set names = ( $names p50_coarse pset_coarse p50_return pset_return p50_first pset_first p50_tap pset_tap p50_unit pset_unit )
set names = ( $names ls_in_rise ls_out_rise ls_in_fall ls_out_fall qa_rise qa_fall qd_rise qd_fall )
foreach name $names
  let {$name} = 1e30
end

* Take step sizes 150 ns after the edge. A drifts up while it floats (16 uV/us at ss_hot with the real
* sample switch), and over the whole 400 ns hold the drift would shorten a unit step by a few percent.
meas tran a_start find a_rel at=199n
meas tran a_coarse find a_rel at=350n
meas tran a_first_before find a_rel at=1799n
meas tran a_first_after find a_rel at=1950n
meas tran a_tap_before find a_rel at=2599n
meas tran a_tap_after find a_rel at=2750n
meas tran a_unit_before find a_rel at=3399n
meas tran a_unit_after find a_rel at=3550n
meas tran inp_start find inp_rel at=199n
meas tran inp_coarse find inp_rel at=350n

* error 50 ns after each clock edge against the level just before the next
meas tran p50_coarse find inp_rel at=250n
meas tran pset_coarse find inp_rel at=599n
meas tran p50_return find inp_rel at=1450n
meas tran pset_return find inp_rel at=1799n
meas tran p50_first find inp_rel at=1850n
meas tran pset_first find inp_rel at=2199n
meas tran p50_tap find inp_rel at=2650n
meas tran pset_tap find inp_rel at=2999n
meas tran inp_tap_before find inp_rel at=2599n
meas tran out_tap_before find out_rel at=2599n
meas tran out50_tap find out_rel at=2650n
meas tran outset_tap find out_rel at=2999n
meas tran p50_unit find inp_rel at=3450n
meas tran pset_unit find inp_rel at=3799n

meas tran ls_in_rise when v(ls_in)=$&halfd rise=1
meas tran ls_out_rise when v(ls_out)=$&halfa rise=1
meas tran ls_in_fall when v(ls_in)=$&halfd fall=1
meas tran ls_out_fall when v(ls_out)=$&halfa fall=1
meas tran qa_rise integ i(VLSA) from=20n to=120n
meas tran qa_fall integ i(VLSA) from=120n to=220n
meas tran qd_rise integ i(VLSD) from=20n to=120n
meas tran qd_fall integ i(VLSD) from=120n to=220n

* stop on any failed measure
foreach name $names
  let value = {$name}
  if value > 1e29
    echo "ramp_settling: measure $name failed"
    quit 1
  end
end

* step sizes at A
let gain = (inp_start - inp_coarse) / (a_start - a_coarse)
let lsb_inp = lsb * gain
let coarse_step_lsb = (a_start - a_coarse) / lsb
let first_tap_step_lsb = (a_first_before - a_first_after) / lsb
let tap_step_lsb = (a_tap_before - a_tap_after) / lsb
let unit_step_lsb = (a_unit_before - a_unit_after) / lsb

* errors at the comparator input
let error_coarse_lsb = abs(p50_coarse - pset_coarse) / lsb_inp
let error_return_lsb = abs(p50_return - pset_return) / lsb_inp
let error_first_tap_lsb = abs(p50_first - pset_first) / lsb_inp
let error_tap_lsb = abs(p50_tap - pset_tap) / lsb_inp
let error_unit_lsb = abs(p50_unit - pset_unit) / lsb_inp
let error_lsb = max(error_coarse_lsb, error_return_lsb)
let error_lsb = max(error_lsb, error_first_tap_lsb)
let error_lsb = max(error_lsb, error_tap_lsb)
let error_lsb = max(error_lsb, error_unit_lsb)

* mid-tap step at the preamplifier output, referred to the input by the preamplifier's own gain
let gain_preamp = (outset_tap - out_tap_before) / (pset_tap - inp_tap_before)
let tap_out_error_lsb = abs(out50_tap - outset_tap) / abs(gain_preamp) / lsb_inp

* full scale as sixteen coarse steps, with every MOS capacitance on A in place
let fullscale_mv = 16 * (a_start - a_coarse) * 1000
let fullscale_lsb = 16 * (a_start - a_coarse) / lsb

* level shifter delay and charge per transition
let ls_delay_rise_ns = (ls_out_rise - ls_in_rise) * 1e9
let ls_delay_fall_ns = (ls_out_fall - ls_in_fall) * 1e9
let ls_charge_fc = -(qa_rise + qa_fall + qd_rise + qd_fall) / 2 * 1e15
let ls_current_ua = ls_charge_fc * 1e-15 / 100n * 1e6

echo "gain_inp = $&gain"
echo "coarse_step_lsb = $&coarse_step_lsb"
echo "first_tap_step_lsb = $&first_tap_step_lsb"
echo "tap_step_lsb = $&tap_step_lsb"
echo "unit_step_lsb = $&unit_step_lsb"
echo "error_coarse_lsb = $&error_coarse_lsb"
echo "error_return_lsb = $&error_return_lsb"
echo "error_first_tap_lsb = $&error_first_tap_lsb"
echo "error_tap_lsb = $&error_tap_lsb"
echo "error_unit_lsb = $&error_unit_lsb"
echo "error_lsb = $&error_lsb"
echo "gain_preamp = $&gain_preamp"
echo "tap_out_error_lsb = $&tap_out_error_lsb"
echo "fullscale_mv = $&fullscale_mv"
echo "fullscale_lsb = $&fullscale_lsb"
echo "ls_delay_rise_ns = $&ls_delay_rise_ns"
echo "ls_delay_fall_ns = $&ls_delay_fall_ns"
echo "ls_charge_fc = $&ls_charge_fc"
echo "ls_current_ua = $&ls_current_ua"
.endc

.end
