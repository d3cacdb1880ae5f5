kisrampcolumn datasheet
=======================

kisrampcolumn is one column of a 12-bit column-parallel ADC for a flat-panel X-ray detector, in IHP SG13G2 with 3.3 V sg13_hv devices and 1.2 V sg13g2_stdcell logic. It converts the reset-minus-signal difference of one pixel in 56 cycles of a 10 MHz clock by a three-scan thermometer code search on a capacitor bank.

The comparator core is drawn, and every figure below comes from its extracted netlist with the other analog blocks on their schematics, unless it says otherwise. Figures of the model and of the routed logic say so. Each names the bench or the run that made it.

Block diagram
-------------

::

   pixel --COL--[sample_switch]--A--+--C2--INP--+ preamp +--StrongARM--SR--DEC--[decision_buffer]--> adc_ctrl
                                    |           |  (AZ)  |
                          cap_bank top plates  INN--C1--VREFN
                    16 groups x 16 Cu + 1 Cu
                    bottom plates B1..B16, BU <--group_switch x17 <--SEL_N, SEL_T (1.2 V) <-- adc_ctrl
                                   VREFP / VREFN / TAPG / TAPU
                    ladder (16 x rppd) --> tap_mux G, tap_mux U <--level_shifter x32 <-- adc_ctrl
                    SH, AZ, CLAMP, COLRST, STROBE <--switch_driver x5 <-- adc_ctrl

The bank is the hold capacitor of the reset level and the ramp generator. Scan 1 switches groups of 16 unit capacitors from VREFP to VREFN, scan 2 moves the group that crossed through the 16 taps of the ladder, and scan 3 moves the separate unit through the same taps. After a step carries the ramp past the held level, the ramp drops back by one step, and CODE = 256c + 16f + u with c, f and u the steps kept in the three scans. C2 holds the signal level and the comparator offset from auto-zero, and C1 is its matched twin on the reference input.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDDA
     - VDDD
     - Temperature
     - Passives
   * - tt
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 3.0 V
     - 1.08 V
     - 85 C
     - wcs
   * - ss_cold
     - ss
     - 3.0 V
     - 1.08 V
     - 0 C
     - wcs
   * - ff_cold
     - ff
     - 3.6 V
     - 1.32 V
     - 0 C
     - bcs

Full scale is 1.0 V at the column (1 LSB = 244.14 uV). VREFP is 1.05220 V at every corner, computed once by ``make vrefp`` from the typical netlist with the extracted comparator core, and VREFN is 0 V. The bench pixel's column sits at 1.6 V at reset, and the signal level lies between 0.6 V and 1.6 V. The column bias takes 2 uA from the bench into IREF.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - COL
     - in
     - column line of the pixel; the 20 uA column sink is inside
   * - VREFP, VREFN
     - in
     - references of the bank and the ladder
   * - IREF
     - in
     - 2 uA bias current
   * - VDDA, VSSA
     - supply
     - 3.3 V analog supply and ground
   * - VDDD, VSSD
     - supply
     - 1.2 V logic supply and ground
   * - COLRST, SH, AZ, STROBE, CLAMP
     - in, 1.2 V
     - sampling, input-hold and strobe lines from adc_ctrl
   * - SEL_N0..16, SEL_T0..16
     - in, 1.2 V
     - two control bits for each bottom plate (groups 1 to 16, then the unit)
   * - TAPG0..15, TAPU0..15
     - in, 1.2 V
     - one-hot tap selects of the group and unit tap buses
   * - DEC_L
     - out, 1.2 V
     - comparator decision, high when the ramp has crossed the held level

Conversion sequence
-------------------

.. list-table::
   :header-rows: 1

   * - Time
     - Clock edge
     - Event
   * - 0 ns
     - rising, cycle 0
     - SH, AZ, CLAMP and COLRST on, every bottom plate to VREFP
   * - 50 ns
     - falling, cycle 0
     - COLRST off, PIXSEL on, the pixel drives COL and A up to the signal level
   * - 150 ns
     - falling, cycle 1
     - CLAMP off, the auto-zero loop settles INP and INN
   * - 250 ns
     - falling, cycle 2
     - AZ off, signal level and offset held on C2
   * - 300 ns
     - rising, cycle 3
     - PIXRST, the pixel moves to its reset level
   * - 450 ns
     - falling, cycle 4
     - SH off, reset level held on A
   * - 500 ns
     - rising, cycle 5
     - PIXSEL off, scan 1 step 1
   * - 0.5 to 2.1 us
     - cycles 5 to 20
     - scan 1
   * - 2.2 to 3.8 us
     - cycles 22 to 37
     - scan 2
   * - 3.9 to 5.5 us
     - cycles 39 to 54
     - scan 3
   * - 5.6 us
     - end of cycle 55
     - CODE and VALID load

