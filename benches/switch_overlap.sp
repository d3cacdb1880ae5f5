Group switch break-before-make

.param vrefp=1.02
.option method=gear reltol=1e-4

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREFPS vrefp_source 0 {vrefp}
RREFP vrefp_source vrefp 10
VREFNS vrefn_source 0 0
RREFN vrefn_source vrefn 10
VTAPS tap_source 0 0.5
RTAP tap_source tap 20k

* selects through 200 Ohm
* States every 100 ns: P, N, P, T, P, N, T with SEL_N high, N, T with SEL_N falling at the same
* edge, P.
VSN sn_drive 0 pwl(0 0 100n 0 100.3n {vddd} 200n {vddd} 200.3n 0 500n 0 500.3n {vddd} 800n {vddd} 800.3n 0)
VST st_drive 0 pwl(0 0 300n 0 300.3n {vddd} 400n {vddd} 400.3n 0 600n 0 600.3n {vddd} 700n {vddd} 700.3n 0 800n 0 800.3n {vddd} 900n {vddd} 900.3n 0)
RSN sn_drive sn 200
RST st_drive st 200

* one group switch on a 320 fF group
xswitch vdda vddd 0 b vrefp vrefn tap sn st group_switch
CGROUP b group_top 320f
RGROUP group_top 0 1e9

.control
save v(xswitch.gp) v(xswitch.gn) v(xswitch.gt) v(b) i(VREFPS) i(VREFNS) i(VDDA)
tran 0.02n 1000n 0 0.2n

* stop if the transient gave up early
let stop_time = time[length(time) - 1]
if stop_time < 999n
  echo "switch_overlap: transient stopped at $&stop_time"
  quit 1
end

* lower of each pair of switch gates, and the plate within 1 mV of VREFN after the first change
let pn = min(v(xswitch.gp), v(xswitch.gn))
let pt = min(v(xswitch.gp), v(xswitch.gt))
let nt = min(v(xswitch.gn), v(xswitch.gt))

* current out of VREFP that returns through VREFN at the same moment
let irefp = -i(VREFPS)
let irefn = i(VREFNS)
let pick = irefn lt irefp
let ithrough = irefn * pick + irefp * (1 - pick)

set names = ( overlap_pn overlap_pt overlap_nt ithrough_peak idle_current b_settled b_down )
foreach name $names
  let {$name} = 1e30
end
meas tran overlap_pn max pn from=1n to=999n
meas tran overlap_pt max pt from=1n to=999n
meas tran overlap_nt max nt from=1n to=999n
meas tran ithrough_peak max ithrough from=1n to=999n
meas tran idle_current avg i(VDDA) from=950n to=999n
meas tran b_settled find v(b) at=999n
meas tran b_down when v(b)=1m fall=1 td=100n
foreach name $names
  let value = {$name}
  if value > 1e29
    echo "switch_overlap: measure $name failed"
    quit 1
  end
end

let overlap_v = max(overlap_pn, overlap_pt)
let overlap_v = max(overlap_v, overlap_nt)
let ithrough_peak_ua = ithrough_peak * 1e6
let idle_na = abs(idle_current) * 1e9
let plate_settle_ns = (b_down - 100.15n) * 1e9
echo "overlap_pn_v = $&overlap_pn"
echo "overlap_pt_v = $&overlap_pt"
echo "overlap_nt_v = $&overlap_nt"
echo "overlap_v = $&overlap_v"
echo "ithrough_peak_ua = $&ithrough_peak_ua"
echo "idle_na = $&idle_na"
echo "b_settled = $&b_settled"
echo "plate_settle_ns = $&plate_settle_ns"
.endc

.end
