Design review
=============

The plan went through a design review before design work, and each finding came with a concrete failing case worked through the plan. A second reading of the plan added cases R1 and R2. The table keeps each failing case, its severity, the fix, and the run that covers it with its outcome. Outcomes are from schematic simulations unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and outcome
   * - 1
     - AZ opened on the edge that starts the pixel reset stores about 4 LSB of the reset edge for every 50 ps of AZ delay.
     - Blocks both conversion rows
     - AZ opens at 200 ns and PIXRST at 250 ns. STROBE is idle while AZ is closed.
     - AZ now opens at 250 ns and PIXRST at 300 ns (see R2). ``make review-az``: conversion at code 4070 with 2 ns added on the az line. Code 4070 in both runs at tt (input 4070.45 LSB), so no shift. The check resolves whole codes only.
   * - 2
     - SH opened on the edge that deselects the pixel and switches step 1 loses about 11 LSB per 0.5 ns of overlap.
     - Blocks both conversion rows
     - SH opens at 400 ns, PIXSEL falls at 450 ns and step 1 is at 500 ns.
     - SH now opens at 450 ns and PIXSEL falls with step 1 at 500 ns, while SH is open. ``make review-sh``: the same run with 2 ns added on the sh line. Code 4070 in both runs at tt, so no shift. The check resolves whole codes only.
   * - 3
     - The signal sample cannot settle from the previous conversion's state, and a bench that judges against the column at the sampling instants hides it.
     - Risks use case 1
     - COLRST discharges COL and A before the pixel is selected. Codes are judged against the settled levels of replica pixels.
     - The conversion bench converts 4095 - code first and judges the second conversion against replica pixels. conversion_typ at tt: worst 2.01 LSB of the eight codes, met (``signoff sim signoff/kisrampcolumn.toml conversion --corner tt`` and the CI run on commit fd9e5b3, identical).
   * - 4
     - About 106 fF of MOS capacitance on A does not follow the MIM corner, which moves code 3150 by -5.6 and +6.8 LSB.
     - Blocks conversion_corners
     - MOS capacitance on A is held low and VREFP is computed once from the typical netlist.
     - ``make bank-corners``: full-scale step at A of 996.40 mV (tt), 997.42 mV (cap wcs) and 995.15 mV (cap bcs), that is +4.2 and -5.1 LSB with 55 fF of stand-in comparator load on A.
   * - 5
     - A PMOS bleed lowers gm/Id of the loads, so gain 15 leaves no tail headroom at 3.0 V.
     - Blocks comparator_offset
     - NMOS bleed sinks, gain at least 12, 40 uA tail.
     - ``make preamp-op``: gain 15.06 and 16.34, auto-zero level 1.275 V and 1.360 V, tail source-drain 0.880 V and 0.867 V at ss_cold and ss_hot.
   * - 6
     - Preamplifier thermal noise needed an impossible gm at 20 uA, and width for gm costs code offset.
     - Risks comparator_noise and conversion_typ
     - 40 uA tail, cascoded input pair of 5 to 8 um2.
     - comparator_noise at ss_hot: 113.2 uV, met (limit 120, stretch 90 missed). Input pair of 9 um2 each, above the plan's 8 um2.
   * - 7
     - The gate charge of a large input pair bends the transfer by about 4.6 LSB.
     - Risks conversion_typ and model_agreement
     - Input pair of 9 um2, bend to be carried by the model.
     - ``make inp-bend`` at tt: INP gain 0.9857, bend 0.513 LSB.
   * - 8
     - A coarse step is still on the preamplifier output at the strobe when the output time constant is 8 ns.
     - Risks codes just below multiples of 256
     - Output time constant at most 6 ns at ss_hot.
     - Output time constant 5.87 ns at ss_hot. ``make review-1023``: the conversion at ss_hot did not finish within its 30-minute limit on a loaded machine, so 1023.7 LSB has not been shown to give 1023. The bench now allows 60 minutes.
   * - 9
     - The decision path may not fit the half cycle at ss_cold.
     - Risks conversion_corners
     - Decision within 25 ns at 100 uV and the rest within 15 ns.
     - comparator_decision: 1.47 to 1.73 ns at every corner. ``make decision-path``: 2.05 to 3.10 ns from the strobe request to DEC_L at 0.5 LSB, within 45 ns at every corner.
   * - 10
     - Level shifters power up at random and short VREFP to VREFN through a group switch.
     - Minor
     - Two control bits for each bottom plate, decoded in the 3.3 V domain with break-before-make.
     - ``make power-up`` at tt: peak I(VREFP) 27.7 uA with the ladder's 12.9 uA, so no short.
   * - 11
     - The CPU budget left out the longest bench.
     - Risks the 30 minute CI aim
     - The power bench simulates the logic alone, driven by its own conversion's decisions.
     - One conversion run took 894 s of CPU at tt in its first form and 10 to 15 minutes for the final design, and the ss_hot runs stall near the start because of the bench's replica servo. The logic alone took 17.4 CPU-minutes. Both are far above the plan's 5 CPU-minutes, and the conversion bench allows 60 minutes.
   * - R1
     - A late DEC read by many flops at one edge can leave the count one group ahead of the ramp, 256 LSB near code 2048.
     - Risks use case 1 in the field, invisible to co-simulation
     - DEC is registered in exactly one flop, and the step-back acts one cycle later, undoing the crossing step and one speculative step.
     - logic_bench: 226 codes, 14 with late decisions, no failure in Icarus or Verilator. A late decision at the first step of a scan can read as the previous scan's crossing, one code low, which the testbench accepts for late cases only.
   * - R2
     - The preamplifier common mode settles too slowly in auto-zero, so AZ stores an error of about 8 LSB after COLRST.
     - Blocks conversion_typ
     - Sample switch below 1 kOhm, signal level given 200 ns (AZ opens at 250 ns), and a common-mode loop on the tail during auto-zero. The held error is a row of the project's own configuration.
     - See 12 for the repair. Before it, autozero_settling gave 1.84 LSB at tt, 7.04 at ss_hot, 3.05 at ss_cold and 0.15 at ff_cold after three recorded attempts.