A step is switched at the rising edge and decided at the falling edge, when STROBE fires the latch. DEC is registered in one flop at the next rising edge, and the logic acts on it one cycle later, so after a crossing it undoes the crossing step and the speculative step after it. The spare cycles 21, 38 and 55 take the step-back of step 16.

Performance
-----------

The table is written by ``make datasheet-table`` from the run of ``.ci/run`` on a clean clone of this tree, with the shared folder beside it and an empty HOME (``make test``, which runs ``signoff run`` on signoff/kisrampcolumn.toml and signoff/comparator_core.toml). Each corner column holds the figure at that corner. A conversion row gives the signed code error of each code, a mismatch row the worst sample or the sigma, and a row of the flow its figure from the flow's own slow and fast Liberty corners. The status is signoff's own. Rows of the project's own (autozero_settling, cm_loop_stability and the two strobe gate margins) are not in the specification's table, and the last row is the drawn core alone, from its own configuration.

.. include:: performance.rst

Each ramp_settling figure is the worst of five steps in one run (a group step, a return of two groups, a first, a mid and a unit tap at INP, read 50 ns after each clock edge); the step-back of two taps that adc_ctrl makes after each fine crossing is not among them.

The CI run prints figures of the project's own beside the rows, all on the extracted core. With the auto-zero term frozen on C1 and C2, the comparator noise is 116.9 uV at ss_hot (auto-zero term 82.7 uV), within the 120 uV aim. A tap step leaves 0.146, 0.427, 0.232 and 0.045 LSB at the preamplifier output at the strobe (tt, ss_hot, ss_cold, ff_cold), within the 0.5 LSB aim, with an output time constant of 8.28 ns at ss_hot. The INP bend is 0.64, 0.27, 0.79 and 0.83 LSB. The power splits into VDDA 330.8 uW, VREFP 17.6 uW and logic 27.8 uW.

conversion_corners is not met and stands in signoff/pending with its best figure. In the CI run (extracted core) code 3150 moves by -10.0 LSB at ss_hot and ss_cold and +11.0 LSB at ff_cold, a full-scale gain of -0.32 % and +0.35 %. The bank is MIM and follows the capacitor corner, but the INP wiring and devices seen through C2, the wiring on A and the sample switch do not. Against the 10 % of the capacitor corner, those gain moves mean that about 3.4 % of the 5.39 pF on A (C_A of the model_parameters run at tt), about 180 fF, stays put. 3 LSB at code 3150 would leave that share about 50 fF. The repair is a full-scale trim of VREFP once per chip, at 27 C and 3.3 V on the chip's own process and passives, with a compact core that keeps the share small. Neither is built yet (Crossings, in the Design review).

dnl and inl are met in the CI run over 200 mismatch columns of the model, each column with its own bank, ladder, bends and step residuals simulated at the sample's seed. The INL is met by 0.03 LSB. Each coarse step leaves about 0.0014 of its 256 LSB at the strobe, so the DNL and INL spike at every multiple of 256 LSB (M-3 in the Design review). The nominal column alone has a DNL of 0.359 LSB and an INL of 1.021 LSB (model_harness on the parameters of ``linearity --samples 0``, model). model_agreement differs by one code at 21 and 2630 and agrees at the other six.

Curves
------

The eight conversions at every corner, from ``make plot-conversion`` (extracted core, other blocks schematic). Its codes at tt, and codes 1075 and 3150 at the other corners, are those of the CI run.

.. image:: conversion_error.png
   :alt: Code error of the eight conversions at every corner

DNL and INL of the worst of 200 mismatch columns at tt, from ``make plot-linearity`` (model).

.. image:: linearity_tt.png
   :alt: DNL and INL of the worst of 200 mismatch columns

