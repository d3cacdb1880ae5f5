kisrampcolumn comparator trip for the model: unit-sized steps and a strobe after each

.include $ROOT/benches/vrefp.inc

.param reset_level=1.6 held=0.99
.param start=0.01 step=50u
.option klu method=gear

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 2u
xbias vdda 0 iref vdda ibp vbc bias

* column: the previous reset level, emptied by COLRST from 20 ns, driven to the
* signal level at 70 ns and to the reset level at 320 ns, as in a conversion
* The source has 1 kOhm, so that A settles within a microvolt before SH opens
* and the steps below fall where the column sweep puts them.
vcolumn column_source 0 pwl(0 {reset_level} 20n {reset_level} 21n 0 70n 0 75n {reset_level - held}
+ 320n {reset_level - held} 325n {reset_level})
rcolumn column_source col 1k
ccolumn col 0 2p

* 1.2 V lines in the conversion's order: COLRST from 20 ns to 70 ns, CLAMP from
* 20 ns to 170 ns, AZ opens at 270 ns and SH at 470 ns, and STROBE for 50 ns
* from 50 ns after each step
vcolrst colrst_drive 0 pwl(0 0 20n 0 20.3n {vddd} 70n {vddd} 70.3n 0)
rcolrst colrst_drive colrst 200
vclamp clamp_drive 0 pwl(0 0 20n 0 20.3n {vddd} 170n {vddd} 170.3n 0)
rclamp clamp_drive clamp 200
vaz az_drive 0 pwl(0 {vddd} 270n {vddd} 270.3n 0)
raz az_drive az 200
vsh sh_drive 0 pwl(0 {vddd} 470n {vddd} 470.3n 0)
rsh sh_drive sh 200
vstrobe strobe_drive 0 pulse(0 {vddd} 870n 0.3n 0.3n 49.7n 100n)
rstrobe strobe_drive strobe 200
xdriver_sh vdda vddd 0 sh sh_h sh_hb switch_driver
xdriver_az vdda vddd 0 az az_h az_hb switch_driver
xdriver_colrst vdda vddd 0 colrst colrst_h colrst_hb switch_driver
xdriver_strobe vdda vddd 0 strobe strobe_h strobe_hb switch_driver
xdriver_clamp vdda vddd 0 clamp clamp_h clamp_hb switch_driver

* bank: every group on one plate line, the separate unit on VREFP
* The plates fall to just above the trip by 720 ns, then take 16 steps down,
* one every 100 ns, each moving A by a fraction of an LSB.
vrefp_source vrefp 0 {vrefp}
vplates plates_source 0 pwl(0 {vrefp} 520n {vrefp} 720n {start} 820n {start} 820.3n {start-1*step}
+ 920n {start-1*step} 920.3n {start-2*step} 1020n {start-2*step} 1020.3n {start-3*step}
+ 1120n {start-3*step} 1120.3n {start-4*step} 1220n {start-4*step} 1220.3n {start-5*step}
+ 1320n {start-5*step} 1320.3n {start-6*step} 1420n {start-6*step} 1420.3n {start-7*step}
+ 1520n {start-7*step} 1520.3n {start-8*step} 1620n {start-8*step} 1620.3n {start-9*step}
+ 1720n {start-9*step} 1720.3n {start-10*step} 1820n {start-10*step} 1820.3n {start-11*step}
+ 1920n {start-11*step} 1920.3n {start-12*step} 2020n {start-12*step} 2020.3n {start-13*step}
+ 2120n {start-13*step} 2120.3n {start-14*step} 2220n {start-14*step} 2220.3n {start-15*step}
+ 2320n {start-15*step} 2320.3n {start-16*step} 2420n {start-16*step})
rplates plates_source plates 10
xbank a plates plates plates plates plates plates plates plates plates plates plates plates plates plates plates plates vrefp 0 cap_bank

* sample switch, comparator and decision buffer
vrefn vrefn 0 0
xsample vdda 0 col a sh_h sh_hb colrst_h sample_switch
xcomparator vdda 0 ibp vbc a vrefn az_h az_hb strobe_h dec clamp_h clamp_hb comparator_core
xdecision vddd 0 dec dec_l decision_buffer

.control
set num_threads=1
save a dec_l strobe_h
tran 0.5n 2420n 0 2n
let stop_time = time[length(time) - 1]
if stop_time < 2419n
  echo "column_trip: transient stopped at $&stop_time"
  quit 1
end

* write A and the decision on a 0.5 ns grid
linearize a dec_l strobe_h
set wr_singlescale
set wr_vecnames
wrdata column_trip.txt a dec_l strobe_h
let trip_points = length(time)
print trip_points
.endc

.end
