* Auto-zero settling after the column discharge

.include $ROOT/benches/bench_pixel.spice

.param vrefp=1.02 level=0.6 reset_level=1.6 prev=1 sweep=1.2

* supplies and bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}
iref vdda iref 2u
xbias vdda vssa iref col ibp vbc bias

* replicas find the pixel gate levels for the signal and previous reset columns
* Each replica gate is an integrator on 1 pF rather than a steep tanh servo,
* because the tanh stopped the operating point of the tt run after a reset with
* a time step too small at IREF. The run checks afterwards that both settled.
vtarget_signal target_signal 0 {level}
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

* pixel gate, 10 kOhm with 5 ns edges
* The run starts 100 ns early with the column at the previous reset level, so every event
* of the conversion comes 100 ns later here. With prev=0 the gate sits at the signal level
* throughout. A 5 mV step at 560 ns gives the gain from A, and a 1 us ramp from 760 ns
* sweeps A for the bend of INP.
vdeselect deselect 0 pwl(0 0 100n 0 105n 1)
vselect select 0 pwl(0 0 150n 0 155n 1)
vnudge nudge 0 pwl(0 0 560n 0 565n 1)
vramp ramp 0 pwl(0 0 760n 0 1760n 1)
bgate drive 0 v = {prev}*(v(gate_reset)*(1 - v(deselect)) + v(gate_signal)*v(select))
+ + (1 - {prev})*v(gate_signal) - 5m*v(nudge) + {sweep}*v(ramp)
rgate drive gate 10k
xpixel vdda vssa gate vdda col bench_pixel
ccol col vssa 2p

* sample switch closed, column discharge from 100 ns to 150 ns
vsh shs 0 {vdd}
rsh shs sh 100
vshb shbs 0 0
rshb shbs shb 100
vcolrst colrsts 0 pwl(0 0 100n 0 101n {prev*vdd} 150n {prev*vdd} 151n 0)
rcolrst colrsts colrst 100
xsw vdda vssa col a sh shb colrst sample_switch

* bank stand-in, bottom plates held at VREFP
vrefp vrefp 0 {vrefp}
xbank1 a vrefp cap_cmim w=26.1u l=26.1u
xbank2 a vrefp cap_cmim w=26.1u l=26.1u
xbank3 a vrefp cap_cmim w=26.1u l=26.1u
xbank4 a vrefp cap_cmim w=26.1u l=26.1u
xbank5 a vrefp cap_cmim w=26.1u l=26.1u

* the same column with C2 to a fixed node, for the level A would reach without the comparator
xbias_copy vdda vssa iref_copy col_copy ibp_copy vbc_copy bias
iref_copy vdda iref_copy 2u
rgate_copy drive gate_copy 10k
xpixel_copy vdda vssa gate_copy vdda col_copy bench_pixel
ccol_copy col_copy vssa 2p
xsw_copy vdda vssa col_copy a_copy sh shb colrst sample_switch
xbank_copy1 a_copy vrefp cap_cmim w=26.1u l=26.1u
xbank_copy2 a_copy vrefp cap_cmim w=26.1u l=26.1u
xbank_copy3 a_copy vrefp cap_cmim w=26.1u l=26.1u
xbank_copy4 a_copy vrefp cap_cmim w=26.1u l=26.1u
xbank_copy5 a_copy vrefp cap_cmim w=26.1u l=26.1u
vfixed fixed 0 1.3
xc2_copy1 a_copy fixed cap_cmim w=18.2u l=18.2u
xc2_copy2 a_copy fixed cap_cmim w=18.2u l=18.2u
xc2_copy3 a_copy fixed cap_cmim w=18.2u l=18.2u
xc2_copy4 a_copy fixed cap_cmim w=18.2u l=18.2u

* comparator; the holders release at 250 ns and auto-zero opens at 350 ns, strobe idle
* Both lines come from 1.2 V logic through the real level shifters.
vrefn vrefn 0 0
vaz azl 0 pwl(0 {vddd} 350n {vddd} 350.2n 0)
xshift_az vdda vddd vssa azl az azb switch_driver
vclamp clampl 0 pwl(0 0 100n 0 100.2n {vddd} 250n {vddd} 250.2n 0)
xshift_clamp vdda vddd vssa clampl clamp clampb switch_driver
vstrobe strobes 0 0
rstrobe strobes strobe 100
xdut vdda vssa ibp vbc a vrefn az azb strobe dec clamp clampb comparator_core
xbuffer vddd vssa dec dec_l decision_buffer

