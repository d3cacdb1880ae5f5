* Comparator residual offset after double-delta sampling

.param vrefp=1.02 vsig=1.4 vrst=1.42 vr=0.2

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
vstrobe strobes 0 pwl(0 0 550n 0 551n {vdd})
rstrobe strobes strobe 100
xsw vdda vssa col a sh shb colrst sample_switch

* bank stand-in, part of it stepped down at 500 ns like a ramp step
vrefp vrefp 0 {vrefp}
vramp ramps 0 pwl(0 {vrefp} 500n {vrefp} 501n {vrefp - vr})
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
save a dec vdda
set low = 0.05
set high = 0.35

* bisect the ramp step at which DEC goes high
repeat 14
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam vr = $middle
  reset
  tran 0.5n 600n
  let crossed = -1
  let ratio = v(dec) / v(vdda)
  meas tran crossed find ratio at=598n
  if crossed < 0
    echo "error: decision not measured"
    quit 1
  end
  if crossed > 0.5
    set high = $middle
  else
    set low = $middle
  end
  echo "ramp step $middle V, crossed $&crossed"
end

* descent of A at the trip
let descent = -1
let held = -1
let after = -1
meas tran held find v(a) at=495n
meas tran after find v(a) at=545n
let descent = held - after
if descent < 0
  echo "error: descent of A not measured"
  quit 1
end
let offset_uv = (0.02 - descent) * 1e6
print offset_uv
.endc
.end
