kisrampcolumn column sweep for the model: injection, full scale, INP gain and bend

.include $ROOT/benches/vrefp.inc

.param reset_level=1.6 held=0.99
.option method=gear reltol=1e-4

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

* 1.2 V lines: AZ opens at 150 ns and SH at 450 ns, CLAMP, COLRST and STROBE low
vaz az_drive 0 pwl(0 {vddd} 150n {vddd} 150.3n 0)
raz az_drive az 200
vsh sh_drive 0 pwl(0 {vddd} 450n {vddd} 450.3n 0)
rsh sh_drive sh 200
rlow low 0 200
xdriver_sh vdda vddd 0 sh sh_h sh_hb switch_driver
xdriver_az vdda vddd 0 az az_h az_hb switch_driver
xdriver_colrst vdda vddd 0 low colrst_h colrst_hb switch_driver
xdriver_strobe vdda vddd 0 low strobe_h strobe_hb switch_driver
xdriver_clamp vdda vddd 0 low clamp_h clamp_hb switch_driver

* bank: every group on one plate line, the separate unit on VREFP
* The plates fall from VREFP to VREFN in 1 us, which carries A from 0.99 V above
* its auto-zero level to about 10 mV below it.
vrefp_source vrefp 0 {vrefp}
vplates plates_source 0 pwl(0 {vrefp} 500n {vrefp} 1500n 0)
rplates plates_source plates 10
xbank a plates plates plates plates plates plates plates plates plates plates plates plates plates plates plates plates vrefp 0 cap_bank

* sample switch, comparator and decision buffer
vrefn vrefn 0 0
xsample vdda 0 col a sh_h sh_hb colrst_h sample_switch
xcomparator vdda 0 ibp vbc a vrefn az_h az_hb strobe_h dec clamp_h clamp_hb comparator_core
xdecision vddd 0 dec dec_l decision_buffer

.control
set num_threads=1
save a col plates xcomparator.inp xcomparator.inn xcomparator.out1 xcomparator.out2
tran 0.5n 1600n 0 2n
let stop_time = time[length(time) - 1]
if stop_time < 1599n
  echo "column_sweep: transient stopped at $&stop_time"
  quit 1
end

* write the sweep on a 1 ns grid for the model's fit
linearize a col plates xcomparator.inp xcomparator.inn xcomparator.out1 xcomparator.out2
set wr_singlescale
set wr_vecnames
wrdata column_sweep.txt a col plates xcomparator.inp xcomparator.inn xcomparator.out1 xcomparator.out2
let sweep_points = length(time)
print sweep_points
.endc

.end