* 1e13 ohm from every node lets the operating point converge at ff_cold, where it
* otherwise stopped with a time step too small; it moves INP by nanovolts here
.options method=gear reltol=1e-4 rshunt=1e13
.control
set num_threads=1
save a a_copy xdut.inp xdut.out1 xdut.out2
+ target_signal col_signal target_reset col_reset
set worst = 0
set worst_column = 0
set worst_servo = 0

* both ends of the signal range
foreach signal 1.6 0.6
  alterparam level = $signal
  alterparam prev = 1
  alterparam sweep = 0
  reset
  tran 0.2n 560n

  * check that both replicas held their targets
  let servo_error = vecmax(abs(v(target_signal) - v(col_signal)))
  let servo_reset = vecmax(abs(v(target_reset) - v(col_reset)))
  if servo_reset > servo_error
    let servo_error = servo_reset
  end
  if servo_error > 1e-5
    echo "error: replica servo not settled, $&servo_error V off"
    quit 1
  end
  if servo_error > $worst_servo
    set worst_servo = "$&servo_error"
  end

  let outd = v(xdut.out1) - v(xdut.out2)
  let out_step = 1e3
  let a_step = 1e3
  let az_step = 1e3
  meas tran out_step find outd at=540n
  meas tran a_step find v(a) at=540n
  meas tran az_step find v(a_copy) at=350n
  if out_step > 10 or a_step > 10 or az_step > 10
    echo "error: settling run not measured"
    quit 1
  end
  set out_step = "$&out_step"
  set a_step = "$&a_step"
  set az_step = "$&az_step"

  * reference with the column at the signal level all along
  alterparam prev = 0
  if $signal < 1
    alterparam sweep = 1.2
  end
  reset
  tran 1n 1760n

  * check that both replicas held their targets
  let servo_error = vecmax(abs(v(target_signal) - v(col_signal)))
  let servo_reset = vecmax(abs(v(target_reset) - v(col_reset)))
  if servo_reset > servo_error
    let servo_error = servo_reset
  end
  if servo_error > 1e-5
    echo "error: replica servo not settled, $&servo_error V off"
    quit 1
  end
  if servo_error > $worst_servo
    set worst_servo = "$&servo_error"
  end

  let outd = v(xdut.out1) - v(xdut.out2)
  let out_ref = 1e3
  let a_ref = 1e3
  let az_ref = 1e3
  let out_moved = 1e3
  let a_moved = 1e3
  meas tran out_ref find outd at=540n
  meas tran a_ref find v(a) at=540n
  meas tran az_ref find v(a_copy) at=350n
  meas tran out_moved find outd at=740n
  meas tran a_moved find v(a) at=740n
  if out_ref > 10 or a_ref > 10 or az_ref > 10 or out_moved > 10 or a_moved > 10
    echo "error: reference run not measured"
    quit 1
  end

  * trip level shift referred to A, less the column's own settling
  let gain_a = (out_moved - out_ref) / (a_moved - a_ref)
  if abs(gain_a) < 1
    echo "error: no gain from A"
    quit 1
  end
  let trip_shift = ($a_step - $out_step / gain_a) - (a_ref - out_ref / gain_a)
  let column_lsb = ($az_step - az_ref) / 244.14e-6
  let held_lsb = trip_shift / 244.14e-6 - column_lsb
  echo "column level $signal V: gain_a $&gain_a, column $&column_lsb LSB, comparator $&held_lsb LSB"
  let column_abs = abs(column_lsb)
  if column_abs > $worst_column
    set worst_column = "$&column_abs"
  end
  let held_abs = abs(held_lsb)
  if held_abs > $worst
    set worst = "$&held_abs"
  end

  * gate-charge bend of INP over the 1 V sweep, end-point line, at A through C2 over C_A
  if $signal < 1
    linearize a xdut.inp
    let va = a[810,1710]
    let vin = xdut.inp[810,1710]
    let last = length(va) - 1
    let slope = (vin[last] - vin[0]) / (va[last] - va[0])
    let bend = vin - vin[0] - slope * (va - va[0])
    let inp_bend_lsb = 2.04 / 5.25 * vecmax(abs(bend)) / 244.14e-6
    let inp_gain = slope
    let a_span = va[last] - va[0]
    if a_span < 0.9
      echo "error: sweep of A too short"
      quit 1
    end
    print inp_gain inp_bend_lsb a_span
  end
end
let column_error_lsb = $worst_column
let held_error_lsb = $worst
let servo_error_v = $worst_servo
print column_error_lsb held_error_lsb servo_error_v
.endc
.end