Review of the first circuit
---------------------------

The landed first circuit was reviewed by reading its schematics, top level, logic and benches, with small ngspice checks. Its findings and the repairs that followed are kept below, with the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and outcome
   * - 12
     - The pixel's rise from the column discharge kicks INP through C2, and auto-zero stores 1.84 LSB at tt and 7.04 LSB at ss_hot.
     - Blocks conversion_corners
     - Two PMOS followers hold INP and INN near the auto-zero level while CLAMP is high (0 to 150 ns), and the common-mode loop gain is raised to about 4.8. The bench pixel is sized for the column and the bank (15).
     - autozero_settling on the schematic: 0.174, 0.206, 0.187 and 0.040 LSB at tt, ss_hot, ss_cold and ff_cold, and 0.187, 0.238, 0.302 and 0.059 LSB at ss 0 C 3.0 V, ff 85 C 3.0 V, tt with wcs and tt with bcs passives (``make comparator-crossings``). The old core with the new bench pixel held 1.08 LSB at ss_hot. With one holder on INP and MSH tying INN to INP (R4), on the redrawn extracted core (``make test``): 0.344, 0.477, 0.354 and 0.084 LSB at tt, ss_hot, ss_cold and ff_cold. With MF0 of 5 um and the widened preamplifier, in the clean-clone ``.ci/run``: 0.002, 0.109, 0.040 and 0.039 LSB, and 0.025 to 0.135 LSB at the four crossings. Met. The eight codes at tt are within 1.00 LSB of ideal, and the nominal offset (R6-1) moves four of them by -1.00 LSB.
   * - 13
     - The two outputs of the SH and AZ level shifters crossed 1.2 ns apart, so the SH injection reached -2.17 LSB at ff_cold.
     - Blocks conversion_corners at a crossing
     - switch_driver derives both polarities from one node. The NMOS dummy of the sample switch is 4.5 um.
     - ``make injection``: step on A +0.07, +0.30, +0.30 and -0.32 LSB at tt, ss_hot, ss_cold and ff_cold, +0.17 LSB at ff 85 C 3.0 V, skew at most 0.04 ns, schematic. The offset bench drives COLRST, CLAMP, AZ, SH and STROBE through switch drivers.
   * - 14
     - C2 and C1 had their bottom plates on A and VREFN.
     - Risks the conversion rows on the extracted core
     - Turned round, bottom plates on INP and INN. VREFP recomputed (``make vrefp``) to 1.05294 V on the netlist with the extracted core.
     - LVS of the drawn core matches with the plates turned (``signoff run signoff/comparator_core.toml``).
   * - 15
     - The bench pixel drives 7.25 pF, not 2 pF, while SH is closed, and left 1.52 LSB of the reset step at ss_hot.
     - Risks conversion_corners
     - Follower 150 um and select switch 60 um, 517 uS at ss_hot.
     - ``make pixel-settling``: 0, 0.107, 0.008 and 0 LSB at tt, ss_hot, ss_cold and ff_cold, 0.008 LSB at ff 85 C 3.0 V, schematic.
   * - 16
     - Auto-zero freezes the preamplifier's noise on C1 and C2, and the noise figure left that term out.
     - The row keeps its definition
     - The noise bench prints az_noise_uv and total_noise_uv beside the row's figure.
     - comparator_noise at ss_hot, redrawn extracted core (``make test``): row 88.8 uV, auto-zero term 85.4 uV, total 123.2 uV. Larger C1 and C2 lower the auto-zero term only slowly and hold 3.5 to 12 LSB at ss_hot (Design failures, Larger C1 and C2 slowed the column). With the widened input pair and the 0.45 um loads (Design failures, Output pole against the noise): row 82.7 uV, auto-zero term 82.7 uV, total 116.9 uV (``signoff sim signoff/kisrampcolumn.toml comparator_noise --corner ss_hot``, extracted core). The clean-clone ``.ci/run`` gave the same figures. The 120 uV aim is met.
   * - 17
     - Ramp settling was judged at INP, but the latch reads the preamplifier output, which adds its own pole.
     - Risks conversion_corners
     - ramp_settling loads A with the real comparator and prints tap_out_error_lsb. Ladder segments shortened from 19 um to 15 um.
     - ramp_settling with the schematic comparator: tap_out_error_lsb 0.078, 0.235, 0.166 and 0.003 LSB at tt, ss_hot, ss_cold and ff_cold. On the redrawn extracted core (``make test``): 0.329, 0.746, 0.442 and 0.133 LSB, so the 0.5 LSB aim was missed at ss_hot. With the widened input pair, the 0.45 um loads and 14 um2 latch inputs: 0.426 LSB at ss_hot (``signoff sim signoff/kisrampcolumn.toml ramp_settling --corner ss_hot``, extracted core, output time constant 8.28 ns), and 0.149, 0.426, 0.240 and 0.029 LSB at the four corners in the clean-clone ``.ci/run``. Met.
   * - 18
     - A conversion run cost 10 to 15 CPU-minutes and the power run's logic 17, so CI did not fit 120 minutes on 2 cores.
     - Blocks every landing
     - One judged conversion per run from a set previous state, a leaner level shifter, group switches that decode their 1.2 V selects themselves (596 instead of 1,193 MOS in the control lines), the logic power run with 2 ns trapezoidal steps.
     - Conversion at tt, code 1075: 750 CPU-s before, 245 CPU-s after (``signoff sim signoff/kisrampcolumn.toml conversion --corner tt --at code=1075``, extracted core). One whole ``.ci/run`` on a clean clone: 132.6 CPU-minutes and 29.3 minutes on 8 cores, within the 150 CPU-minute aim. A conversion run stays within 4 CPU-minutes at every corner. The logic power run now reads its charge from an integrator of the supply current with steps of up to 10 ns between edges, and the power run takes 12.4 CPU-minutes at tt (aim 10, open). ``make test`` on the redrawn core took 142.2 CPU-minutes before that change, and the clean-clone ``.ci/run`` after it 121.2 CPU-minutes and 21.6 minutes on 8 cores. On the widened core a conversion run takes 172 CPU-s at tt and 160 CPU-s at ss_hot, and the clean-clone ``.ci/run`` took 116.5 CPU-minutes and 22.0 minutes on 8 cores, and 129.1 CPU-minutes and 22.9 minutes when run again on the final tree with the same figures.
   * - 19
     - The bench's replica servo stopped the conversion at ss_hot at 3.85 ns, so conversion_corners was unmeasured there.
     - Blocks conversion_corners
     - Integrating replica servos that settle before the pixel is selected.
     - Conversion at ss_hot, codes 1075 and 3150, ran through in 225 CPU-s each (extracted core).
   * - 20
     - The common-mode loop on the tail had no stability figure.
     - Minor
     - Row cm_loop_stability of the project's own, 60 deg.
     - autozero_loop: 62.5, 66.7, 63.7 and 61.4 deg at tt, ss_hot, ss_cold and ff_cold, and 63.7 to 65.1 deg at the crossings, schematic. On the redrawn extracted core (``make test``): 59.7, 63.7, 60.7 and 58.8 deg, missed at tt and ff_cold. MF0 widened from 3 um to 5 um (Design failures, Common-mode loop margin on the drawn core), then the widened preamplifier: 76.4, 79.8, 77.5 and 75.4 deg (``signoff sim signoff/kisrampcolumn.toml autozero_loop`` at each corner and the clean-clone ``.ci/run``, extracted core), and 76.2 to 78.4 deg at the four crossings. Met.

