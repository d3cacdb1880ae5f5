kisrampcolumn bends and step residuals of one column

.include $ROOT/benches/vrefp.inc

.param signal_level=0.61
.param plate_low=0.03 plate_top=1.1530 plate_bottom=0.0187
.param t_open=10n t_up=25n t_top=45n t_sweep=345n t_ramp=1000n
.param t_coarse_up=1360n t_coarse=1560n
.param t_tap_up=1760n t_tap=1860n
.param settled=190n

* Trapezoidal integration took half the Newton iterations of Gear on mismatch
* samples, and direct Newton never converges on this column's operating point,
* so gmin stepping starts at once.
.option klu method=trap reltol=1e-4 noopiter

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

* column held at the signal level through the follower's 2.9 kOhm
vcolumn column_source 0 {signal_level}
rcolumn column_source col 2.9k
ccolumn col 0 2p

* 1.2 V lines: AZ and SH open, and one driver holds COLRST, STROBE and CLAMP low
* Both switches open at one instant, because each edge costs a few hundred
* iterations and neither the bends nor the residuals depend on their order.
vaz az_drive 0 pwl(0 {vddd} {t_open} {vddd} {t_open + 0.3n} 0)
raz az_drive az 200
vsh sh_drive 0 pwl(0 {vddd} {t_open} {vddd} {t_open + 0.3n} 0)
rsh sh_drive sh 200
rlow low 0 200
xdriver_sh vdda vddd 0 sh sh_h sh_hb switch_driver
xdriver_az vdda vddd 0 az az_h az_hb switch_driver
xdriver_held vdda vddd 0 low held_h held_hb switch_driver

* group 1 on its switch: VREFN, up to VREFP and back, then to the tap bus
vsel_n1 sel_n1_drive 0 pwl(0 {vddd} {t_coarse_up} {vddd} {t_coarse_up + 0.3n} 0 {t_coarse} 0 {t_coarse + 0.3n} {vddd}
+ {t_tap_up} {vddd} {t_tap_up + 0.3n} 0)
rsel_n1 sel_n1_drive sel_n1 200
vsel_t1 sel_t1_drive 0 pwl(0 0 {t_tap_up} 0 {t_tap_up + 0.3n} {vddd})
rsel_t1 sel_t1_drive sel_t1 200
xswitch1 vdda vddd 0 b1 vrefp vrefn tap_bus sel_n1 sel_t1 group_switch

* tap bus: T7, up to T8 as group 1 joins it, back to T7
vtap7 tap7_drive 0 pwl(0 {vddd} {t_tap_up} {vddd} {t_tap_up + 0.3n} 0 {t_tap} 0 {t_tap + 0.3n} {vddd})
rtap7 tap7_drive tap7_in 200
vtap8 tap8_drive 0 pwl(0 0 {t_tap_up} 0 {t_tap_up + 0.3n} {vddd} {t_tap} {vddd} {t_tap + 0.3n} 0)
rtap8 tap8_drive tap8_in 200
xshift7 vdda vddd 0 tap7_in tap7 tap7_b level_shifter
xshift8 vdda vddd 0 tap8_in tap8 tap8_b level_shifter
xladder vrefp vrefn 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder
xmux 0 vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tap_bus 0 0 0 0 0 0 0 tap7 tap8 0 0 0 0 0 0 0 tap_mux

* plate line of groups 2 to 16
* It carries A to 1.0 V above the balance, as the reset level would, and
* sweeps it down to 10 mV below in 1 us. The bends follow the sweep rate and
* the time spent above the balance, so both are kept as in the nominal sweep
* (the bends moved by 0.2 LSB with a 300 ns sweep). The line then returns A to
* the balance as group 1 steps up, and drops as group 1 joins the tap bus, so
* that both measured steps end at the balance. Group 1 stays on VREFN during
* the sweep because a plate on the tap bus lags the sweep through the tap's
* source resistance and bends A by a millivolt.
vplates plates_source 0 pwl(0 {plate_low} {t_up} {plate_low} {t_top} {plate_top} {t_sweep} {plate_top}
+ {t_sweep + t_ramp} {plate_bottom} {t_coarse_up} {plate_bottom} {t_coarse_up + 0.3n} {plate_low}
+ {t_tap_up} {plate_low} {t_tap_up + 0.3n} {plate_low - 7 / 16 * vrefp / 15})
rplates plates_source plates 10

* bank, the separate unit on VREFP
xbank a b1 plates plates plates plates plates plates plates plates plates plates plates plates plates plates plates vrefp 0 cap_bank

* sample switch, comparator and decision buffer
xsample vdda 0 col a sh_h sh_hb held_h sample_switch
xcomparator vdda 0 ibp vbc a vrefn az_h az_hb held_h dec held_h held_hb comparator_core
xdecision vddd 0 dec dec_l decision_buffer

* reading instants as breakpoints
* Corners every 5 ns over the first 60 ns of each measured step hold the time
* step there, so that the 10 ns steps of the sweep do not spoil the residuals.
vmark mark 0 pwl(0 0 {t_open - 1n} 0 {t_sweep} 0 {t_sweep + t_ramp} 0
+ {t_coarse - 1n} 0 {t_coarse + 5n} 0 {t_coarse + 10n} 0 {t_coarse + 15n} 0 {t_coarse + 20n} 0 {t_coarse + 25n} 0 {t_coarse + 30n} 0 {t_coarse + 35n} 0 {t_coarse + 40n} 0 {t_coarse + 45n} 0 {t_coarse + 50n} 0 {t_coarse + 55n} 0 {t_coarse + 60n} 0 {t_coarse + settled} 0
+ {t_tap - 1n} 0 {t_tap + 5n} 0 {t_tap + 10n} 0 {t_tap + 15n} 0 {t_tap + 20n} 0 {t_tap + 25n} 0 {t_tap + 30n} 0 {t_tap + 35n} 0 {t_tap + 40n} 0 {t_tap + 45n} 0 {t_tap + 50n} 0 {t_tap + 55n} 0 {t_tap + 60n} 0 {t_tap + settled} 0)
rmark mark 0 1k

.control
set num_threads=1

* steps and sweep in one transient
save a plates xcomparator.inp xcomparator.inn xcomparator.out1 xcomparator.out2
tran 5n 2051n 0 10n
let stop_time = time[length(time) - 1]
if stop_time < 2050n
  echo "column_linearity: transient stopped at $&stop_time"
  quit 1
end

* write the time points as simulated
set wr_singlescale
set wr_vecnames
wrdata column_linearity.txt a plates xcomparator.inp xcomparator.inn xcomparator.out1 xcomparator.out2
let column_points = length(time)
print column_points
.endc

.end
