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
Splitting the bleed sinks between the two outputs, so that they follow the output average, did not remove the error that auto-zero stores after COLRST. It was 7.0 LSB at tt and 14.5 LSB at ss_hot, and it follows the slope of A when AZ opens: the stored error is about R_cm * C2 * dA/dt. The cause is that A had not settled by 200 ns, because the sample switch (a few kOhm into the 5.25 pF bank) set a time constant above 20 ns.

Operating point of the whole converter
--------------------------------------
The first whole-converter run failed its operating point (timestep too small, every node not a number). The level shifters, the StrongARM and the SR latch are bistable, and the bottom-plate nodes and A float at DC. The conversion bench now starts from zero with uic and lets the first conversion, which is never judged, bring every node to a real state.

Bench pixel servo ran away
--------------------------
The replica pixels that set the pixel gate levels were first servoed by linear controlled sources of gain 1e4. With a column target of 2.0 V, which the NMOS select switch cannot pass at a 3.3 V gate, the gate was driven to hundreds of volts. The servo is now bounded to 0 V to 3.0 V, and the column reset target is 1.6 V, which the select switch passes at 3.0 V.
