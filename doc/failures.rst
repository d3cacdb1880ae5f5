Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from schematic simulations at the corner named.

Preamplifier gain below 12
--------------------------
With five bleed pairs on each output the gain was 10.4 at tt. Seven pairs and an input pair widened from 12 um to 14 um raised it to 12.45 at tt (11.92 at ff_cold).

SR latch offset
---------------
The first SR latch was two NAND gates fed straight from the StrongARM outputs, so the two sides were loaded unequally depending on the stored decision. That gave about 10 mV of latch offset (about -477 uV referred to A) and hysteresis. Identical inverters on both StrongARM outputs in front of a NOR latch brought the offset to -6 uV.

Noise bench read in the wrong unit
----------------------------------
ngspice already reports onoise_total in volts rms, and the first bench took its square root again. The bias resistors of the floating inputs also mattered: 1 GOhm halved the gain at 1 kHz and 1 TOhm stopped the operating point converging. 100 GOhm with noisy=0 is used.

Held error after the column discharge
-------------------------------------
Splitting the bleed sinks between the two outputs, so that they follow the output average, did not remove the error that auto-zero stores after COLRST. It was 7.0 LSB at tt and 14.5 LSB at ss_hot, and it follows the slope of A when AZ opens: the stored error is about R_cm * C2 * dA/dt. A part of the cause was the sample switch (a few kOhm into the 5.25 pF bank), which set a time constant above 20 ns. The NMOS of the switch is now 10 um wide (at most 948 Ohm from 0.5 V to 1.7 V at ss_hot).

With the larger switch the error grew to 15.3 LSB at tt and 40.5 LSB at ss_hot, after the auto-zero level was raised for noise. The rise of A from 0 V kicks INP by about 0.45 V through C2 on one side only. The differential part of the kick is restored by the pair's gm, but the common-mode part only by the load units (about 74 uS per side on 2 pF), and the recovering INP pulls charge out of A through C2 while the follower is still settling it. An auto-zero switch twice as wide and ideal extra common-mode conductance in simulation did not cure it on their own. The sampling instants were moved by half a cycle (AZ opens at 250 ns, SH at 450 ns), which gave the signal level 200 ns. That alone left 5.0 LSB at tt and 18.6 LSB at ss_hot, because the common-mode restoring conductance at ss_hot was only 46 uS per side (53 ns).

A common-mode loop now senses OUT1 and OUT2 and drives the tail during auto-zero (125 uS per side at ss_hot, 10 ns). Left running after AZ opened, the loop made the tail current follow the output common mode and raised the INP bend from 0.48 to 1.2 LSB, so a PMOS switch on AZB now holds the tail gate on its own capacitance once AZ opens. Output clamps that conduct only during auto-zero cut the held error further but leaked 0.5 uA (tt) to 2.4 uA (ss_hot) at balance, which would change the stored offset when AZ opens, so they were not kept. The remaining error (1.84 LSB at tt, 7.04 LSB at ss_hot) is a large-signal recovery: the body-affected NMOS auto-zero switch and the 20 to 30 uA of the load units return the charge of the INP kick 50 to 90 ns late.

Whole conversion 13 LSB high
----------------------------
The first whole conversion at code 2048 at tt gave code 2061 against an input of 2048.5 LSB. The held error above accounts for nearly all of it. With the sampling instants moved by half a cycle, the same input gave 2049.

Common-mode loop slowed the output
----------------------------------
Sense gates of 2 um on OUT1 and OUT2 raised the output time constant at ss_hot to 6.01 ns (limit 6 ns). Gates of 1 um gave 5.87 ns.

Noise bench lost its operating point
------------------------------------
With AZ open the held tail gate has no DC path. A 1e11 Ohm bias let a few pA of hold-switch leakage turn the tail off at ss_cold (gain 0.002), and a 1 MOhm bias let the preamplifier latch. INP and INN are now held by 1e9 H inductors, which are open from 1 kHz, and the tail gate is tied to the common-mode sense through 1 kOhm.

d_cosim hang with one wide output vector
----------------------------------------
A wrapper with one 85-bit output vector hung ngspice, and any output bit between 24 and 31 at 1 looped forever. The Icarus shim keeps one 32-bit word for each port. adc_ctrl is now loaded with its own ports, none wider than 17 bits, most significant bit first.

Unknown outputs in the reset test
---------------------------------
The reset test counted 85 unknown bits because rst_n started at 0, so no falling edge reached the asynchronous-reset flops before the first clock. The testbench starts rst_n high and asserts it at 5 ns.

Slow logic power run
--------------------
An XSPICE file source for the decisions set trtol to 1, made about 1.5 times more time points and stopped with a time step too small. The decisions are now a plain PWL source. Each Newton iteration loads all 5,776 PSP devices of the cell netlist, about 30 ms, and a time point takes about five iterations at the edges and two between them. With a 2 ns maximum step the run took 5,716 time points and 15.4 CPU-minutes at tt. Steps of up to 10 ns between the edges bring it to 3,559 time points and 9.7 CPU-minutes. The rest is set by the clock edges, about 30 time points and 150 iterations each, and a looser trtol or reltol saved a tenth of the iterations at most, because the fewer points took more iterations each.

