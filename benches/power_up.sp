Power-up of the ramp with VDDD late

.param vrefp=1.02
.option method=gear reltol=1e-4

* VDDA first, VDDD 10 us later
VDDA vdda 0 pwl(0 0 1u 0 3u {vdd})
VDDD vddd 0 pwl(0 0 11u 0 13u {vddd})

* references up from the start, measured on the chip side of the decoupling
VREFPS vrefp_source 0 {vrefp}
RREFP vrefp_source vrefp_decoupled 10
CREFP vrefp_decoupled 0 1n
VIREFP vrefp_decoupled vrefp 0
VREFNS vrefn_source 0 0
RREFN vrefn_source vrefn_decoupled 10
CREFN vrefn_decoupled 0 1n
VIREFN vrefn vrefn_decoupled 0

* ladder and tap muxes
xladder vrefp vrefn 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder
xmuxg 0 vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tapg sg0 sg1 sg2 sg3 sg4 sg5 sg6 sg7 sg8 sg9 sg10 sg11 sg12 sg13 sg14 sg15 tap_mux
xmuxu 0 vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tapu su0 su1 su2 su3 su4 su5 su6 su7 su8 su9 su10 su11 su12 su13 su14 su15 tap_mux

* group switches
xgs1 vdda 0 b1 vrefp vrefn tapg sn1 st1 group_switch
xgs2 vdda 0 b2 vrefp vrefn tapg sn2 st2 group_switch
xgs3 vdda 0 b3 vrefp vrefn tapg sn3 st3 group_switch
xgs4 vdda 0 b4 vrefp vrefn tapg sn4 st4 group_switch
xgs5 vdda 0 b5 vrefp vrefn tapg sn5 st5 group_switch
xgs6 vdda 0 b6 vrefp vrefn tapg sn6 st6 group_switch
xgs7 vdda 0 b7 vrefp vrefn tapg sn7 st7 group_switch
xgs8 vdda 0 b8 vrefp vrefn tapg sn8 st8 group_switch
xgs9 vdda 0 b9 vrefp vrefn tapg sn9 st9 group_switch
xgs10 vdda 0 b10 vrefp vrefn tapg sn10 st10 group_switch
xgs11 vdda 0 b11 vrefp vrefn tapg sn11 st11 group_switch
xgs12 vdda 0 b12 vrefp vrefn tapg sn12 st12 group_switch
xgs13 vdda 0 b13 vrefp vrefn tapg sn13 st13 group_switch
xgs14 vdda 0 b14 vrefp vrefn tapg sn14 st14 group_switch
xgs15 vdda 0 b15 vrefp vrefn tapg sn15 st15 group_switch
xgs16 vdda 0 b16 vrefp vrefn tapg sn16 st16 group_switch
xgsu vdda 0 bu vrefp vrefn tapu snu stu group_switch

* bank and the comparator input stand-in
xbank a b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 bu 0 cap_bank
xc2_1 a inp cap_cmim w=18.2u l=18.2u m=1
xc2_2 a inp cap_cmim w=18.2u l=18.2u m=1
xc2_3 a inp cap_cmim w=18.2u l=18.2u m=1
xc2_4 a inp cap_cmim w=18.2u l=18.2u m=1
xmin inp_pair inp inp_pair inp_pair sg13_hv_pmos w=4u l=1.5u ng=1 m=1
VPAIR inp_pair 0 2.2
CINP inp 0 10f
CSH a 0 15f
RAHOLD a ahold 1e12
VAHOLD ahold 0 2.0
RINPHOLD inp inphold 1e12
VINPHOLD inphold 0 1.2

