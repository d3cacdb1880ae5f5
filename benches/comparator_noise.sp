* Comparator input-referred noise in the hold state

.param vrefp=1.02 vhold=1.4 azon=0

* supplies and bias
vdda vdda 0 {vdd}
vssa vssa 0 0
iref vdda iref 2u
xbias vdda vssa iref icol ibp vbc bias
vcolsink icol 0 1.5

* column parked, sample switch open while holding and closed during auto-zero
vcol col 0 {vhold}
vsh sh 0 {azon*vdd}
vshb shb 0 {(1-azon)*vdd}
vcolrst colrst 0 0
xsw vdda vssa col a sh shb colrst sample_switch

* bank stand-in; A is held near its level by a noiseless resistor
vrefp vrefps 0 dc {vrefp} ac 1
xbank1 a vrefps cap_cmim w=26.1u l=26.1u
xbank2 a vrefps cap_cmim w=26.1u l=26.1u
xbank3 a vrefps cap_cmim w=26.1u l=26.1u
xbank4 a vrefps cap_cmim w=26.1u l=26.1u
xbank5 a vrefps cap_cmim w=26.1u l=26.1u
vhold hold 0 {vhold}
rhold hold a 1e11 noisy=0

* comparator holding or in auto-zero, strobe idle
vrefn vrefn 0 0
vaz az 0 {azon*vdd}
vazb azb 0 {(1-azon)*vdd}
vstrobe strobe 0 0
vclamp clamp 0 0
vclampb clampb 0 {vdd}
xdut vdda vssa ibp vbc a vrefn az azb strobe dec clamp clampb comparator_core

* inputs held at their auto-zero levels by inductors, which are shorts at DC and
* open from 1 kHz up. Resistors of 1e11 ohm let pA of leakage move INP enough for
* the operating point to settle with the preamp latched.
linp xdut.out1 xdut.inp 1e9
linn xdut.out2 xdut.inn 1e9

* The tail gate has no DC path while AZ is open, so it is tied to CMOUT as during
* auto-zero. The common-mode loop this closes adds no differential noise.
rtail xdut.cmout xdut.tailgate 1k noisy=0

* decision buffer to the 1.2 V logic
vddd vddd 0 {vddd}
xbuffer vddd vssa dec dec_l decision_buffer

.options sparse
.control
set num_threads=1

* gain from A to the differential output
ac dec 20 100 10G
let outd = v(xdut.out1) - v(xdut.out2)
let gain = mag(outd / v(a))
let gain_db = db(outd / v(a))
meas ac preamp_gain find gain at=1k
meas ac gain_1k find gain_db at=1k
let corner_db = gain_1k - 3
let corner_hz = -1
meas ac corner_hz when gain_db=corner_db fall=1
if corner_hz <= 0
  echo "error: preamp corner not found"
  quit 1
end
let output_tau_ns = 1e9 / (2 * pi * corner_hz)
print preamp_gain output_tau_ns

* output noise from 1 kHz to 1 GHz; onoise_total is already in volts rms
noise v(xdut.out1, xdut.out2) vrefp dec 50 1k 1G
setplot noise2
let total = onoise_total
if total <= 0
  echo "error: no output noise"
  quit 1
end
let noise_uv = total / ac1.preamp_gain * 1e6
print noise_uv
set hold_uv = "$&noise_uv"

* write the input-referred density for the datasheet plot
setplot noise1
let input_density = onoise_spectrum / ac1.preamp_gain
wrdata noise_density.txt input_density

* gain from A to INP, for the auto-zero term
setplot ac1
let inp_ratio = mag(v(xdut.inp) / v(a))
meas ac inp_gain find inp_ratio at=1k
if inp_gain < 0.9 or inp_gain > 1
  echo "error: INP gain not measured"
  quit 1
end
set inp_gain = "$&inp_gain"

* The preamplifier noise in its auto-zero loop is frozen on C1 and C2 when AZ
* opens, so it adds to every conversion. It is the INP - INN noise with AZ
* closed, over all frequencies that the loop passes, referred to A.
alterparam azon = 1
reset
noise v(xdut.inp, xdut.inn) vrefp dec 50 1k 10G
setplot noise4
let az_total = onoise_total
if az_total <= 0
  echo "error: no auto-zero noise"
  quit 1
end
let az_noise_uv = az_total / $inp_gain * 1e6
let total_noise_uv = sqrt($hold_uv^2 + az_noise_uv^2)
print az_noise_uv total_noise_uv
.endc
.end
