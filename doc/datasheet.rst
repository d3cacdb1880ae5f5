kisrampcolumn datasheet
=======================

kisrampcolumn is one column of a 12-bit column-parallel ADC for a flat-panel X-ray detector, in IHP SG13G2 with 3.3 V sg13_hv devices and 1.2 V sg13g2_stdcell logic. It converts the reset-minus-signal difference of one pixel in 56 cycles of a 10 MHz clock by a three-scan thermometer code search on a capacitor bank.

Every figure below comes from the schematic, because no block is drawn yet. Each names the bench whose run made it. The runs were made with ``signoff sim signoff/kisrampcolumn.toml BENCH --corner CORNER`` on this configuration (the offset with ``--samples 30``), and the conversion, ramp, comparator and logic figures were repeated in the CI run on commit fd9e5b3 with the same values. The whole configuration is judged by ``signoff run`` in CI.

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

Full scale is 1.0 V at the column (1 LSB = 244.14 uV). VREFP is 1.02698 V at every corner, computed once from the typical netlist by ``make vrefp``, and VREFN is 0 V. The bench pixel's column sits at 1.6 V at reset, and the signal level lies between 0.6 V and 1.6 V. The column bias takes 2 uA from the bench into IREF.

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
   * - COLRST, SH, AZ, STROBE
     - in, 1.2 V
     - sampling and strobe lines from adc_ctrl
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
     - 2.01 LSB worst (code 1075)
     - tt
     - schematic, ``conversion`` bench
   * - Code error at 1075 and 3150 LSB
     - 4 LSB
     - 2.01 and 1.96 LSB (ss_cold), 0.01 and 2.04 LSB (ff_cold), not measured at ss_hot (the bench stops)
     - ss_cold, ff_cold, ss_hot
     - schematic, ``conversion`` bench
   * - Power of one conversion
     - 0.4 mW
     - 0.297 mW (logic 23.9 uW of it, from a hand rerun of the bench's logic deck)
     - tt
     - schematic, ``power`` bench
   * - Ramp step error at 50 ns
     - 0.5 LSB
     - 0.216 LSB worst
     - ss_hot
     - schematic, ``ramp_settling`` bench
   * - Comparator input-referred noise
     - 120 uV (stretch 90 uV)
     - 113.2 uV
     - ss_hot
     - schematic, ``comparator_noise`` bench (.noise estimate)
   * - Residual offset, mismatch sigma
     - 400 uV
     - 245.7 uV over 30 samples
     - tt
     - schematic, ``comparator_offset`` bench
   * - Decision time at 100 uV
     - 40 ns
     - 1.73 ns worst
     - ss_hot
     - schematic, ``comparator_decision`` bench
   * - Auto-zero phase margin
     - 60 deg
     - 94.9 deg worst
     - ss_hot
     - schematic, ``autozero_loop`` bench
   * - Error stored at auto-zero
     - 0.5 LSB (project row)
     - 1.84 LSB (tt), 7.04 LSB (ss_hot)
     - tt, ss_hot
     - schematic, ``autozero_settling`` bench
   * - DNL and INL, worst of 200 columns
     - 0.8 and 2 LSB
     - not measured, the model is not built yet
     -
     - model

The noise is an estimate from .noise of the preamplifier output, integrated from 1 kHz to 1 GHz and divided by its DC gain, because ngspice has no periodic noise analysis and its devices are silent in transient.