* level shifters with their inputs at 0 V
xls_sn1 vdda vddd 0 ctl_low sn1 sn1_b level_shifter
xls_sn2 vdda vddd 0 ctl_low sn2 sn2_b level_shifter
xls_sn3 vdda vddd 0 ctl_low sn3 sn3_b level_shifter
xls_sn4 vdda vddd 0 ctl_low sn4 sn4_b level_shifter
xls_sn5 vdda vddd 0 ctl_low sn5 sn5_b level_shifter
xls_sn6 vdda vddd 0 ctl_low sn6 sn6_b level_shifter
xls_sn7 vdda vddd 0 ctl_low sn7 sn7_b level_shifter
xls_sn8 vdda vddd 0 ctl_low sn8 sn8_b level_shifter
xls_sn9 vdda vddd 0 ctl_low sn9 sn9_b level_shifter
xls_sn10 vdda vddd 0 ctl_low sn10 sn10_b level_shifter
xls_sn11 vdda vddd 0 ctl_low sn11 sn11_b level_shifter
xls_sn12 vdda vddd 0 ctl_low sn12 sn12_b level_shifter
xls_sn13 vdda vddd 0 ctl_low sn13 sn13_b level_shifter
xls_sn14 vdda vddd 0 ctl_low sn14 sn14_b level_shifter
xls_sn15 vdda vddd 0 ctl_low sn15 sn15_b level_shifter
xls_sn16 vdda vddd 0 ctl_low sn16 sn16_b level_shifter
xls_st1 vdda vddd 0 ctl_low st1 st1_b level_shifter
xls_st2 vdda vddd 0 ctl_low st2 st2_b level_shifter
xls_st3 vdda vddd 0 ctl_low st3 st3_b level_shifter
xls_st4 vdda vddd 0 ctl_low st4 st4_b level_shifter
xls_st5 vdda vddd 0 ctl_low st5 st5_b level_shifter
xls_st6 vdda vddd 0 ctl_low st6 st6_b level_shifter
xls_st7 vdda vddd 0 ctl_low st7 st7_b level_shifter
xls_st8 vdda vddd 0 ctl_low st8 st8_b level_shifter
xls_st9 vdda vddd 0 ctl_low st9 st9_b level_shifter
xls_st10 vdda vddd 0 ctl_low st10 st10_b level_shifter
xls_st11 vdda vddd 0 ctl_low st11 st11_b level_shifter
xls_st12 vdda vddd 0 ctl_low st12 st12_b level_shifter
xls_st13 vdda vddd 0 ctl_low st13 st13_b level_shifter
xls_st14 vdda vddd 0 ctl_low st14 st14_b level_shifter
xls_st15 vdda vddd 0 ctl_low st15 st15_b level_shifter
xls_st16 vdda vddd 0 ctl_low st16 st16_b level_shifter
xls_snu vdda vddd 0 ctl_low snu snu_b level_shifter
xls_stu vdda vddd 0 ctl_low stu stu_b level_shifter
xls_sg0 vdda vddd 0 ctl_low sg0 sg0_b level_shifter
xls_sg1 vdda vddd 0 ctl_low sg1 sg1_b level_shifter
xls_sg2 vdda vddd 0 ctl_low sg2 sg2_b level_shifter
xls_sg3 vdda vddd 0 ctl_low sg3 sg3_b level_shifter
xls_sg4 vdda vddd 0 ctl_low sg4 sg4_b level_shifter
xls_sg5 vdda vddd 0 ctl_low sg5 sg5_b level_shifter
xls_sg6 vdda vddd 0 ctl_low sg6 sg6_b level_shifter
xls_sg7 vdda vddd 0 ctl_low sg7 sg7_b level_shifter
xls_sg8 vdda vddd 0 ctl_low sg8 sg8_b level_shifter
xls_sg9 vdda vddd 0 ctl_low sg9 sg9_b level_shifter
xls_sg10 vdda vddd 0 ctl_low sg10 sg10_b level_shifter
xls_sg11 vdda vddd 0 ctl_low sg11 sg11_b level_shifter
xls_sg12 vdda vddd 0 ctl_low sg12 sg12_b level_shifter
xls_sg13 vdda vddd 0 ctl_low sg13 sg13_b level_shifter
xls_sg14 vdda vddd 0 ctl_low sg14 sg14_b level_shifter
xls_sg15 vdda vddd 0 ctl_low sg15 sg15_b level_shifter
xls_su0 vdda vddd 0 ctl_low su0 su0_b level_shifter
xls_su1 vdda vddd 0 ctl_low su1 su1_b level_shifter
xls_su2 vdda vddd 0 ctl_low su2 su2_b level_shifter
xls_su3 vdda vddd 0 ctl_low su3 su3_b level_shifter
xls_su4 vdda vddd 0 ctl_low su4 su4_b level_shifter
xls_su5 vdda vddd 0 ctl_low su5 su5_b level_shifter
xls_su6 vdda vddd 0 ctl_low su6 su6_b level_shifter
xls_su7 vdda vddd 0 ctl_low su7 su7_b level_shifter
xls_su8 vdda vddd 0 ctl_low su8 su8_b level_shifter
xls_su9 vdda vddd 0 ctl_low su9 su9_b level_shifter
xls_su10 vdda vddd 0 ctl_low su10 su10_b level_shifter
xls_su11 vdda vddd 0 ctl_low su11 su11_b level_shifter
xls_su12 vdda vddd 0 ctl_low su12 su12_b level_shifter
xls_su13 vdda vddd 0 ctl_low su13 su13_b level_shifter
xls_su14 vdda vddd 0 ctl_low su14 su14_b level_shifter
xls_su15 vdda vddd 0 ctl_low su15 su15_b level_shifter
VLOW ctl_low 0 0

