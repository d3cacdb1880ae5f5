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

* column at the signal level, then at the reset level from 160 ns
* 2.9 kOhm is the output resistance of the bench pixel's follower at 20 uA.
* The reset level gets 290 ns, so A has settled to a microvolt when SH opens.
vcolumn column_source 0 pwl(0 {reset_level - held} 160n {reset_level - held} 165n {reset_level})
rcolumn column_source col 2.9k
ccolumn col 0 2p

* 1.2 V lines: AZ opens at 150 ns and SH at 450 ns, CLAMP and COLRST low,
* STROBE for 50 ns from 50 ns after each step, as in a conversion
vaz az_drive 0 pwl(0 {vddd} 150n {vddd} 150.3n 0)
raz az_drive az 200
vsh sh_drive 0 pwl(0 {vddd} 450n {vddd} 450.3n 0)
rsh sh_drive sh 200
rlow low 0 200
xdriver_sh vdda vddd 0 sh sh_h sh_hb switch_driver
xdriver_az vdda vddd 0 az az_h az_hb switch_driver
xdriver_colrst vdda vddd 0 low colrst_h colrst_hb switch_driver
vstrobe strobe_drive 0 pulse(0 {vddd} 850n 0.3n 0.3n 49.7n 100n)
rstrobe strobe_drive strobe 200
xdriver_strobe vdda vddd 0 strobe strobe_h strobe_hb switch_driver
xdriver_clamp vdda vddd 0 low clamp_h clamp_hb switch_driver

* bank: every group on one plate line, the separate unit on VREFP
* The plates fall to just above the trip by 700 ns, then take 14 steps down,
* one every 100 ns, each moving A by a fraction of an LSB.
vrefp_source vrefp 0 {vrefp}
vplates plates_source 0 pwl(0 {vrefp} 500n {vrefp} 700n {start} 800n {start} 800.3n {start-1*step}
+ 900n {start-1*step} 900.3n {start-2*step} 1000n {start-2*step} 1000.3n {start-3*step}
+ 1100n {start-3*step} 1100.3n {start-4*step} 1200n {start-4*step} 1200.3n {start-5*step}
+ 1300n {start-5*step} 1300.3n {start-6*step} 1400n {start-6*step} 1400.3n {start-7*step}
+ 1500n {start-7*step} 1500.3n {start-8*step} 1600n {start-8*step} 1600.3n {start-9*step}
+ 1700n {start-9*step} 1700.3n {start-10*step} 1800n {start-10*step} 1800.3n {start-11*step}
+ 1900n {start-11*step} 1900.3n {start-12*step} 2000n {start-12*step} 2000.3n {start-13*step}
+ 2100n {start-13*step} 2100.3n {start-14*step} 2200n {start-14*step})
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
tran 0.5n 2200n 0 2n
let stop_time = time[length(time) - 1]
if stop_time < 2199n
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