The clock now starts with the conversion's first edge at 150 ns, because reset holds every flop before it. Steps grow to 50 ns, the operating point is found by source stepping (143 Newton iterations against 347 for gmin stepping, which ngspice takes after the direct solve fails on a noise node of the cells), and each move of the decisions reaches the logic run as one straight edge (20 PWL points in place of 121 for code 2048). Every clock edge still costs about 23 time points, because ngspice cuts the step to a tenth at each corner of a PWL source and then at most doubles it from one point to the next. The logic deck of the power run at tt (code 2048, decisions of the transistor conversion with the extracted core, logic on the kit's cell netlists) was run twice side by side with ngspice, before and after the change:

=======  ===========  =================  =====  ===========
Deck     Time points  Newton iterations  CPU-s  Logic power
=======  ===========  =================  =====  ===========
Before   3,331        16,369             657    27.752 uW
After    2,654        14,721             579    27.765 uW
=======  ===========  =================  =====  ===========

The standalone logic_power bench (code 2630) gave 28.3735 uW against 28.3623 uW before. Over the first 1.2 us of the standalone deck, options that did not help were a smooth clock from a B source (a tanh of a sine, with no corners), which stopped with a time step too small at CLK at 291 ns, and abstol 1e-9 with vntol 1e-5, bypass=1, rshunt=1e12 and a charge integrator with a thousand times less capacitance, which changed the iterations by 2.3 % at most.

Cascodes squeezed at the higher auto-zero level
-----------------------------------------------
Moving the preamplifier outputs from 0.86 V to 1.3 V left the PMOS cascodes with almost no drain voltage at a VBC of 0.26 V. The VBC resistor string grew from 4 to 12 segments, so VBC is about 0.8 V and every device keeps at least 0.32 V.

Load units made half the noise
------------------------------
The load and bleed units ran at a low overdrive and made about half of the preamplifier's noise (138.5 uV at ss_hot). Narrow 0.3 um units at a 1.3 V output level cut their share to about a quarter and raised the gain. The cross-gated units are slightly longer than the diode units, which brings the output time constant back under 6 ns. The noise is now 114.5 uV at ss_hot.

Ramp errors rounded to 1 uV
---------------------------
ngspice measures keep seven digits, so levels near 1.1 V came out in 1 uV steps (0.004 LSB), and two different settling errors read exactly equal. Each node is now measured against its own first point.

Power-up run stopped early
--------------------------
The power-up transient stopped with a time step too small when all 66 identical level shifters flipped together as VDDD rose, and the measures printed values from the partial run. A 1 ns maximum step, Gear integration and reltol 1e-4 fixed it, and the decks now fail when a run ends early.

Floating A drifts in the ramp bench
-----------------------------------
A drifts up by about 8 uV/us in the ramp settling bench, which read the unit step 1 to 4 % low over a 400 ns window. The model shows no gate leakage, and the cause is not confirmed. Step sizes are read 150 ns after each edge, and the settling error is still taken against the level at 399 ns.

Decision-path bench stalled
---------------------------
The decision-path bench stopped with a time step too small at a latch event at ff_cold. A 0.2 ns step limit on its search runs fixed it. In an ngspice B-source, a brace expression of the form {1 - prev} evaluated wrongly, so it is written (1 - {prev}).

Operating point of the whole converter
--------------------------------------
The first whole-converter run failed its operating point (timestep too small, every node not a number). The level shifters, the StrongARM and the SR latch are bistable, and the bottom-plate nodes and A float at DC. The conversion bench now starts from zero with uic and lets the first conversion, which is never judged, bring every node to a real state.

Bench pixel servo ran away
--------------------------
The replica pixels that set the pixel gate levels were first servoed by linear controlled sources of gain 1e4. With a column target of 2.0 V, which the NMOS select switch cannot pass at a 3.3 V gate, the gate was driven to hundreds of volts. The servo is now bounded to 0 V to 3.0 V, and the column reset target is 1.6 V, which the select switch passes at 3.0 V.

Conversions at ss_hot too slow
------------------------------
Three conversion runs at ss_hot (codes 1075, 3150 and 1023.7 LSB) did not finish within 30 minutes while eight to ten runs shared the eight cores, where the same runs at tt took 10 to 15 minutes. A shortened copy of the same deck showed it is not only the load: its first microsecond took 85 s of CPU at tt and more than 290 s at ss_hot. The log of the CI run at ss_hot then showed the cause: the transient stops at 3.85 ns with a time step too small on the branch of breplica_judged. The replica servo of the bench pixel (a tanh of gain 1e5 around the replica follower) is too stiff to start from zero at ss_hot. This is a fault of the bench, not of the converter, and it left conversion_corners unmeasured at ss_hot. Each replica gate is now an integrator on 1 pF driven at 200 uS by the column error, a first-order loop of about 6 ns that has settled long before the pixel is selected, and the bench fails if a replica is more than 10 uV off its target at the end. The conversion of code 3150 at ss_hot then ran through in 344 CPU-seconds (``signoff sim signoff/kisrampcolumn.toml conversion --corner ss_hot --at code=3150``, schematic).

