kisrampcolumn datasheet
=======================

kisrampcolumn is one column of a 12-bit column-parallel ADC for a flat-panel X-ray detector, in IHP SG13G2 with 3.3 V sg13_hv devices and 1.2 V sg13g2_stdcell logic. It converts the reset-minus-signal difference of one pixel in 56 cycles of a 10 MHz clock by a three-scan thermometer code search on a capacitor bank.

The comparator core is drawn, and every figure below comes from its extracted netlist with the other blocks on their schematics, unless it says otherwise. Each names the bench whose run made it. The figures come from ``.ci/run`` on a clean clone of this tree, whose ``make test`` runs ``signoff run signoff/kisrampcolumn.toml`` and ``signoff run signoff/comparator_core.toml``.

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

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Corner
     - Source
   * - Code error, eight inputs across full scale
     - 4 LSB
     - 1.00 LSB worst (codes 21, 2630, 3150 and 4070), four codes within 0.02 LSB
     - tt
     - extracted core, ``conversion`` bench
   * - Code error at 1075 and 3150 LSB
     - 4 LSB
     - -2.99 and -10.00 LSB (ss_hot), -2.99 and -10.00 LSB (ss_cold), +5.01 and +11.00 LSB (ff_cold); -3.00 and +3.00 LSB at 3150 at ss_cold and ff_cold with the core's wiring on the kit's capacitor corner (``conversion_tracking``)
     - ss_hot, ss_cold, ff_cold
     - extracted core, ``conversion`` bench
   * - Power of one conversion
     - 0.4 mW
     - 0.376 mW (logic 27.8 uW of it)
     - tt
     - extracted core, ``power`` bench
   * - Ramp step error at 50 ns
     - 0.5 LSB
     - 0.134 LSB worst
     - ss_hot
     - extracted core, ``ramp_settling`` bench
   * - Comparator input-referred noise
     - 120 uV (stretch 90 uV)
     - 82.7 uV, and 116.9 uV with the auto-zero term
     - ss_hot
     - extracted core, ``comparator_noise`` bench (.noise estimate)
   * - Residual offset, mismatch sigma
     - 400 uV
     - 236.6 uV over 30 samples (nominal offset +228 uV)
     - tt
     - extracted core, ``comparator_offset`` bench
   * - Decision time at 100 uV
     - 40 ns
     - 5.02 ns worst
     - ss_hot
     - extracted core, ``comparator_decision`` bench
   * - Auto-zero phase margin
     - 60 deg
     - 91.0 deg worst
     - ss_hot
     - extracted core, ``autozero_loop`` bench
   * - Common-mode loop phase margin
     - 60 deg (project row)
     - 75.4 deg worst
     - ff_cold
     - extracted core, ``autozero_loop`` bench
   * - Error stored at auto-zero
     - 0.5 LSB (project row)
     - 0.109 LSB worst
     - ss_hot
     - extracted core, ``autozero_settling`` bench
   * - DNL and INL, worst of 200 columns
     - 0.8 and 2 LSB
     - 0.703 LSB (sample 101) and 1.971 LSB (sample 72), with each column's bank, ladder, bends and step residuals at its seed (``make plot-linearity``)
     - tt
     - model, ``linearity`` bench, from the schematic with the extracted core
   * - Model code against transistors
     - 2 LSB
     - 0 LSB at 1075, 1 LSB at 21 and 4070
     - tt
     - model against the extracted core, ``model_agreement`` bench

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

The comparator core is drawn by layout/comparator_core.tcl in Magic with the kit's device generators: the input pair and the StrongARM pair common-centroid with dummies, the load units interleaved, and C1 and C2 in a common-centroid array inside a ring of dummy units. ``signoff run signoff/comparator_core.toml`` finds no DRC violation, matches it in LVS and gives 79,259 um2 and 1,412 fF of extracted wiring. Each differential pair is drawn as mirror images between VSSA shields.

.. image:: comparator_core_layout.png

The noise is an estimate from .noise of the preamplifier output, integrated from 1 kHz to 1 GHz and divided by its DC gain, because ngspice has no periodic noise analysis and its devices are silent in transient.