The comparator's input-referred noise density at ss_hot, from ``make plot-noise`` (extracted core, .noise of the preamplifier output over its DC gain). Its integral from 1 kHz to 1 GHz is the comparator_noise figure.

.. image:: comparator_noise_density.png
   :alt: Input-referred noise density of the comparator at ss_hot

Real-number model
-----------------

model/column_model.sv models the analog column with real values, driven by the unchanged adc_ctrl, so every step and step-back is the logic's own. Its equations and the runs that give each parameter are in the README (Real-number model). ``model_agreement`` extracts the parameters at tt, converts each of the eight codes on the model and on transistors, and prints the difference. ``linearity`` builds the model of one mismatch column at a time and finds all 4095 transitions by bisection to 0.01 LSB.

Linearity bench
~~~~~~~~~~~~~~~

Each linearity sample builds the model of its own column from two ngspice runs at the sample's seed. benches/bank_ladder.sp gives the bank and the ladder as above. benches/column_linearity.sp is one transient of one column, with the bias, the extracted comparator core, the decision buffer, the sample switch, the bank, group 1 on its group_switch, the ladder, the tap_mux with its two level shifters for T7 and T8, and three switch_drivers (SH, AZ, and one held low for COLRST, STROBE and CLAMP). It gives C_p, g, a() and b() from a sweep of groups 2 to 16 on one plate line, and both residuals from steps of group 1 that end at the comparator's balance.

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 10 ns
     - AZ and SH open together, with the column at the signal level
   * - 25 to 45 ns
     - the plate line carries A to 1.0 V above the balance
   * - 345 ns to 1.345 us
     - the plate line sweeps A down to 10 mV below the balance (read from 350 ns)
   * - 1.36 us
     - group 1 goes from VREFN to VREFP, and the plate line lifts A by the 10 mV that the sweep left below the balance
   * - 1.56 us
     - coarse step: group 1 from VREFP to VREFN, read 1 ns before, at 50 ns (the strobe) and at 190 ns
   * - 1.76 us
     - group 1 joins the tap bus at T8, and the plate line drops so that only one tap step is left above the balance
   * - 1.86 us
     - tap step: T8 to T7, read like the coarse step