Logic power run slowed by every time point of the conversion
------------------------------------------------------------
The power bench first passed every time point of the converter's decision output (about 19,000) into the logic run as a PWL source. Each became a breakpoint, and the logic run took over 30 CPU-minutes where 17 were expected. The decisions were then cut to the points where the level moves (about 100), and now to the two ends of each move (20 points for code 2048).

Two conversions in every conversion run
---------------------------------------
Each conversion run converted 4095 - code first, so that the judged conversion started from a real previous state, and took 750 CPU-seconds at tt for code 1075. The run now converts once. It starts from zero with every bottom plate on VREFN, and A and INP start one full-scale step below the previous reset level and the auto-zero level, so the plates' return to VREFP leaves A at about 1.6 V and INP at its auto-zero level before COLRST. That is the state a conversion of code 0 leaves, which gives INP the deepest kick when COLRST pulls A down (the first single-conversion form started INP a full-scale step higher, as after a conversion near full scale). The same code took 303 CPU-seconds in the single-conversion form (``signoff sim signoff/kisrampcolumn.toml conversion --corner tt --at code=1075``, schematic, before the leaner control cells), and 225 to 250 CPU-seconds at every corner in the final design with the extracted core.

Bench pixel too slow for the column and the bank
------------------------------------------------
The bench follower was sized for gm + gmb of 350 uS on the 2 pF column, but while SH is closed it also drives the bank, about 7.25 pF in all. The reset level was still 1.52 LSB short 150 ns after the step at ss_hot (0.086 LSB at tt), as measured by the pixel_settling bench. At 20 uA the follower works near weak inversion, so width buys little: 150 um with a 60 um select switch gives 517 uS at ss_hot and leaves 0.107 LSB (``make pixel-settling``, schematic).