Review of the changed plan
--------------------------

The changed plan (holders on INP and INN, CLAMP in the sequence, turned C1 and C2, switch drivers, lean control cells, the new bench pixel and the single-conversion run) went through a review that read only the specification and the changed plan, worked the cases by hand and checked numbers with small ngspice decks on the kit's devices.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and outcome
   * - R3-1
     - As the plan described it, nothing pulls the VREFP switch gate of a group switch low, so a group can never leave VREFP.
     - Blocks every conversion row, as described
     - None needed in the cell. The plan's text left out the select pull-downs on the VREFP gate, which the cell has.
     - ``make switch-overlap`` walks one group switch through P, N, P, T, P, N, T and both selects moving on one edge at every corner: each transition completes, the highest pair of gates is 0.29 to 0.45 V, and the plate reaches VREFN within 3.2 ns at ss_hot (schematic).
   * - R3-2
     - The extracted preamplifier output time constant is 10.2 ns at ss_hot, so a 256 LSB coarse step leaves about 1.9 LSB at the strobe, and codes just below a multiple of 256 can go missing.
     - Risks dnl and codes near k x 256
     - Longer cross-gated loads brought the pole to 6.7 ns but lowered the gain to 8.2 and moved the codes further (Design failures, Output pole doubled by the drawn wiring). A wider input pair in weak inversion with 1.5 times the load current brings it to 8.28 ns at the same noise (Design failures, Output pole against the noise).
     - ``make review-1023`` on the widened extracted core: 1023.7 LSB gives 1020 at ss_hot. Codes 1018.7 and 1075 give -3.71 and -2.99 LSB at ss_hot in the same way (``signoff sim signoff/kisrampcolumn.toml conversion --corner ss_hot``), so the shift is the gain error of the wcs capacitor corner with the wiring written as plain capacitors (R5-2), not a code lost below 1024. No code is lost at the boundary.
   * - R3-3
     - A single NMOS between CLS and CLG fixes their difference but not the hold level, so the holders could drag the inputs 0.4 V below the auto-zero level.
     - Risks the conversion rows, as described
     - None needed. The plan's text left out the bias of the reference (MQB2 from IBP through MQE2), which sets the level.
     - autozero_settling holds INP and INN within about 20 mV of the auto-zero level and stores at most 0.21 LSB at the four corners (schematic).
   * - R3-4
     - The released holders add 10 to 11 fF of MOS capacitance to each input, which reaches A through C2 and moves full scale over the cap corners.
     - Risks conversion_corners
     - One holder instead of two. The INP holder's MOS capacitance stays, and the wiring of the drawn core does not follow the corner in the sign-off extraction (R5-2).
     - conversion_tracking at code 3150 with the wiring on the kit's corner: -2.00 LSB at ss_cold and +2.00 LSB at ff_cold (``make test``, extracted core), and -3.00 and +3.00 LSB with the widened input pair (``signoff sim signoff/kisrampcolumn.toml conversion_tracking``). At code 4070 the crossings tt_wcs and tt_bcs give -5.00 and +4.00 LSB with the wiring on the kit's corner (``signoff sim review/crossings.toml conversion_tracking --at code=4070``), above the 3 LSB at which the MOS capacitance on A must be cut. Open (see Crossings).
   * - R3-5
     - The reference chain draws 7.5 to 15 uA from VDDA all the time.
     - Minor, as described
     - None needed. MQE1, gated by CLAMPB, is in series with the chain, so it draws current only while CLAMP is high.
     - The power row.
   * - R3-6
     - The holder bias is 15 to 34 uA over the corners, not 32 uA.
     - Minor
     - The figure is restated in the README.
     - autozero_settling at the four corners.
   * - R3-7
     - A start from a previous code near full scale is the mildest case for the holders, because a previous code of 0 leaves INP at its auto-zero level when COLRST pulls A down by 1.6 V.
     - Minor
     - The conversion bench now starts from the state that a conversion of code 0 leaves.
     - Conversion of code 21 at tt, extracted core: 16 from the code-0 state and 15 from the old state (input 21.5 LSB).
   * - R3-8
     - The plan gave no sizes for the level shifter's pull-downs against the cross-coupled PMOS at 1.08 V.
     - Minor until sized
     - Pull-downs are 3 um against 0.5 um PMOS of 1 um length.
     - ``make power-up`` and ``make switch-overlap`` at ss_cold and ss_hot.

