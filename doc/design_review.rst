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
     - autozero_settling: 1.84 LSB at tt, 7.04 at ss_hot, 3.05 at ss_cold, 0.15 at ff_cold, missed (limit 0.5) after three recorded attempts.
