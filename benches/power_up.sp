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
xgs1 vdda vddd 0 b1 vrefp vrefn tapg ctl_low ctl_low group_switch
xgs2 vdda vddd 0 b2 vrefp vrefn tapg ctl_low ctl_low group_switch
xgs3 vdda vddd 0 b3 vrefp vrefn tapg ctl_low ctl_low group_switch
xgs4 vdda vddd 0 b4 vrefp vrefn tapg ctl_low ctl_low group_switch
xgs5 vdda vddd 0 b5 vrefp vrefn tapg ctl_low ctl_low group_switch
xgs6 vdda vddd 0 b6 vrefp vrefn tapg ctl_low ctl_low group_switch
xgs7 vdda vddd 0 b7 vrefp vrefn tapg ctl_low ctl_low group_switch
xgs8 vdda vddd 0 b8 vrefp vrefn tapg ctl_low ctl_low group_switch
xgs9 vdda vddd 0 b9 vrefp vrefn tapg ctl_low ctl_low group_switch
xgs10 vdda vddd 0 b10 vrefp vrefn tapg ctl_low ctl_low group_switch
xgs11 vdda vddd 0 b11 vrefp vrefn tapg ctl_low ctl_low group_switch
xgs12 vdda vddd 0 b12 vrefp vrefn tapg ctl_low ctl_low group_switch
xgs13 vdda vddd 0 b13 vrefp vrefn tapg ctl_low ctl_low group_switch
xgs14 vdda vddd 0 b14 vrefp vrefn tapg ctl_low ctl_low group_switch
xgs15 vdda vddd 0 b15 vrefp vrefn tapg ctl_low ctl_low group_switch
xgs16 vdda vddd 0 b16 vrefp vrefn tapg ctl_low ctl_low group_switch
xgsu vdda vddd 0 bu vrefp vrefn tapu ctl_low ctl_low group_switch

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

* four more group switches held in fixed select states
* Each drives a 320 fF stand-in for a group, so that a short would show in the reference currents.
* The selects follow VDDD, so these cover the other states, and the mid-level state, once VDDD rises.
ESELHIGH sel_high 0 vddd 0 1
ESELMID sel_mid 0 vddd 0 0.5
xgsx1 vdda vddd 0 bx1 vrefp vrefn tapg sel_high 0 group_switch
xgsx2 vdda vddd 0 bx2 vrefp vrefn tapg 0 sel_high group_switch
xgsx3 vdda vddd 0 bx3 vrefp vrefn tapg sel_high sel_high group_switch
xgsx4 vdda vddd 0 bx4 vrefp vrefn tapg sel_mid sel_mid group_switch
CBX1 bx1 0 320f
CBX2 bx2 0 320f
CBX3 bx3 0 320f
CBX4 bx4 0 320f

.control
save vdda vddd v(vrefp) v(vrefn) v(t15) v(t1) i(VIREFP) i(VIREFN) v(b1) v(bx4) v(sg0) v(xgs1.gp)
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

* current out of VREFP that returns through VREFN at the same time
* A bottom plate that charges or discharges moves only one of the two, so this reads a short alone.
let irefn = i(VIREFN)
let ibottom_end = irefn[length(irefn) - 1]
let rbottom = (v(t1)[length(irefn) - 1] - v(vrefn)[length(irefn) - 1]) / ibottom_end
let iswitch_n = irefn - (v(t1) - v(vrefn)) / rbottom
let ithrough_pick = iswitch_n lt iswitch
let ithrough = iswitch_n * ithrough_pick + iswitch * (1 - ithrough_pick)

* peaks
set names = ( ivrefp_peak ivrefn_peak iswitch_peak ithrough_peak ivrefp_vddd_off )
foreach name $names
  let {$name} = 1e30
end
meas tran ivrefp_peak max i(VIREFP)
meas tran ivrefn_peak max i(VIREFN)
meas tran iswitch_peak max iswitch_abs
meas tran ithrough_peak max ithrough
meas tran ivrefp_vddd_off find i(VIREFP) at=10u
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
let ithrough_peak_ua = ithrough_peak * 1e6
let ivrefp_vddd_off_ua = ivrefp_vddd_off * 1e6
let ivrefp_final_ua = itop_end * 1e6
echo "ivrefp_peak_ua = $&ivrefp_peak_ua"
echo "ivrefn_peak_ua = $&ivrefn_peak_ua"
echo "iswitch_peak_ua = $&iswitch_peak_ua"
echo "ithrough_peak_ua = $&ithrough_peak_ua"
echo "ivrefp_vddd_off_ua = $&ivrefp_vddd_off_ua"
echo "ivrefp_final_ua = $&ivrefp_final_ua"
.endc

.end