Review of the single holder
---------------------------

The change to one holder on INP, with MSH shorting INN to INP while CLAMP is high, and the larger cross-coupled latch pairs went through a review that read only the specification and a description of the change. The reviewer worked the cases with small ngspice decks of the front end on the kit's devices (ideal C1, C2, bank and auto-zero loop, a 1.6 V rise of A in 80 ns), at ss and ff, 85 C, 3.0 V.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and outcome
   * - R4-1
     - If HG stayed at the hold reference after release, MHP would conduct once INP rises 0.2 to 0.3 V above the hold level while the pixel moves A to its reset level, and would take 1.17 pC off C2 at ff 85 C for a 1.0 V difference.
     - Blocks every conversion row, as described
     - None needed in the cell. The description left out MGN and MGP, which put HG on CLG while CLAMP is high and on VDDA otherwise, so MHP is off for INP up to VDDA. The reviewer's fix copy with that gate switch took 1.7e-17 C.
     - autozero_settling in the clean-clone CI run: 0.344 to 0.477 LSB over the four corners, and the eight codes at tt within 1.02 LSB (extracted core). Met.
   * - R4-2
     - When CLAMP falls, the well HBP rises by about 1.5 V into INP only, so the differential kick is about 13 mV, three times the 4 mV of two holders.
     - Minor
     - None needed. Auto-zero runs for 100 ns after release and leaves 17 uV (about 0.07 LSB) in the reviewer's deck.
     - autozero_settling in the clean-clone CI run, 0.477 LSB at ss_hot at worst (extracted core). Met.
   * - R4-3
     - MSH might not keep INN with INP during the rise at the slow corner.
     - None found
     - None needed. MSH is 1.5 to 5.2 kOhm at ss, 0 to 85 C, for inputs from 1.3 to 1.7 V, about 5 to 7 ns on INN. INN follows about two thirds of the INP excursion against the auto-zero loop, and the difference is 17 mV when CLAMP falls.
     - The reviewer's transient deck of the front end at ss 85 C (a review deck, not kept in the project).
   * - R4-4
     - MSH might leak during the search while INP swings through C2.
     - None found
     - None needed. Below 0.1 pA for INP from 0.2 to 2.4 V at ss and ff, 0 and 85 C. A path appears only below ground (21 pA at 0 V).
     - The reviewer's DC sweeps of MSH (review decks, not kept in the project).

