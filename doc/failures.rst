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
An XSPICE file source for the decisions set trtol to 1, made about 1.5 times more time points and stopped with a time step too small. The decisions are now a plain PWL source. The cell netlist of adc_ctrl (about 4000 PSP devices) costs about 0.27 s per time point, so the run uses Gear integration with a 2 ns maximum step (17.4 CPU-minutes at tt).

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
The power bench first passed every time point of the converter's decision output (about 19,000) into the logic run as a PWL source. Each became a breakpoint, and the logic run took over 30 CPU-minutes where 17 were expected. The decisions are now cut to the points where the level moves (about 100).

Two conversions in every conversion run
---------------------------------------
Each conversion run converted 4095 - code first, so that the judged conversion started from a real previous state, and took 750 CPU-seconds at tt for code 1075. The run now converts once. It starts from zero with every bottom plate on VREFN, A a full-scale step below the previous reset level and INP at its auto-zero level, which is the state that a conversion near full scale leaves, and the plates' return to VREFP then lifts A to about 1.6 V before COLRST. The same code then took 303 CPU-seconds (``signoff sim signoff/kisrampcolumn.toml conversion --corner tt --at code=1075``, schematic, before the leaner control cells).

Bench pixel too slow for the column and the bank
------------------------------------------------
The bench follower was sized for gm + gmb of 350 uS on the 2 pF column, but while SH is closed it also drives the bank, about 7.25 pF in all. The reset level was still 1.52 LSB short 150 ns after the step at ss_hot (0.086 LSB at tt), as measured by the pixel_settling bench. At 20 uA the follower works near weak inversion, so width buys little: 150 um with a 60 um select switch gives 517 uS at ss_hot and leaves 0.107 LSB (``make pixel-settling``, schematic).

Logic power undercounted between time points
--------------------------------------------
The logic run averaged the current of the VDDD source over its time points with Gear integration. The cells' edges draw current in spikes shorter than a step, and Gear's charge between two points is not the trapezoid of their currents, so over the first 1.2 us the average read 24.15 uW where the charge through a 100 ns supply filter gave 28.51 uW at the same 2 ns step. The filter itself stopped the full run with a timestep too small at a clock edge, at 5 ns and at 2 ns steps. The logic run now integrates with trapezoids and a 2 ns step limit, which gave 28.11 uW over the whole conversion of code 2048 at tt (the decisions of a conversion run on the schematic, logic on the kit's cell netlists).
