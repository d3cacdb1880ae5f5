kisrampcolumn step residual at the strobe for the model: a coarse step and a tap step

.include $ROOT/benches/vrefp.inc

.param reset_level=1.6
.option klu method=gear reltol=1e-4

* supplies, references and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp_source vrefp_drive 0 {vrefp}
rrefp vrefp_drive vrefp 10
crefp vrefp 0 1n
vrefn_source vrefn_drive 0 0
rrefn vrefn_drive vrefn 10
crefn vrefn 0 1n
iref vdda iref 2u
xbias vdda 0 iref vdda ibp vbc bias

* column at the reset level through the follower's 2.9 kOhm
vcolumn column_source 0 {reset_level}
rcolumn column_source col 2.9k
ccolumn col 0 2p

* 1.2 V lines: SH opens at 100 ns and AZ at 200 ns, then AZ closes from
* 700 ns to 800 ns, so that each step below ends at the comparator's balance
vsh sh_drive 0 pwl(0 {vddd} 100n {vddd} 100.3n 0)
rsh sh_drive sh 200
vaz az_drive 0 pwl(0 {vddd} 200n {vddd} 200.3n 0 700n 0 700.3n {vddd} 800n {vddd} 800.3n 0)
raz az_drive az 200
rlow low 0 200
xdriver_sh vdda vddd 0 sh sh_h sh_hb switch_driver
xdriver_az vdda vddd 0 az az_h az_hb switch_driver
xdriver_colrst vdda vddd 0 low colrst_h colrst_hb switch_driver
xdriver_strobe vdda vddd 0 low strobe_h strobe_hb switch_driver
xdriver_clamp vdda vddd 0 low clamp_h clamp_hb switch_driver

* group 1 on its switch: VREFN, up to VREFP at 300 ns, back to VREFN at 500 ns
vsel_n1 sel_n1_drive 0 pwl(0 {vddd} 300n {vddd} 300.3n 0 500n 0 500.3n {vddd})
rsel_n1 sel_n1_drive sel_n1 200
xswitch1 vdda vddd 0 b1 vrefp vrefn tap_bus sel_n1 low group_switch

* group 2 on the tap bus: T7, up to T8 at 900 ns, back to T7 at 1100 ns
vsel_t2 sel_t2_drive 0 {vddd}
rsel_t2 sel_t2_drive sel_t2 200
xswitch2 vdda vddd 0 b2 vrefp vrefn tap_bus low sel_t2 group_switch
vtap7 tap7_drive 0 pwl(0 {vddd} 900n {vddd} 900.3n 0 1100n 0 1100.3n {vddd})
rtap7 tap7_drive tap7_in 200
vtap8 tap8_drive 0 pwl(0 0 900n 0 900.3n {vddd} 1100n {vddd} 1100.3n 0)
rtap8 tap8_drive tap8_in 200
xshift7 vdda vddd 0 tap7_in tap7 tap7_b level_shifter
xshift8 vdda vddd 0 tap8_in tap8 tap8_b level_shifter
xladder vrefp vrefn 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder
xmux 0 vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tap_bus 0 0 0 0 0 0 0 tap7 tap8 0 0 0 0 0 0 0 tap_mux

* bank, the other groups and the separate unit on VREFP
xbank a b1 b2 vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp 0 cap_bank

* sample switch, comparator and decision buffer
xsample vdda 0 col a sh_h sh_hb colrst_h sample_switch
xcomparator vdda 0 ibp vbc a vrefn az_h az_hb strobe_h dec clamp_h clamp_hb comparator_core
xdecision vddd 0 dec dec_l decision_buffer

.control
set num_threads=1
save a xcomparator.inp xcomparator.inn xcomparator.out1 xcomparator.out2
tran 0.5n 1300n 0 2n
let stop_time = time[length(time) - 1]
if stop_time < 1299n
  echo "step_residual: transient stopped at $&stop_time"
  quit 1
end

* write the steps on a 0.5 ns grid
linearize a xcomparator.inp xcomparator.inn xcomparator.out1 xcomparator.out2
set wr_singlescale
set wr_vecnames
wrdata step_residual.txt a xcomparator.inp xcomparator.inn xcomparator.out1 xcomparator.out2
let step_points = length(time)
print step_points
.endc

.end