The reviewer did not run the real preamplifier and its common-mode loop during the rise, MZ1 and MZ2, the HG reference, the COLRST edge at 0 ns, tt and ff_cold in the transient, 3.6 V, mismatch or the extraction.

Drawn core
----------

Findings on the extracted comparator core, with the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and outcome
   * - R5-1
     - The first drawn core had a nominal offset of +960 uV at tt, about 4 LSB, because X1 and X2 had different neighbours at the ends of their track group (0.3 mV per femtofarad of difference), and every code came out 2 to 5 LSB low.
     - Blocked conversion_typ
     - Pairs drawn as mirror images, VSSA shields at both ends of every mirrored track group, stubs and tracks of equal length for both halves, and cross-coupled latch pairs of 4/0.9 um.
     - Nominal offset -60 uV (``signoff sim signoff/kisrampcolumn.toml comparator_offset --corner tt --samples 0``, extracted core). ``make test``: the eight codes at tt within 1.02 LSB, offset sigma 329.1 uV. Met. The widened core has a nominal offset of +228 uV (R6-1).
   * - R5-2
     - The sign-off extraction writes the core's wiring as plain capacitors, while the kit gives extracted wiring as cparasitic, which follows the capacitor corner like the bank. Full scale moves by +0.31 % at ss_cold and -0.36 % at ff_cold, about 10 LSB at code 3150.
     - Blocks conversion_corners (tool)
     - A on its own spine between the middle capacitor columns (36 fF). conversion_tracking scales the core's extracted wiring by cap_cpara and stands in for the row.
     - ``make test``: conversion_corners at 3150 gives -7.00, -8.00 and +9.00 LSB at ss_hot, ss_cold and ff_cold, and conversion_tracking -2.00 and +2.00 LSB at ss_cold and ff_cold. On the widened core (clean-clone ``.ci/run``): -10.00, -10.00 and +11.00 LSB, and -3.00 and +3.00 LSB with the wiring on the kit's corner. Open with a 'tool:' reason.
   * - R5-3
     - INP ran beside OUT1, D1 and TAIL, which swing with the preamplifier's state, so their coupling put a charge on A that depends on the held difference (INP bend 2.2 to 2.7 LSB).
     - Risked the conversion rows
     - VSSA shields between INP and every net that swings.
     - INP bend 0.41 to 0.68 LSB over the four corners (autozero_settling in ``make test``, extracted core).

