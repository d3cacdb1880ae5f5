.. Written by scripts/datasheet_table.py from a sign-off run; do not edit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Source
     - Status
   * - conversion_typ
     - at most 4 LSB
     - 21: -1.00, 555: +0.00, 1075: +0.01, 1590: -0.02, 2110: -0.01, 2630: -0.00, 3150: -1.00, 4070: -1.00
     -
     -
     -
     - extracted core, other blocks schematic
     - met
   * - conversion_corners
     - at most 4 LSB
     - 1075: +0.01, 3150: -1.00
     - 1075: -2.99, 3150: -10.00
     - 1075: -2.99, 3150: -10.00
     - 1075: +5.01, 3150: +11.00
     - extracted core, other blocks schematic
     - missed
   * - power
     - at most 0.4 mW
     - 0.376
     -
     -
     -
     - extracted core, other blocks schematic, logic on the kit's cell netlists
     - met
   * - ramp_settling
     - at most 0.5 LSB
     - 0.091
     - 0.129
     - 0.107
     - 0.071
     - extracted core, other blocks schematic
     - met
   * - comparator_noise
     - at most 120 uV
     -
     - 82.66
     -
     -
     - extracted core (.noise estimate)
     - met
   * - comparator_noise_stretch (stretch)
     - at most 90 uV
     -
     - 82.66
     -
     -
     - extracted core (.noise estimate)
     - met (stretch)
   * - comparator_offset
     - at most 400 uV
     - 236.6 (sigma of 30 samples)
     -
     -
     -
     - extracted core
     - met
   * - decision_time
     - at most 40 ns
     - 4.125
     - 5.017
     - 4.530
     - 3.816
     - extracted core
     - met
   * - autozero_stability
     - at least 60 deg
     - 91.52
     - 91.03
     - 91.82
     - 91.49
     - extracted core
     - met
   * - dnl
     - at most 0.8 LSB
     - 0.703 (worst of 200 samples, sample 101)
     -
     -
     -
     - model, blocks at each sample's seed
     - met
   * - inl
     - at most 2 LSB
     - 1.971 (worst of 200 samples, sample 72)
     -
     -
     -
     - model, blocks at each sample's seed
     - met
   * - model_agreement
     - at most 2 LSB
     - 21: 1, 555: 0, 1075: 0, 1590: 0, 2110: 0, 2630: 1, 3150: 0, 4070: 0
     -
     -
     -
     - model against the extracted core
     - met
   * - logic_bench_verilator
     - at most 0 failures
     - 0
     -
     -
     -
     - RTL
     - met
   * - logic_bench_icarus
     - at most 0 failures
     - 0
     -
     -
     -
     - RTL
     - met
   * - logic_reset
     - at most 0 outputs
     - 0
     -
     -
     -
     - RTL
     - met
   * - flow_violations
     - at most 0 violations
     - 0
     -
     -
     -
     - routed adc_ctrl
     - met
   * - flow_setup_slow
     - at least 0 ns
     - 3.316
     -
     -
     -
     - routed adc_ctrl
     - met
   * - flow_hold_slow
     - at least 0 ns
     - 0.390
     -
     -
     -
     - routed adc_ctrl
     - met
   * - flow_setup_fast
     - at least 0 ns
     - 3.922
     -
     -
     -
     - routed adc_ctrl
     - met
   * - flow_hold_fast
     - at least 0 ns
     - 0.133
     -
     -
     -
     - routed adc_ctrl
     - met
   * - autozero_settling
     - at most 0.5 LSB
     - 0.00205
     - 0.109
     - 0.040
     - 0.039
     - extracted core
     - met
   * - cm_loop_stability
     - at least 60 deg
     - 76.38
     - 79.76
     - 77.52
     - 75.38
     - extracted core
     - met
   * - strobe_gate_margin_slow
     - at least 0 ns
     - 0.552
     -
     -
     -
     - routed adc_ctrl
     - met
   * - strobe_gate_margin_fast
     - at least 0 ns
     - 0.235
     -
     -
     -
     - routed adc_ctrl
     - met
   * - comparator_core: decision_time
     - at most 40 ns
     - 4.260
     - 5.098
     - 4.615
     - 3.991
     - extracted core
     - met