* four more group switches held in fixed select states as VDDA rises
* Each drives a 320 fF stand-in for a group, so that a short would show in the reference currents.
* The level shifters come up with both outputs low in simulation, so these cover the other states.
ESELHIGH sel_high 0 vdda 0 1
ESELMID sel_mid 0 vdda 0 0.5
xgsx1 vdda 0 bx1 vrefp vrefn tapg sel_high 0 group_switch
xgsx2 vdda 0 bx2 vrefp vrefn tapg 0 sel_high group_switch
xgsx3 vdda 0 bx3 vrefp vrefn tapg sel_high sel_high group_switch
xgsx4 vdda 0 bx4 vrefp vrefn tapg sel_mid sel_mid group_switch
CBX1 bx1 0 320f
CBX2 bx2 0 320f
CBX3 bx3 0 320f
CBX4 bx4 0 320f

.control
save vdda vddd v(vrefp) v(t15) i(VIREFP) i(VIREFN) v(b1) v(bx4) v(sn1) v(st1)
tran 1n 16u 0 1n

* stop if the transient gave up early
let stop_time = time[length(time) - 1]
if stop_time < 15.99u
  echo "power_up: transient stopped at $&stop_time"
  quit 1
end

* current into the ladder top, from its resistance at the end
let iref = i(VIREFP)
let itop_end = iref[length(iref) - 1]
let rtop = (v(vrefp)[length(iref) - 1] - v(t15)[length(iref) - 1]) / itop_end
let iswitch = iref - (v(vrefp) - v(t15)) / rtop
let iswitch_abs = abs(iswitch)

* peaks
set names = ( ivrefp_peak ivrefn_peak iswitch_peak )
foreach name $names
  let {$name} = 1e30
end
meas tran ivrefp_peak max i(VIREFP)
meas tran ivrefn_peak max i(VIREFN)
meas tran iswitch_peak max iswitch_abs
foreach name $names
  let value = {$name}
  if value > 1e29
    echo "power_up: measure $name failed"
    quit 1
  end
end

let ivrefp_peak_ua = ivrefp_peak * 1e6
let ivrefn_peak_ua = ivrefn_peak * 1e6
let iswitch_peak_ua = iswitch_peak * 1e6
let ivrefp_final_ua = itop_end * 1e6
echo "ivrefp_peak_ua = $&ivrefp_peak_ua"
echo "ivrefn_peak_ua = $&ivrefn_peak_ua"
echo "iswitch_peak_ua = $&iswitch_peak_ua"
echo "ivrefp_final_ua = $&ivrefp_final_ua"
.endc

.end
