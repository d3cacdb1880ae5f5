* Decision time search and timed runs

.control
save a dec strobe vdda

* snload reads the deck again and runs this block inside every resumed run,
* where it must do nothing more
if $?decision_resumed
  echo "saved state loaded"
else
  set decision_resumed
  set num_threads=1

  * keep the sampled state before the preset step, at the timed runs' step
  * A resumed run keeps the step limit of the run that saved it, so the timed
  * runs get a snapshot of their own. snload needs the deck's file name, which
  * signoff sets to run.sp. ngspice logs each stop as "Too many iterations
  * without convergence", which is not a failure here.
  stop when time > 495n
  tran 0.1n 800n
  delete all
  let reached = time[length(time) - 1]
  if reached < 495n or reached > 499n
    echo "error: the sampled state is not before the preset step"
    quit 1
  end
  snsave decision_sampled.snap

  foreach direction rise fall
    strcmp order $direction rise
    if $order = 0
      set preset = 0.05
      set snapshot = decision_rise.snap
    else
      set preset = 0.35
      set snapshot = decision_fall.snap
    end

    * keep the state before the test step, at the trials' step
    remcirc
    source run.sp
    alterparam vr1 = $preset
    reset
    stop when time > 595n
    tran 0.5n 700n
    delete all
    let reached = time[length(time) - 1]
    if reached < 595n or reached > 599n
      echo "error: the $direction state is not before the test step"
      quit 1
    end
    set state_plot = $curplot
    snsave $snapshot

    * bisect the test step
    * snload sets the devices up at 27 C. Setting a model parameter (the bank's
    * cmim_core) to its own value makes ngspice set them up again at the
    * corner's temperature.
    set low = 0.02
    set high = 0.3
    repeat 12
      let middle = ($low + $high) / 2
      set middle = "$&middle"
      remcirc
      snload run.sp $snapshot
      altermod cmim_core tc1 = @cmim_core[tc1]
      alter epreset gain = -$preset
      alter etest gain = $preset - $middle
      resume
      let reached = time[length(time) - 1]
      if reached < 699n
        echo "error: trial at $middle V stopped early"
        quit 1
      end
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

    * measure the gain of the test step at A on the rising search
    if $order = 0
      let first = -1
      let second = -1
      set trial_plot = $curplot
      setplot $state_plot
      meas tran first find v(a) at=595n
      setplot $trial_plot
      meas tran second find v(a) at=645n
      let per_volt = ({$state_plot}.first - second) / ($middle - 0.05)
      if per_volt <= 0
        echo "error: ramp gain not measured"
        quit 1
      end
      let test = $high + 100e-6 / per_volt
      set per_volt = "$&per_volt"
    else
      let test = $low - 100e-6 / $per_volt
    end
    set test = "$&test"

    * time the decision at 100 uV overdrive beyond the trip
    remcirc
    snload run.sp decision_sampled.snap
    altermod cmim_core tc1 = @cmim_core[tc1]
    alter epreset gain = -$preset
    alter etest gain = $preset - $test
    resume
    let reached = time[length(time) - 1]
    if reached < 799n
      echo "error: timed $direction run stopped early"
      quit 1
    end
    let ratio = v(dec) / v(vdda)
    let strobe_ratio = v(strobe) / v(vdda)
    let strobe_at = -1
    let dec_at = -1
    meas tran strobe_at when strobe_ratio=0.5 rise=2
    if $order = 0
      meas tran dec_at when ratio=0.5 rise=1 td=640n
    else
      meas tran dec_at when ratio=0.5 fall=1 td=640n
    end
    if strobe_at <= 0 or dec_at <= strobe_at
      echo "error: $direction decision not measured"
      quit 1
    end
    if $order = 0
      let rise_ns = (dec_at - strobe_at) * 1e9
      print rise_ns
      set rise_ns = "$&rise_ns"
    else
      let fall_ns = (dec_at - strobe_at) * 1e9
      print fall_ns
      set fall_ns = "$&fall_ns"
    end
  end

  let decision_ns = $fall_ns
  if $rise_ns > $fall_ns
    let decision_ns = $rise_ns
  end
  print decision_ns
end
.endc