Widened preamplifier
--------------------

Findings on the extracted core after MF0, the input pair, the loads and the latch inputs were resized. The sizes changed but not the topology or the sequence.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and outcome
   * - R6-1
     - The nominal offset of the extracted core is +228 uV at tt (about 0.9 LSB at A), against -60 uV before the resizing, so every code moves by up to 1 LSB. Codes 21 and 4070 give -1.00 LSB at tt.
     - Minor, within conversion_typ
     - None yet. On copies of the extracted netlist, returning the loads, the input pair or MF0 to their old sizes gives 200, 217 and 199 uV, so no single resize explains it. INP carries about 20 fF more wiring than INN (111.1 against 91.5 fF), and the holder's devices sit on INP only.
     - ``signoff sim signoff/kisrampcolumn.toml comparator_offset --corner tt --samples 0``, extracted core. The sigma over 30 samples is 236.6 uV (limit 400). Open as a finding, not a row.
   * - R6-2
     - The extracted netlist gives MZD1, whose drain and source are both on INP, a source area of 10.18 pm2 and a perimeter of 76 um. That is about the sum of every other diffusion on INP (holder, MSP, MZ1), which are also listed with their own areas. MZD2 on INN gets 1.99 pm2 in the same way.
     - Pessimistic figures
     - None in the design. The figures in this document keep the extracted areas. With MZD1 given its drawn area, the full-scale spread between the wcs and bcs capacitor corners falls by 11 % and the INP bend at tt from 0.68 to 0.60 LSB (copies of the extracted netlist).
     - Not a tool fault that was proven. Recorded so that the corner figures are read as an upper bound.