V_os and e_sh are held at zero. Each moves every transition by the same voltage and drops out of the end-point fit (with the block runs' parameters, zeroing both leaves the nominal DNL and INL unchanged to 0.0001 LSB). C_p and g no longer drop out once the bends are in, so they are the sample's own. The run keeps the sweep rate (1 V/us) and the 300 ns at the top of benches/column_sweep.sp, because the bends follow both: a 300 ns sweep moved them by 0.2 LSB or more. Group 1 sits on VREFN during the sweep, since a plate on the tap bus lags the sweep through the tap's source resistance. The run uses trapezoidal integration with steps of up to 10 ns and breakpoints every 5 ns over the first 60 ns of each measured step. Gear integration took twice the Newton iterations on mismatch samples, and without the breakpoints the residuals lose their accuracy.

``make column-agreement`` runs both the block runs (model_parameters) and the linearity bench without mismatch at tt, and compares them with scripts/column_agreement.py. Each bend is taken against its own end-point line over the range that both cover and compared at the block runs' points. The sweep of the block runs (benches/column_sweep.sp) and the column run give the same bends:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Sweep run
     - Column run
     - Difference
   * - a(), largest
     - 0.681 LSB
     - 0.683 LSB
     - 0.008 LSB at most
   * - b(), largest, referred to A
     - 2.776 LSB
     - 2.780 LSB
     - 0.029 LSB at most

Both residuals come from the column run in every bench that uses the model. A separate step run gave 0.00075 and 0.0054 before, because its 2 ns maximum step was too coarse for the tail at the strobe and it put a second group on the tap bus during the coarse step, which adc_ctrl never does in scan 1 (M-2 in the Design review). With 0.5 ns steps on samples 148 and 99 (the smallest and the largest coarse residual of the 200 below), the column run's residuals moved by 0.00011 at most and its bends by 0.017 LSB at most.

The planted fault bank_unit_missing deletes unit C9_16 from the bank schematic. Each fine step of group 9 then falls one LSB short, and codes go missing between 2048 and 2303, so the dnl row fails with 1 LSB.

Model results
~~~~~~~~~~~~~

The parameters at tt, from the model_parameters run of ``make model-convert`` on this tree (build/work/model/parameters), with the extracted core and the other blocks on their schematics:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - C_1 .. C_16, C_u
     - 320.256 fF each, 20.016 fF
   * - R_1 .. R_16
     - 3923.76 to 3923.77 Ohm
   * - C_p
     - 246.96 fF
   * - e_sh
     - +9.67 uV
   * - g
     - 0.93035
   * - A bend, INP bend
     - 0.681 LSB and 630 uV at most
   * - Trip, V_os
     - A 79 uV above A_az, so V_os = -56 uV at INP
   * - Coarse and tap residual
     - 0.0014 and 0.0063 of the step (preamplifier gain 16.5)

``model_agreement`` in the CI run (model against the extracted core, tt) gave the same code at 555, 1075, 1590, 2110, 3150 and 4070, and one code apart at 21 (model 21, transistors 20) and at 2630 (model 2629, transistors 2630). The model's trip run, after the conversion's sampling order, puts the trip 79 uV above A_az, while the comparator_offset bench gives +228 uV for the same core with its own SH injection and ramp step. The difference has not been traced (M-4 in the Design review). A model_agreement run takes about 28 CPU-s in its block runs (the sweep 8.3 s, the trip 15.5 s, the column run 3.8 s, the bank and ladder 0.3 s) and the rest in its transistor conversion.

The 200 samples of ``make plot-linearity`` (run with ``-j 4`` into build/work/model/linearity) took 1,223 CPU-s (1,195 s user and 27 s system, with the plot) and 312 s of wall time, so 6.1 CPU-s per sample. They gave a worst DNL of 0.703 LSB (sample 101, code 2303) and a worst INL of 1.971 LSB (sample 72, transition 1280). Both rows are met, the INL by 0.03 LSB. Before each column carried its own bends and residuals, the worst figures were 0.337 and 1.409 LSB. Five samples (``/usr/bin/time`` on ``signoff sim signoff/kisrampcolumn.toml linearity --corner tt --samples 5``) took 26.4 CPU-s, 5.3 per sample, of which the column run takes about 3.8 s, the bank and ladder run 0.3 s and the transition search 1.1 s. A sample stays within its 10 CPU-s, but the 400 samples of a CI run now cost about 41 CPU-minutes instead of 12. The sweep run of the block runs alone costs 8.3 CPU-s in ngspice at tt.

The nominal column on the linearity bench's parameters has a DNL of 0.359 LSB (code 767) and an INL of 1.021 LSB (transition 1536), against 0.188 and 0.837 LSB with the residuals of the former step run (model_harness +transitions). The bends add 0.02 LSB of that and the residuals the rest. Each coarse step leaves 0.0014 of its 256 LSB at the strobe, so a scan 1 decision is taken about 0.36 LSB below the trip of a fine decision, and the DNL and INL spike at every multiple of 256 LSB. Over the 200 samples the coarse residual lies between 0.00053 and 0.0024 and the tap residual between 0.0048 and 0.0082, and the INL of sample 72 is a bowl of -1.5 LSB near mid-scale with such a spike on it. In a scratch copy with the bank_unit_missing fault, three samples gave a DNL of 1 LSB (9 to 13 missing codes) and an INL of 7.6 to 7.9 LSB.

Conversion control
------------------

adc_ctrl is synthesised, placed and routed on sg13g2_stdcell by the stock ORFS flow for ihp-sg13g2 (``make logic-flow``, or the ``logic_flow`` bench). Yosys reads rtl/adc_ctrl.sv with its built-in slang front end. The flow repairs and times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners of the kit together, with a 5 % derate early and late. Each slack below is read from a report of one corner on the routed design with its extracted wiring. The constraints are in flow/adc_ctrl/constraint.sdc, and each port's delay counts from the clock edge at the clk port.

.. list-table::
   :header-rows: 1

   * - Ports
     - Edge
     - Constraint
     - Reason
   * - clk
     -
     - 100 ns period, 0.2 ns setup and 0.05 ns hold uncertainty
     - 10 MHz conversion clock
   * - dec
     - falling
     - arrives at most 46 ns after it
     - strobe 5 ns, decision time 40 ns, decision buffer 1 ns
   * - start, rst_n
     - rising
     - arrive at most 20 ns after it
     - route along the chip
   * - strobe
     - falling
     - valid at most 5 ns after it
     - the strobe starts the decision
   * - colrst, sh, az, clamp, pixsel, pixrst
     - rising or falling, whichever launches the line
     - valid at most 5 ns after it
     - each edge is a sampling instant or moves COL or A half a cycle from the others
   * - sel_n, sel_t, tap_g, tap_u
     - rising
     - valid at most 5 ns after it
     - leaves the switches and the bank 45 ns before the strobe
   * - code, valid
     - rising
     - valid at most 80 ns after it
     - the column readout takes them at the next rising edge

The strobe is search gated by the low half of the clock, so clk to strobe is timed as a path, and search must settle before the falling edge.

The same gate (an sg13g2_nor2b_1 with clk on A and search on B_N) also holds a race at the rising edge. search is launched by that edge, and the strobe stays low only if clk has risen at A before search moves at B_N. OpenSTA infers no clock-gating check on this cell, so the flow's reporting step times the race itself. At each corner it loads the routed design with that corner's Liberty alone and finds the gate as the one cell that takes search and the clock on its two inputs and drives the strobe output through buffers. It reports the earliest arrival of either edge of search at the data input with the early derate, and the latest rising arrival of clk at the clock input with the late derate. The strobe gate margin is the first minus the second, and it must be at least 0 ns. The bench fails if a report is missing, if the gate is not found or found twice, or if an arrival cannot be read.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Slow
     - Fast
   * - Setup slack
     - 0 ns
     - 3.316 ns (sh, launched at the rising edge)
     - 3.922 ns (dec into its flop)
   * - Hold slack
     - 0 ns
     - 0.390 ns
     - 0.133 ns
   * - Strobe gate margin
     - 0 ns
     - 0.552 ns (search 0.843 ns, clk 0.291 ns)
     - 0.235 ns (search 0.360 ns, clk 0.125 ns)
   * - Violations after detailed routing
     - 0
     - 0, and 0 antenna nets
     -

The figures come from ``signoff sim signoff/kisrampcolumn.toml logic_flow --out build/work/flow``, routed layout with its extracted wiring. That run took 166 CPU-seconds (156 s user and 10 s system). The block holds 11,853 um2 of cells at 49 % utilization.

The slacks are reported with both corners loaded in one OpenSTA session, in which the fast corner takes its pin capacitances from the slow Liberty. With the fast Liberty alone, the same routed design has a setup slack of 3.929 ns and a hold slack of 0.136 ns, and at the slow corner both sessions agree. The strobe gate is timed with one corner loaded for this reason. The two-corner session gives a fast margin of 0.229 ns, 6 ps less.

``make logic-routed`` simulates the routed netlist once in Icarus with the kit's sg13g2_stdcell Verilog models, which carry no delays, and the RTL testbench.

Comparator core layout
----------------------

The comparator core is drawn by layout/comparator_core.tcl in Magic with the kit's device generators: the input pair and the StrongARM pair common-centroid with dummies, the load units interleaved, and C1 and C2 in a common-centroid array inside a ring of dummy units. In the CI run, ``signoff run signoff/comparator_core.toml`` finds no DRC violation and matches it in LVS. The extracted layout covers 79,259 um2 and adds 1,412 fF of wiring. Each differential pair is drawn as mirror images between VSSA shields.

.. image:: comparator_core_layout.png

The noise is an estimate from .noise of the preamplifier output, integrated from 1 kHz to 1 GHz and divided by its DC gain, because ngspice has no periodic noise analysis and its devices are silent in transient.

Not run
-------

- The model rows run at tt only, as the specification asks. Neither the model nor the linearity was run at another corner.
- The crossings of the specification's ranges (``make crossings``) were last run on the widened core before the model, the flow and the bench run-time changes, and not again since (Crossings, in the Design review).
- Power was judged at tt only.
- The gate-level simulation of the routed adc_ctrl carries no delays, because the kit's cell models have none, and no SDF was back-annotated.
- No block other than the comparator core is drawn, so their wiring is the schematic's estimate.
- The full-scale trim is not built, so VREFP is one value at every corner and conversion_corners is missed.
- ngspice has no periodic noise analysis, so the noise is an estimate from .noise of the preamplifier in its hold state.
