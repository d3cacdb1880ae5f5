kisrampcolumn datasheet
=======================

kisrampcolumn is one column of a 12-bit column-parallel ADC for a flat-panel X-ray detector, in IHP SG13G2 with 3.3 V sg13_hv devices and 1.2 V sg13g2_stdcell logic. It converts the reset-minus-signal difference of one pixel in 56 cycles of a 10 MHz clock by a three-scan thermometer code search on a capacitor bank.

Every figure below comes from the schematic, because no block is drawn yet. Each names the run that made it. The runs were made with ``signoff sim`` on this configuration, one bench at a time, and the whole configuration is judged by ``signoff run`` in CI.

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

PERFORMANCE_TABLE
