* Bench pixel settling on the column and the bank

.include $ROOT/benches/bench_pixel.spice

.param reset_level=1.6 step=0.97

* supplies and bias
vdda vdda 0 {vdd}
vssa vssa 0 0
iref vdda iref 2u
xbias vdda vssa iref col ibp vbc bias

* replicas find the gate levels of the signal and reset columns
vtarget_signal target_signal 0 {reset_level - step}
vtarget_reset target_reset 0 {reset_level}
bservo_signal 0 gate_signal i = 2e-4*(v(target_signal) - v(col_signal))
bservo_reset 0 gate_reset i = 2e-4*(v(target_reset) - v(col_reset))
cservo_signal gate_signal 0 1p
cservo_reset gate_reset 0 1p
xreplica_signal vdda vssa gate_signal vdda col_signal bench_pixel
xreplica_reset vdda vssa gate_reset vdda col_reset bench_pixel
xsink_signal vdda vssa iref_signal col_signal ibp_signal vbc_signal bias
xsink_reset vdda vssa iref_reset col_reset ibp_reset vbc_reset bias
iref_signal vdda iref_signal 2u
iref_reset vdda iref_reset 2u

* pixel gate, 10 kOhm with 5 ns edges, reset level from 500 ns
vreset reset 0 pwl(0 0 500n 0 505n 1)
bgate drive 0 v = v(gate_signal)*(1 - v(reset)) + v(gate_reset)*v(reset)
rgate drive gate 10k
xpixel vdda vssa gate vdda col bench_pixel
ccol col vssa 2p

* sample switch closed onto a bank stand-in of 5.25 pF
vsh shs 0 {vdd}
rsh shs sh 100
vshb shbs 0 0
rshb shbs shb 100
vcolrst colrst 0 0
xsw vdda vssa col a sh shb colrst sample_switch
vrefp vrefp 0 1.0
xbank1 a vrefp cap_cmim w=26.1u l=26.1u
xbank2 a vrefp cap_cmim w=26.1u l=26.1u
xbank3 a vrefp cap_cmim w=26.1u l=26.1u
xbank4 a vrefp cap_cmim w=26.1u l=26.1u
xbank5 a vrefp cap_cmim w=26.1u l=26.1u

.options method=gear reltol=1e-4
.control
set num_threads=1
save a col col_reset
tran 0.2n 1.5u 0 1n uic
let last = length(time) - 1
if time[last] < 1.49u
  echo "pixel_settling: transient ended early"
  quit 1
end

* error of A 150 ns after the reset edge, against its level 1 us later
let a_sampled = 1e3
let a_final = 1e3
meas tran a_sampled find v(a) at=655n
meas tran a_final find v(a) at=1.5u
if a_sampled > 10 or a_final > 10
  echo "pixel_settling: level not measured"
  quit 1
end
let error_lsb = abs(a_final - a_sampled) / 244.14e-6
let a_step = a_final - 0
print a_final error_lsb
.endc
.end
