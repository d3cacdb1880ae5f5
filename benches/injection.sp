Sample switch injection on A

.param vrefp=1.02 reset_level=1.6
.option method=gear reltol=1e-4

* supplies and bias
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IREF vdda iref 2u
xbias vdda 0 iref vdda ibp vbc bias

* column at the reset level
* 2.9 kOhm is the output resistance of the bench pixel's follower at 20 uA.
VCOL col_source 0 {reset_level}
RCOL col_source col 2.9k
CCOL col 0 2p

* bank with every bottom plate at VREFP, as while sampling
VREFPS vrefp_source 0 {vrefp}
RREFP vrefp_source vrefp 10
CREFP vrefp 0 1n
VREFN vrefn 0 0
xbank a vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp 0 cap_bank

* 1.2 V lines through 200 Ohm, COLRST and STROBE held low
* AZ opens at 100 ns and closes at 450 ns, SH opens at 300 ns and closes at 400 ns.
VAZ az_drive 0 pwl(0 {vddd} 100n {vddd} 100.3n 0 450n 0 450.3n {vddd})
RAZ az_drive az 200
VSH sh_drive 0 pwl(0 {vddd} 300n {vddd} 300.3n 0 400n 0 400.3n {vddd})
RSH sh_drive sh 200
RCOLRST colrst 0 200
RSTROBE strobe 0 200

* drivers, sample switch and comparator
xdriver_sh vdda vddd 0 sh sh_h sh_hb switch_driver
xdriver_az vdda vddd 0 az az_h az_hb switch_driver
xdriver_colrst vdda vddd 0 colrst colrst_h colrst_hb switch_driver
xdriver_strobe vdda vddd 0 strobe strobe_h strobe_hb switch_driver
xsample vdda 0 col a sh_h sh_hb colrst_h sample_switch
xcomparator vdda 0 ibp vbc a vrefn az_h az_hb strobe_h dec 0 vdda comparator_core
xdecision vddd 0 dec dec_l decision_buffer

.control
save v(a) v(sh_h) v(sh_hb) v(az_h) v(az_hb) vdda
tran 0.01n 500n 0 0.1n

* stop if the transient gave up early
let stop_time = time[length(time) - 1]
if stop_time < 499n
  echo "injection: transient stopped at $&stop_time"
  quit 1
end

* read A against its first point, because meas keeps only seven digits
let lsb = 244.14u
let a_rel = v(a) - v(a)[0]
let half = vdda[0] / 2
set names = ( a_before a_after sh_fall shb_rise sh_rise shb_fall az_fall azb_rise az_rise azb_fall )
foreach name $names
  let {$name} = 1e30
end

* A just before SH opens and 30 ns after
meas tran a_before find a_rel at=299n
meas tran a_after find a_rel at=330n

* crossings of both outputs at half of VDDA
meas tran sh_fall when v(sh_h)=$&half fall=1
meas tran shb_rise when v(sh_hb)=$&half rise=1
meas tran sh_rise when v(sh_h)=$&half rise=1
meas tran shb_fall when v(sh_hb)=$&half fall=1
meas tran az_fall when v(az_h)=$&half fall=1
meas tran azb_rise when v(az_hb)=$&half rise=1
meas tran az_rise when v(az_h)=$&half rise=1
meas tran azb_fall when v(az_hb)=$&half fall=1

* stop on any failed measure
foreach name $names
  let value = {$name}
  if value > 1e29
    echo "injection: measure $name failed"
    quit 1
  end
end

let step_lsb = (a_after - a_before) / lsb
let sh_skew_open_ns = (shb_rise - sh_fall) * 1e9
let sh_skew_close_ns = (shb_fall - sh_rise) * 1e9
let az_skew_open_ns = (azb_rise - az_fall) * 1e9
let az_skew_close_ns = (azb_fall - az_rise) * 1e9
let skew_ns = max(abs(sh_skew_open_ns), abs(sh_skew_close_ns))
let skew_ns = max(skew_ns, abs(az_skew_open_ns))
let skew_ns = max(skew_ns, abs(az_skew_close_ns))
let sh_delay_ns = (sh_fall - 300.15n) * 1e9
echo "step_lsb = $&step_lsb"
echo "sh_skew_open_ns = $&sh_skew_open_ns"
echo "sh_skew_close_ns = $&sh_skew_close_ns"
echo "az_skew_open_ns = $&az_skew_open_ns"
echo "az_skew_close_ns = $&az_skew_close_ns"
echo "skew_ns = $&skew_ns"
echo "sh_delay_ns = $&sh_delay_ns"
.endc

.end