Logic power undercounted between time points
--------------------------------------------
The logic run averaged the current of the VDDD source over its time points with Gear integration. The cells' edges draw current in spikes shorter than a step, and Gear's charge between two points is not the trapezoid of their currents, so over the first 1.2 us the average read 24.15 uW where the charge through a 100 ns supply filter gave 28.51 uW at the same 2 ns step. The filter itself stopped the full run with a timestep too small at a clock edge, at 5 ns and at 2 ns steps. The logic run now integrates with trapezoids and a 2 ns step limit, which gave 28.11 uW over the whole conversion of code 2048 at tt (the decisions of a conversion run on the schematic, logic on the kit's cell netlists). The supply current now also drives a current-controlled source into a capacitor, whose charge follows the same integration formula as the cells' own charges, and the power is read from that charge at two time points placed exactly at 150 ns and 5.75 us. The figure then no longer depends on the method or the step. The average of the current over the points read 0.4 % below that charge even with trapezoids, because ngspice takes a backward Euler step after each breakpoint.

Holder well on VDDA
-------------------
The first input holders had their wells on VDDA. With INP near 1.3 V the body effect put the threshold above the auto-zero level, and a 5 um holder passed only about 1 uA at a gate drive of 1.3 V. The holders could not reach the hold level, and 20 LSB was held at tt. Each holder's well now sits on its own bias node, which follows INP while holding and goes to VDDA when released.

Holder bias kicked IBP
----------------------
The holders were first biased by 16 mirror units on IBP with switched drains. At release the drains kicked IBP by 80 mV, which took more than 100 ns to recover, moved the common-mode reference and left 0.9 LSB held at tt. The holders are now fed from VDDA through rhigh, which gave 0.17 LSB at tt.

Tail held while clamping
------------------------
A second tail hold switch on CLAMP kept the tail at its old value while holding. CMOUT drifted while the loop was open and kicked the tail when it closed again, which raised the held error. The common-mode loop is now left closed while holding. Breaking the auto-zero path while holding did not work either, because the holders only sink and the bias alone could not bring INP back up after the column discharge (1.4 LSB at tt).

Larger C1 and C2 slowed the column
----------------------------------
Four 1 pF units per side lowered the auto-zero noise from 84.6 uV to 67.5 uV at ss_hot, but held 12.0 LSB at ss_hot, and four 0.75 pF units held 3.5 LSB. A larger C2 loads the column while it settles and slows the auto-zero loop, so the units stay at 0.5 pF. On the extracted core with MF0 of 4.5 um, units of 20.4 um (0.63 pF) brought the total with the auto-zero term to 117.9 uV but held 0.74 LSB at ss_hot, so the auto-zero term is lowered through the preamplifier instead (Output pole against the noise).

Common-mode drift after the holders let go
------------------------------------------
With the holders alone, 1.04 LSB was still held at ss_hot. After release the output common mode drifted for about 100 ns (common-mode loop gain 2.5, about 5 MHz) and dragged A through C2. MF0 of 3 um and MRR of 0.55 um raise the loop gain to about 4.8, with at least 61 deg of margin, and leave 0.21 LSB at ss_hot.

Settling bench stopped at ff_cold
---------------------------------
The auto-zero settling bench stopped with a time step too small at ff_cold on the operating point of a run after a reset. Grounding the reference nodes while released (MQP, MQP2) was not enough, so the bench sets rshunt=1e13, which moves INP by nanovolts over the run.

Offset grew with the holders
----------------------------
With the whole sampling sequence through real level shifters, the residual offset was 463.2 uV sigma of 30 samples at tt on the schematic (limit 400 uV). Each sample holds INP and INN at a level set by its own holder mismatch, while its auto-zero level is set by its own load mismatch, so the common-mode step at release differs from sample to sample and drags A through C2 while the common-mode loop settles. A common-mode loop about twice as fast gave 210 uV on 10 samples but held 0.74 LSB at ss_hot, so the row stays open.

Whole-converter run stopped at its first time step
--------------------------------------------------
With the three-way latch in the group switch, the conversion run, which starts from zero with uic, stopped at 1.2 fs with a time step too small on a group switch gate. The links between the stacked PMOS had only junction capacitance, and all three gates of every decoder start together from 0 V. Each link now carries a 1 fF estimated wire load.

Tap switches on while VDDD was off
----------------------------------
The first lean level shifter had four devices. With VDDD at 0 V nothing held OUT low, it settled at 0.75 V, and every tap switch conducted, so VREFP carried 22.7 uA instead of the ladder's 12.9 uA in the power-up run. NMOS hold-downs cross-coupled to the outputs, and a weaker pull-up on the more heavily loaded OUT, make the latch come up with OUT low.

Sampling edges 1.2 ns apart
---------------------------
The level shifter's OUTB rose about 1.2 ns before OUT fell, so when SH opened, the PMOS of the sample switch turned off while its NMOS still tied A to COL, and the charge of the NMOS and of the PMOS dummy reached A uncancelled: +0.31 LSB at ss_hot, -0.79 at tt and -2.17 at ff_cold. SH, AZ, CLAMP, COLRST and STROBE now use switch_driver, which derives both polarities from one node (skew at most 0.04 ns at every corner), and the NMOS dummy is 4.5 um. The step on A is between -0.33 and +0.30 LSB at the four corners and at ff, 85 C, 3.0 V (``make injection``, schematic).

Mid-tap step still moving at the preamplifier output
----------------------------------------------------
With the real comparator on A, the mid-tap step at ss_hot left 0.25 LSB at INP but 0.51 LSB at the preamplifier output at the strobe instant, because the preamplifier's own time constant adds to the ladder's. The ladder segments were shortened from 19 um to 15 um (3.4 uA more ladder current), which gives 0.08 LSB at INP and 0.23 LSB at the output (ramp_settling at ss_hot, schematic comparator).

Ramp bench lost its operating point with the real loads
--------------------------------------------------------
With the real sample switch and comparator on A, A held only through 1e12 Ohm had no defined operating point at ss_hot, because the switch's leakage outweighs the hold resistor. SH now stays closed until 151 ns, so A starts at the column level. A second bank with its own sample switch, kept for the full-scale step, took 18 Newton iterations per time point, so the full-scale figure is now sixteen coarse steps on A.

Extracted comparator core tripped outside the decision bench's search window
-------------------------------------------------------------------------------
The decision bench searched its test step from 0.1 V up, and the schematic trips at 0.1004 V. The drawn latch loads LP and LN, and X1 and X2, unevenly (43.3 against 45.4 fF, 37.8 against 39.3 fF), which moved the trip point to 0.0960 V at tt, and matching the latch tracks brought it to 0.0980 V. The search now starts at 0.02 V and the bench fails when the trip point lies outside its window.

Output pole doubled by the drawn wiring
---------------------------------------
The extracted preamplifier output time constant is 10.2 ns at ss_hot against 5.4 ns on the schematic (comparator_noise, extracted core). OUT1 and OUT2 carry about 60 fF of wiring each against the 5 fF that the schematic estimated, mostly the tracks along the 14-unit load row and the spine to the StrongARM inputs. Splitting the load row saved only 2 to 3 fF. Longer cross-gated loads (3.6 um and 4.4 um) brought it to 7.6 ns and 6.7 ns but lowered the gain to 10.1 and 8.2, raised the noise to 104.8 and 112.5 uV and moved code 21 at tt from -5.0 LSB to -7.0 and -8.0 LSB, so they were not kept.

Metal areas of narrow generated devices
---------------------------------------
The kit's generator leaves the Metal1 contact of a 0.3 um wide transistor at 0.063 um2 and the Metal2 of a gate contact at 0.067 um2, which fail M1.d and M2.d. Turning the bottom gate contact off breaks the pSD enclosure of the gate instead, so the layout script pads these shapes to the minimum areas.

Codes low on the drawn core
---------------------------
With the extracted comparator core every code at tt came out low: -5.0 LSB at code 21, -2.0 to -3.0 LSB from 555 to 3150 and -4.0 LSB at 4070. The same run with the schematic core gave -1.0 LSB at code 21. The nominal offset of the extracted core was about +960 uV, against about 0 on the schematic. Removing one extracted coupling at a time showed that the StrongARM nodes carried it, at about 0.3 mV referred to the input for each femtofarad of difference between X1 and X2. X1 ran beside HG (6.1 fF) and X2 beside XT and DEC (4.2 and 7.9 fF), because the mirrored track group ended on different neighbours at each side. The layout now draws each differential pair as mirror images with a VSSA shield at both ends of every mirrored group, and the cross-coupled latch pairs are four times larger, so X1 and X2 are less sensitive. The nominal extracted offset is now -60 uV at tt (`signoff sim signoff/kisrampcolumn.toml comparator_offset --corner tt --samples 0`), and code 21 converts within 0.01 LSB at tt in the clean-clone CI run.

Full scale follows the MIM corner less than the bank does
---------------------------------------------------------
On the extracted core the conversion of code 4070 at tt moved to -16.0 LSB with wcs passives and +10.0 LSB with bcs passives, and code 3150 gave -12.0 LSB at ss_cold, -7.0 at ss_hot and +5.0 at ff_cold. The wiring of the drawn core on A and on INP (reaching A through C2), and the MOS capacitance on INP, do not follow the MIM corner, while VREFP is set once at tt. The kit gives extracted wiring as its cparasitic device, whose value follows the capacitor corner (1.1 at wcs, 0.9 at bcs) like the MIM capacitance, but the sign-off extraction writes plain capacitors. On an intermediate version of the redrawn core, the full_scale bench gave a step per volt that moved by +0.31 % at ss_cold and -0.36 % at ff_cold against tt, and by +0.07 % and -0.08 % with the core's extracted wiring scaled as cparasitic, so most of the spread comes from the wiring not following the corner. The final redrawn core keeps A on the middle capacitor columns, and in the clean-clone CI run the conversion of 3150 LSB gives -8.0 LSB at ss_cold and +9.0 LSB at ff_cold with plain wiring, and -2.0 and +2.0 LSB with the wiring on the kit's corner (the conversion_tracking bench, which stands in for the row).

Holder mismatch stored at release
---------------------------------
With a holder on each input, each mismatch sample held INP and INN at levels of its own, and the residual offset was 463.2 uV sigma of 30 samples at tt on the schematic. One holder on INP and a 2 um NMOS that shorts INN to INP while holding release both inputs at one level. With the larger cross-coupled latch pairs the schematic gave 317.6 uV sigma, and the redrawn core 329.1 uV on its extraction (236.6 uV once the preamplifier was widened).

Operating point lost in the auto-zero settling bench
----------------------------------------------------
The bench's replica pixels were servoed to their column targets by tanh sources of gain 1e5. With the extracted core at tt every DC operating point method failed on them, and the fallback transient operating point stopped at IREF, so the run after a reset gave no value. Each replica gate is now an integrator (2e-4 A/V into 1 pF) that settles to the target before the transient, and the bench fails when a replica is more than 10 uV off. The held errors that did settle before moved by less than 0.01 LSB.

Offset bench stalled at the strobe edge
---------------------------------------
Sample 16 of the offset bench on the schematic stopped 1.6 ns after the strobe with a time step too small (reported at IREF) on the ninth trial of its search, which lay within about 15 uV of the trip at A. The same trial stalled again with the step 0.1 uV larger, so the stall follows the time points and not the overdrive. A trial that ends early is now run again with a 0.4 ns and then a 0.3 ns step, which passed, and a third stall fails the bench.

Offset search repeated the sampling sequence
--------------------------------------------
Each of the nine trials of the offset search ran the whole 620 ns transient, although the trials differ only after the ramp step at 520 ns, so one sample took about 70 CPU-seconds at tt. The bench now runs the sampling sequence once, stops at 515 ns and keeps the circuit's state with snsave. Each trial loads that state with snload, sets its ramp step through the gain of a controlled source and resumes to 620 ns, so it still decides on the real latch after the whole sequence through the real drivers. snload reads the deck again and runs its control block, which therefore does nothing once its own variable is set, and it needs the deck's file name, which signoff sets to run.sp. A trial that stalls is still run again from the start with a finer step.

The nominal run went from 69.4 to 24.0 CPU-seconds and three mismatch samples from 208.7 to 69.5 CPU-seconds (``signoff sim signoff/kisrampcolumn.toml comparator_offset --corner tt --samples 0``, then ``--samples 3``, extracted core). Every trial decided as before, and the offsets are the same to the microvolt (+228 uV nominal, and -133, +201 and +479 uV for samples 1 to 3). The held level is read from the plot of the first run at the end. A first version passed it on through a variable, which keeps six digits, and moved the samples by up to 4 uV. Each trial drops the plot of the one before, and a trial that does not reach 620 ns, whether it stalled or its snapshot did not load, is run again from the start. A 1 ns step limit on the same search saved 9 % of the CPU but moved sample 2 from +201 to +232 uV, because its seventh trial, about 0.1 mV of ramp step from the trip, decided the other way, so it was not kept.

Decision search repeated the sampling sequence
----------------------------------------------
Both decision benches (comparator_decision in the converter's configuration and in the drawn core's own) bisected the trip with 12 transients of 700 ns at a 0.5 ns step limit in each direction, and then timed each direction with a run of 800 ns at 0.1 ns. The trials differ only after the test step at 600 ns, and the two directions only after the preset step at 500 ns, but every run went through the whole sampling sequence again, so one corner took 84 to 105 CPU-seconds. The two decks now share one search, ``benches/decision_search.inc``. It runs the sampling sequence once up to 495 ns at 0.1 ns and keeps that state with snsave. For each direction it runs the sequence again at 0.5 ns with the preset applied, stops at 595 ns and keeps that state as well. Each trial loads the second state with snload, sets its test step through the gain of a controlled source and resumes to 700 ns, and each timed run resumes from the first state. Every run still decides on the real latch after the whole sequence.

A resumed run keeps the step limit of the run that saved its state, which is why the timed runs have a snapshot of their own. Timed runs resumed from the 0.5 ns state read both decision times about 0.03 ns short at tt (4.092 and 3.182 ns on the converter's bench), so that form was not kept. snload also sets the devices up at 27 C, whatever the corner, and keeps the corner's temperature only in the circuit state that it restores. In the first version the trials at ss_hot therefore ran at 27 C. DEC settled ten times lower, the search went the other way from its ninth trial, and rise_ns read 5.21 ns against 5.02 ns. Each resumed run now sets one model parameter of the bank's capacitors (cmim_core tc1) to its own value, which makes ngspice set every device up again at the restored temperature. The offset bench runs its trials at tt only, where this does not arise, but it now sets the devices up again the same way, so that a run at another corner is right too (its nominal offset at tt stays at +228 uV, and ss_hot gives -315 uV, ``signoff sim signoff/kisrampcolumn.toml comparator_offset --samples 0``). ngspice logs each stop before a snapshot as "Too many iterations without convergence", which is not a failure.

Every trial decides as before, and the figures below are the same before and after to 0.0002 ns. The converter's bench has the extracted core with the bias, the sample switch and the decision buffer on their schematics (``signoff sim signoff/kisrampcolumn.toml comparator_decision --corner C``), and the core's bench has the extracted core alone (``signoff sim signoff/comparator_core.toml comparator_decision --corner C``). decision_ns is rise_ns at every corner. The CPU time is user and system of the whole ``signoff sim``, measured with ``/usr/bin/time``, which includes about 1.5 s for the extraction. The runs at ss_cold and ff_cold were made side by side on a loaded machine, hence their larger times.

=========  =======  ===============  ==============  ===============  ==============  =============  ============
Bench      Corner   rise_ns, before  rise_ns, after  fall_ns, before  fall_ns, after  CPU-s, before  CPU-s, after
=========  =======  ===============  ==============  ===============  ==============  =============  ============
converter  tt       4.1249           4.1249          3.2184           3.2183          105.4          52.8
converter  ss_hot   5.0174           5.0174          3.6407           3.6407          103.3          52.6
converter  ss_cold  4.5305           4.5305          3.3548           3.3548          142.8          80.6
converter  ff_cold  3.8164           3.8164          3.1010           3.1010          137.5          81.0
core       tt       4.2599           4.2599          3.3239           3.3239          83.6           45.3
core       ss_hot   5.0979           5.0979          3.7175           3.7175          91.8           44.4
core       ss_cold  4.6148           4.6150          3.4545           3.4545          115.1          69.0
core       ff_cold  3.9914           3.9914          3.2886           3.2886          114.8          71.5
=========  =======  ===============  ==============  ===============  ==============  =============  ============

Ramp settling run held to 0.5 ns steps
--------------------------------------
The ramp settling run took about 115 CPU-seconds at each corner with a 0.5 ns step limit over its 3.8 us, and the fault ladder_segments_long runs it again at every corner. Its settling errors are small differences of held levels, and they moved by up to 0.006 LSB at tt and 0.007 LSB at ss_hot between a 0.5 ns and a 0.25 ns limit, some up and some down. That is the bench's own resolution, and error_lsb at ss_hot with a 0.25 ns limit is 0.1271 (the 0.25 ns runs are the signoff deck run again with ngspice with only the limit changed). A 1 ns limit halves the run, keeps every settling error within 0.005 LSB of the 0.5 ns run, and keeps the step sizes, the level shifter's delays and its charge within 0.2 % (``signoff sim signoff/kisrampcolumn.toml ramp_settling``, extracted core on A):

======  =================  ===============  =============  ===========
Corner  error_lsb, 0.5 ns  error_lsb, 1 ns  CPU-s, 0.5 ns  CPU-s, 1 ns
======  =================  ===============  =============  ===========
tt      0.0905             0.0908           116.3          59.3
ss_hot  0.1335             0.1291           113.7          57.6
======  =================  ===============  =============  ===========

The tap error at the preamplifier output moved from 0.149 to 0.146 LSB at tt and from 0.426 to 0.427 LSB at ss_hot. A 2 ns limit took no less CPU than 1 ns and moved that figure by 0.02 LSB at tt, and 5 ns moved it by 0.12 LSB, so neither was kept.

Conversion run held to a trtol of 1
-----------------------------------
ngspice lowers trtol from 7 to 1 when XSPICE devices are present (the bridges and d_cosim of the conversion bench), which multiplies the time points. The earlier finding that dropping the 2 ns step limit made more time points came from ngspice's own limit, min(tstep, tstop/50), which is 0.5 ns for this run. A 5 ns limit changed nothing (217.0 against 218.6 CPU-seconds for code 1075 at tt), so the steps are set by the truncation error and not by the limit, and the limit stays at 2 ns. ``.option xtrtol=3`` sets trtol to 3 in place of 1 (xtrtol=7 stopped with a time step too small at 5.3 us):

====  ========================  =======================  ==============  ==============
Code  Code and error, trtol 1   Code and error, trtol 3  CPU-s, trtol 1  CPU-s, trtol 3
====  ========================  =======================  ==============  ==============
1075  1075, +0.0133 LSB         1075, +0.0133 LSB        218.6           166.0
3150  3149, -1.00 LSB (CI run)  3149, -0.9998 LSB                        196.7
====  ========================  =======================  ==============  ==============

Each run is ``signoff sim signoff/kisrampcolumn.toml conversion --corner tt --at code=N`` on the extracted core, and the two runs of code 1075 ran side by side. The figure with trtol 1 for code 3150 is the one of the clean-clone CI run in the README. The other six codes at tt and the corners have not been converted with trtol 3 yet.

The same option in the conversion of the power run took 7,994 time points in place of 10,614 and brought the whole power run from 768.1 to 696.2 CPU-seconds at tt, with 0.37618 mW against 0.37627 mW. That is 9.4 % of the run, under the tenth of a bench's CPU that a change of solver settings was first asked to save, but the whole sign-off then stood at 149 CPU-minutes against its 150, so the power run takes the trtol of 3 as well.

Logic power run stopped between larger steps
--------------------------------------------
With steps above 2 ns between the clock edges the logic power run stopped with a timestep too small, each time at or just after a rising edge, and ngspice named CLK as the node in trouble. With the PULSE clock it stopped at the start of an edge (549.9 ns with trapezoids and 50 ns steps, 2.35 us and 4.65 us with Gear and 50 or 10 ns steps). The same clock written as PWL corners got past those edges, but trapezoidal runs still stopped 0.5 to 1.3 ns after a rising edge (2.05, 3.15 and 5.65 us). There the trapezoids rang, and CLK and the supply current changed sign at every time point (2 mV and 1 mA between the edges). With xmu 0.4 the ringing is gone and the runs of codes 1998 and 2630 at tt ran through. Gear did not ring either, but it read 3.3 % more logic power than the 2 ns trapezoidal run and took more time points.

Logic power differs with the step at the edges
----------------------------------------------
The charge of one clock edge depends on how finely the edge is resolved. Over the first 400 ns of code 2630 a run with reltol 1e-4, trtol 1 and 0.5 ns steps drew about 2 % less charge at each edge than the 2 ns trapezoidal run, and Gear with larger steps about 1.5 % more. The damped trapezoids read 29.157 uW at tt for code 1998, 1.3 % above the 28.772 uW of the 2 ns run, so the logic figure is likely a few percent high.

INP bend from neighbours that swing
-----------------------------------
On the first drawn core the INP bend that autozero_settling prints was 2.2 to 2.7 LSB, against 0.46 LSB on the schematic. INP ran beside OUT1, D1 and TAIL (4.3, 3.2 and 5.7 fF), which swing with the preamplifier's state when the held difference is large, so their charge reaches A through C2 and depends on the input. VSSA shields now separate INP from every net that swings, and the bend is 0.41 to 0.68 LSB over the four corners in the clean-clone CI run.

Inner nets unnamed while the layout lagged the schematic
--------------------------------------------------------
After the schematic moved to one holder and before the layout followed it, benches that probe inner nets of the core (xdut.out1 in autozero_settling, the initial conditions on INP and INN in the conversion and power runs) stopped with "no such vector" or an .ic syntax error on the extracted core, because the extracted netlist is named from the LVS match. They ran again once the layout matched.

Common-mode loop margin on the drawn core
-----------------------------------------
On the redrawn core the common-mode loop had 59.7 deg of margin at tt and 58.8 deg at ff_cold (autozero_loop, extracted core). Its two poles sit close together, one on TAILGATE behind MF0 and one on the outputs, which also carry C1 and C2 through the auto-zero switches. A capacitor on TAILGATE raised the margin (1 pF: 67.7 to 69.1 deg) but slowed the recovery after release, so the held error at ss_hot became 4.06 LSB with 1 pF, 1.33 LSB with 0.4 pF and 0.29 LSB with 0.2 pF. The held error depends on how far the common mode has come back when AZ opens, so it does not fall steadily with the margin. MF0 was widened from 3 um to 5 um instead. That lowers the loop gain from 4.8 to 3.6 and moves the TAILGATE pole up, which gave 65.3 to 71.5 deg and a held error of 0.07 to 0.15 LSB over the four corners. The capacitor trials were made on copies of the extracted netlist with the one change applied; the figures for 5 um are from ``signoff sim`` of autozero_loop and autozero_settling on the redrawn layout.

Output pole against the noise
-----------------------------
The tap step at the preamplifier output left 0.746 LSB at the strobe at ss_hot (output time constant 10.7 ns). One pole sets both the settling and the noise bandwidth, so making the outputs lighter alone trades one for the other. On copies of the extracted netlist, halving the outputs' wiring to VSSA gave 0.468 LSB but 97.4 uV of noise (from 88.8 uV), halving the latch inputs gave 0.591 LSB, and load units of 0.375 um (1.25 times the current) gave 0.569 LSB and 91.1 uV, because the 9 um2 input pair, in moderate inversion, gained less gm than current. The fix raises gm for the same noise: input pair units of 18 um2 in weak inversion, load units of 0.45 um (1.5 times the current) and latch inputs of 14 um2. On the redrawn layout that gives 8.28 ns, 0.426 LSB at the strobe, 82.7 uV and a total with the auto-zero term of 116.9 uV at ss_hot (``signoff sim`` of ramp_settling and comparator_noise). It costs about 12 uA of VDDA at ss_hot and a larger gate capacitance on INP, which raises the INP bend to about 0.8 LSB.

Linearity without the column's own bends
----------------------------------------
The first linearity bench took each sample's bank and ladder from the kit's mismatch but held the bends and the step residuals of the model at zero, because their block runs cost about 16 CPU-s a sample. The nominal column alone has an INL of 0.837 LSB of the same sign as the worst sample's, so the worst of 200 columns (1.409 LSB) understated the column. Each sample now runs one column transient of its own (benches/column_linearity.sp) and the model carries that column's bends and residuals. The worst INL rose to 1.971 LSB and the worst DNL from 0.337 to 0.703 LSB (``make plot-linearity``, 200 samples, model), and a sample takes 5.3 to 6.1 CPU-s. The residuals of the coarse steps make most of the difference (Model, linearity and conversion control, in the Design review).

Singular starting point of the column run
-----------------------------------------
In the first clean-clone run with the column run in every linearity sample, the planted fault bank_unit_missing was not caught, because three of its 200 samples (26, 113 and 153) gave no value. One bank unit fewer shifts every later mismatch draw, and for those three draws KLU found the starting point singular at an inner node of a ladder segment ("Timestep too small; initial timepoint"), after gmin and source stepping had failed. The same decks converge with ngspice's sparse solver (4.3 CPU-s against about 3.8 with KLU), and with ``rshunt=1e12`` as well. A run that fails is now repeated once with the sparse solver, which leaves every sample that converges with KLU as it was. In a copy of the tree with the fault applied, all of the first 160 samples ran and each gave a DNL of 1 LSB (``signoff sim signoff/kisrampcolumn.toml linearity --corner tt --samples 160``, model).

Falling-edge budgets lost in the flow's constraints
---------------------------------------------------
The first constraints of adc_ctrl set the switch lines' budget against the falling edge and then a rising-edge minimum output delay without ``-add_delay``, which replaced the falling-edge budgets, so the half-cycle lines were timed against the rising edge only. Each line now carries both edges' maximum and minimum with ``-add_delay`` (flow/adc_ctrl/constraint.sdc). The slacks barely moved (setup 3.33 against 3.316 ns at the slow corner, hold 0.133 ns at the fast corner, logic_flow on the routed layout), because the lines are launched well inside their budgets, but the earlier figures had not covered the falling-edge paths.

Model trip without the sampling sequence
----------------------------------------
The first trip run of the model stepped A through the trip without the conversion's sampling sequence (COLRST, CLAMP, AZ, SH), and put the trip about 0 uV from A_az. The model then gave no error at the eight codes, while the transistors gave 1 LSB at 21 and 4070, which hid the offset that the sampling leaves. The trip run now follows the sampling order and puts the trip 79 uV above A_az, and the model gives the transistor codes at six of the eight codes (model_agreement in the CI run, model against the extracted core). The comparator_offset bench gives +228 uV for the same core, and that difference is open (M-4 in the Design review).

CI over its CPU budget on a slower machine
------------------------------------------
Four clean-clone runs of ``.ci/run`` on this machine, of trees whose figures equal those of earlier runs at 115.6 to 124.9 CPU-minutes, took 145.4, 167.9, 179.1 and 176.3 CPU-minutes, one run at a time with nothing else running. The trees and figures being the same, the difference lies in the machine's speed, which also varied from run to run, against a fixed amount of simulation: the 14 conversions, the 200 linearity samples and their rerun under the planted fault bank_unit_missing, model_agreement's eight conversions and the power run make most of it. No fix is made yet, and ci_cpu_time stands open in signoff/pending (Run times, in the README).