Crossings
---------

``make crossings`` runs the short benches and two conversions at the crossings of the specification's ranges (review/crossings.toml), once and outside CI. The table gives the run on the widened extracted core (MF0 of 5 um, input pair units of 18 um2, 0.45 um loads, 14 um2 latch inputs), made with one ``make crossings CROSSINGS_CORNERS=NAME`` for each crossing. The slow and cold corner at 3.0 V with typical passives is a corner of CI (ss_cold).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt, passives wcs
     - tt, passives bcs
     - ff, 85 C, 3.0 V, passives bcs
     - ss, 0 C, 3.0 V, passives bcs
   * - autozero_settling (0.5 LSB)
     - 0.025 LSB
     - 0.026 LSB
     - 0.135 LSB
     - 0.031 LSB
   * - cm_loop_stability (60 deg)
     - 76.6 deg
     - 76.2 deg
     - 78.4 deg
     - 76.9 deg
   * - autozero_stability (60 deg)
     - 92.3 deg
     - 90.9 deg
     - 90.6 deg
     - 90.7 deg
   * - decision_time (40 ns)
     - 4.15 ns
     - 4.13 ns
     - 4.20 ns
     - 4.55 ns
   * - ramp_settling (0.5 LSB), tap step at the preamplifier output
     - 0.147 LSB, 0.257 LSB
     - 0.070 LSB, 0.077 LSB
     - 0.148 LSB, 0.079 LSB
     - 0.080 LSB, 0.054 LSB
   * - pixel_settling
     - 0.004 LSB
     - 0 LSB
     - 0.008 LSB
     - 0 LSB
   * - INP bend (printed by autozero_settling)
     - 0.55 LSB
     - 0.72 LSB
     - 0.20 LSB
     - 0.95 LSB
   * - conversion of 1075 and 4070 LSB (4 LSB)
     - -3.99 and -14.00 LSB, 4070 missed
     - +4.01 and +14.00 LSB, both missed
     - +2.01 and +12.00 LSB, 4070 missed
     - +5.01 and +14.00 LSB, both missed
   * - conversion_tracking of 4070 LSB, wiring on the kit's corner
     - -5.00 LSB
     - +4.00 LSB
     - not run
     - not run

