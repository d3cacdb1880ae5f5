* Comparator decision time at 100 uV overdrive

.param vrefp=1.02 vsig=1.4 vrst=1.42 vr1=0.05 vr2=0.2

* supplies and bias
vdda vdda 0 {vdd}
vssa vssa 0 0
iref vdda iref 2u
xbias vdda vssa iref icol ibp vbc bias
vcolsink icol 0 1.5

* column source, signal level until 300 ns, then the reset level
vcols cols 0 pwl(0 {vsig} 300n {vsig} 305n {vrst})
rcol cols col 2k
xccol col vssa cap_cmim w=36.5u l=36.5u

* control lines, 3.3 V edges of 1 ns through 100 ohm
vsh shs 0 pwl(0 {vdd} 450n {vdd} 451n 0)
rsh shs sh 100
vshb shbs 0 pwl(0 0 450n 0 451n {vdd})
rshb shbs shb 100
vcolrst colrst 0 0
vaz azs 0 pwl(0 {vdd} 250n {vdd} 251n 0)
raz azs az 100
vazb azbs 0 pwl(0 0 250n 0 251n {vdd})
razb azbs azb 100
vstrobe strobes 0 pwl(0 0 550n 0 551n {vdd} 600n {vdd} 601n 0 650n 0 651n {vdd})
rstrobe strobes strobe 100
xsw vdda vssa col a sh shb colrst sample_switch

* bank stand-in with two ramp steps, a preset at 500 ns and the test step at 600 ns
vrefp vrefp 0 {vrefp}
vramp ramps 0 pwl(0 {vrefp} 500n {vrefp} 501n {vrefp - vr1} 600n {vrefp - vr1} 601n {vrefp - vr2})
rramp ramps ramp 100
xbank1 a vrefp cap_cmim w=26.1u l=26.1u
xbank2 a vrefp cap_cmim w=26.1u l=26.1u
xbank3 a vrefp cap_cmim w=26.1u l=26.1u
xbank4 a vrefp cap_cmim w=26.1u l=26.1u
xbank5 a ramp cap_cmim w=26.1u l=26.1u

vrefn vrefn 0 0
vclamp clamp 0 0
vclampb clampb 0 {vdd}
xdut vdda vssa ibp vbc a vrefn az azb strobe dec clamp clampb comparator_core

* decision buffer to the 1.2 V logic
vddd vddd 0 {vddd}
xbuffer vddd vssa dec dec_l decision_buffer

.options method=gear reltol=1e-4
.control
set num_threads=1
save a dec strobe vdda

* rising DEC: preset far from crossing, then bisect the test step
alterparam vr1 = 0.05
set low = 0.02
set high = 0.3
repeat 12
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam vr2 = $middle
  reset
  tran 0.5n 700n
  let crossed = -1
  let ratio = v(dec) / v(vdda)
  meas tran crossed find ratio at=698n
  if crossed < 0
    echo "error: decision not measured"
    quit 1
  end
  if crossed > 0.5
    set high = $middle
  else
    set low = $middle
  end
end
if $low = 0.02 or $high = 0.3
  echo "error: trip point outside the search window"
  quit 1
end
let first = -1
let second = -1
meas tran first find v(a) at=595n
meas tran second find v(a) at=645n
let per_volt = (first - second) / ($middle - 0.05)
if per_volt <= 0
  echo "error: ramp gain not measured"
  quit 1
end
set per_volt = "$&per_volt"
let test = $high + 100e-6 / per_volt
set test = "$&test"
alterparam vr2 = $test
reset
tran 0.1n 800n
let ratio = v(dec) / v(vdda)
let strobe_ratio = v(strobe) / v(vdda)
let rise_ns = -1
meas tran strobe_at when strobe_ratio=0.5 rise=2
meas tran dec_at when ratio=0.5 rise=1 td=640n
let rise_ns = (dec_at - strobe_at) * 1e9
if rise_ns <= 0
  echo "error: rising decision not measured"
  quit 1
end
print rise_ns
set rise_ns = "$&rise_ns"

* falling DEC: preset crossed, then bisect the test step
alterparam vr1 = 0.35
set low = 0.02
set high = 0.3
repeat 12
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam vr2 = $middle
  reset
  tran 0.5n 700n
  let crossed = -1
  let ratio = v(dec) / v(vdda)
  meas tran crossed find ratio at=698n
  if crossed < 0
    echo "error: decision not measured"
    quit 1
  end
  if crossed > 0.5
    set high = $middle
  else
    set low = $middle
  end
end
if $low = 0.02 or $high = 0.3
  echo "error: trip point outside the search window"
  quit 1
end
let test = $low - 100e-6 / $per_volt
set test = "$&test"
alterparam vr2 = $test
reset
tran 0.1n 800n
let ratio = v(dec) / v(vdda)
let strobe_ratio = v(strobe) / v(vdda)
let fall_ns = -1
meas tran strobe_at when strobe_ratio=0.5 rise=2
meas tran dec_at when ratio=0.5 fall=1 td=640n
let fall_ns = (dec_at - strobe_at) * 1e9
if fall_ns <= 0
  echo "error: falling decision not measured"
  quit 1
end
print fall_ns

let decision_ns = fall_ns
if $rise_ns > fall_ns
  let decision_ns = $rise_ns
end
print decision_ns
.endc
.end
