* Comparator residual offset after double-delta sampling

.param vrefp=1.02 vsig=1.4 vrst=1.42 vr=0.2

* supplies and bias
vdda vdda 0 {vdd}
vssa vssa 0 0
iref vdda iref 2u
xbias vdda vssa iref icol ibp vbc bias
vcolsink icol 0 1.5

* The conversion starts at 20 ns with the column at the previous reset level:
* COLRST empties the column, the source drives it up to the signal level at 70 ns
* and to the reset level at 320 ns.
vcols cols 0 pwl(0 {vrst} 20n {vrst} 21n 0 70n 0 75n {vsig} 320n {vsig} 325n {vrst})
rcol cols col 2k
xccol col vssa cap_cmim w=36.5u l=36.5u

* control lines from 1.2 V logic through the real level shifters; the holders let
* go at 170 ns, AZ opens at 270 ns and SH at 470 ns
vddd vddd 0 {vddd}
vcolrst colrstl 0 pwl(0 0 20n 0 20.2n {vddd} 70n {vddd} 70.2n 0)
xshift_colrst vdda vddd vssa colrstl colrst colrst_b switch_driver
vclamp clampl 0 pwl(0 0 20n 0 20.2n {vddd} 170n {vddd} 170.2n 0)
xshift_clamp vdda vddd vssa clampl clamp clampb switch_driver
vaz azl 0 pwl(0 {vddd} 270n {vddd} 270.2n 0)
xshift_az vdda vddd vssa azl az azb switch_driver
vsh shl 0 pwl(0 {vddd} 470n {vddd} 470.2n 0)
xshift_sh vdda vddd vssa shl sh shb switch_driver
vstrobe strobel 0 pwl(0 0 570n 0 570.2n {vddd})
xshift_strobe vdda vddd vssa strobel strobe strobe_b switch_driver
xsw vdda vssa col a sh shb colrst sample_switch

* bank stand-in, part of it stepped down at 520 ns like a ramp step; each
* trial sets the step through the gain of eramp
vrefp vrefp 0 {vrefp}
vstep step 0 pwl(0 0 520n 0 521n 1)
eramp ramps vrefp step 0 {-vr}
rramp ramps ramp 100
xbank1 a vrefp cap_cmim w=26.1u l=26.1u
xbank2 a vrefp cap_cmim w=26.1u l=26.1u
xbank3 a vrefp cap_cmim w=26.1u l=26.1u
xbank4 a vrefp cap_cmim w=26.1u l=26.1u
xbank5 a ramp cap_cmim w=26.1u l=26.1u

vrefn vrefn 0 0
xdut vdda vssa ibp vbc a vrefn az azb strobe dec clamp clampb comparator_core

* decision buffer to the 1.2 V logic
xbuffer vddd vssa dec dec_l decision_buffer

.options method=gear reltol=1e-4
.control
* snload reads this deck again and runs this block inside every trial, where
* it must do nothing
if $?offset_trial
  echo "trial state loaded"
else
  set offset_trial
  set num_threads=1
  save a dec vdda
  set low = 0.085
  set high = 0.125

  * run the sampling sequence once and keep the state just before the ramp step
  * Every trial resumes from this snapshot, so it starts from exactly the state
  * that the whole sampling sequence leaves. snload needs the deck's file name,
  * which signoff sets to run.sp. ngspice logs the stop as "Too many iterations
  * without convergence", which is not a failure here.
  stop when time > 515n
  tran 0.5n 620n
  delete all
  let held = -1
  meas tran held find v(a) at=515n
  if held < 0
    echo "error: held level of A not measured"
    quit 1
  end
  set state_plot = $curplot
  snsave offset_state.snap

  * bisect the ramp step at which DEC goes high
  repeat 9
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    * drop the last trial's plot, so that a trial that does not run can't be
    * read from it
    remcirc
    if $?trial_plot
      destroy $trial_plot
    end
    snload run.sp offset_state.snap

    * snload sets the devices up at 27 C. Setting a model parameter (the bank's
    * cmim_core) to its own value makes ngspice set them up again at the
    * corner's temperature.
    altermod cmim_core tc1 = @cmim_core[tc1]
    alter eramp gain = -$middle
    resume

    * A trial close to the trip can stall the solver at the strobe edge. It is run again from the start with a finer step,
    * twice at most; a third stall leaves DEC unmeasured and fails the bench.
    let stop = time[length(time) - 1]
    if stop < 619n
      echo "ramp step $middle V ended early, run again from the start at 0.4 ns"
      reset
      alter eramp gain = -$middle
      tran 0.4n 620n
    end
    let stop = time[length(time) - 1]
    if stop < 619n
      echo "ramp step $middle V ended early, run again from the start at 0.3 ns"
      reset
      alter eramp gain = -$middle
      tran 0.3n 620n
    end
    set trial_plot = $curplot
    let crossed = -1
    let ratio = v(dec) / v(vdda)
    meas tran crossed find ratio at=618n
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

  * the trip must fall inside the search window
  let low_end = $low
  let high_end = $high
  if low_end < 0.0851 or high_end > 0.1249
    echo "error: trip outside the search window"
    quit 1
  end

  * descent of A at the trip, with the held level from the first run's plot,
  * because a level passed on through a variable keeps only six digits
  let descent = -1
  let after = -1
  meas tran after find v(a) at=565n
  let descent = {$state_plot}.held - after
  if after < 0 or descent < 0
    echo "error: descent of A not measured"
    quit 1
  end
  let offset_uv = (0.02 - descent) * 1e6
  print offset_uv
end
.endc
.end