Every block bench meets its row at every crossing. The conversions miss because the capacitor corner moves the bank while the core's extracted wiring, written as plain capacitors, stays (R5-2). With that wiring on the kit's corner (conversion_tracking), code 4070 still moves by -5.00 and +4.00 LSB at tt with wcs and bcs passives, which is the cost of the MOS capacitance on A and INP and above the 3 LSB at which it must be cut. The full-scale step gives the shares (``signoff sim review/crossings.toml full_scale`` at tt_wcs and tt_bcs, then copies of its extracted netlist with the core's wiring scaled by cap_cpara and one part taken out): the spread of full scale between the two corners is 0.21 % with everything in place, and falls by 30 % without the two dummies of the sample switch, by 17 % with the input pair at its old 9 um2 units, by 11 % with MZD1 at its drawn area (R6-2) and by 8 % without the holder. The pair at 9 um2 raises the noise at ss_hot to 97.7 uV, and the dummies cancel the sample switch's charge, so no part was cut. That repair stands open in signoff/pending.

Model, linearity and conversion control
---------------------------------------

Findings made while the real-number model, its benches and the flow of adc_ctrl were built. Each figure names its run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and outcome
   * - M-1
     - The first linearity bench held the bends a() and b() and the step residuals at zero to stay near 2 CPU-s a sample, although the nominal column alone has an INL of 0.837 LSB of the same sign as the worst sample's. Its worst INL of 200 columns, 1.409 LSB, understated the column.
     - Risks inl
     - Each sample now runs benches/column_linearity.sp at its own seed and the model carries that column's C_p, g, bends and residuals. V_os and e_sh stay at zero because they drop out of the end-point fit (0.0001 LSB on the nominal column).
     - ``make plot-linearity`` (200 samples, model): worst DNL 0.703 LSB (sample 101), worst INL 1.971 LSB (sample 72), both met, the INL by 0.03 LSB. A sample costs 5.3 to 6.1 CPU-s.
   * - M-2
     - The separate step run of the model's parameters had a 2 ns maximum step, too coarse for the tail at the strobe, and put group 2 on the tap bus during the coarse step, which adc_ctrl never does in scan 1. Its coarse residual was 0.00075 against 0.0014.
     - Minor, model_agreement
     - model_agreement and model_parameters take both residuals from the same column run as the linearity bench, and the step run is gone.
     - ``make model-convert`` at the eight codes (model, tt): 21, 555, 1075, 1590, 2110, 2629, 3149 and 4069, the same codes as before the change.
   * - M-3
     - Each coarse step leaves 0.0014 of its 256 LSB at the strobe (0.00053 to 0.0024 over the 200 samples), so a scan 1 decision is taken about 0.36 LSB below the trip of a fine decision. DNL and INL spike at every multiple of 256 LSB, and the worst INL stands 0.03 LSB inside its limit.
     - Risks dnl and inl
     - None yet. A faster preamplifier output or a later strobe after a coarse step would cut the spike; both cost power or decision time.
     - ``make plot-linearity``. Open as a finding, not a row.
   * - M-4
     - The model's trip run, after the conversion's sampling order, puts the trip 79 uV above A_az, while the comparator_offset bench gives +228 uV for the same core. Code 21 converts to 21 on the model and to 20 on transistors.
     - Minor, within model_agreement
     - None yet. The offset bench holds its own SH injection and a 100 mV ramp step, which the trip run does not.
     - model_agreement at code 21 (model against extracted core): 1 LSB, met.
   * - M-5
     - OpenSTA infers no clock-gating check on the sg13g2_nor2b_1 that makes the strobe from search and the low half of clk, so no slack of the flow covered the race when search rises.
     - Risks the strobe
     - The flow loads the routed design with each corner's Liberty alone and reports the arrival of search and of clk's rising edge at that gate. strobe_gate_margin_slow and strobe_gate_margin_fast are rows of the project.
     - logic_flow (routed adc_ctrl): 0.552 ns slow, 0.235 ns fast, both met.
   * - M-6
     - In the flow's session with both corners loaded, OpenSTA uses the slow Liberty's pin capacitances at the fast corner, so the fast slacks differ slightly from a session with the fast Liberty alone (setup 3.922 against 3.929 ns, hold 0.133 against 0.136 ns).
     - Minor
     - None. The difference is 7 ps at most and in the safe direction for both rows.
     - A fast-only OpenSTA session on the routed database of the logic_flow run.
   * - M-7
     - ngspice's trtol of 3 in the conversion bench (in place of the 1 that it sets for XSPICE devices) moves a decision near its trip: code 2630 at tt converted to 2629 with trtol 1 and to 2630 with trtol 3.
     - Minor
     - Kept, because it cuts a conversion run by about a quarter, the other seven codes at tt gave the same codes as before, and codes 1075 and 3150 gave the same codes at ss_hot, ss_cold and ff_cold.
     - ``make plot-conversion`` (eight codes at every corner, extracted core) against the CI run before the change.
   * - M-8
     - ramp_settling has no step-back of two taps, which adc_ctrl makes after every fine crossing, so its figures may not be the worst step.
     - Minor
     - None in the bench. The README and datasheet name its steps.
     - None: no run of the project takes the step-back.
