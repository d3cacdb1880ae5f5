# kisrampcolumn

kisrampcolumn is one column of a 12-bit column-parallel ADC for the readout chip of a flat-panel medical X-ray detector. It is built in IHP SG13G2 on 3.3 V sg13_hv devices, with 1.2 V sg13g2_stdcell control logic. It converts the reset-minus-signal difference of one pixel (full scale 1.0 V, 1 LSB = 244.14 uV) in 56 cycles of a 10 MHz clock: four cycles of sampling and 52 of search.

The search is a multi-slope thermometer code search on a capacitor bank, after the paper on a 14-bit column-parallel ADC for wafer-scale X-ray CMOS imagers (section 1, basic ADC operation). Scan 1 switches groups of 16 unit capacitors from VREFP to VREFN, scan 2 moves the group that crossed through the 16 taps of a resistor ladder, and scan 3 moves one separate unit capacitor through the same taps. After a step carries the ramp past the held level, the ramp drops back by one step. The code is 256c + 16f + u, with c, f and u the steps kept in the three scans.

## Block diagram

```
 pixel --COL--[sample_switch]--A--+--C2--INP--+ preamp +--StrongARM--SR--DEC--[decision_buffer]--> adc_ctrl
                                  |           |  (AZ)  |                                           |
                        cap_bank top plates  INN--C1--VREFN                                        |
                  16 groups x 16 Cu + 1 Cu                                                         |
                  bottom plates B1..B16, BU <--group_switch x17 <--SEL_N, SEL_T (1.2 V) <-----------+
                                 VREFP / VREFN / TAPG / TAPU                                               |
                  ladder (16 x rppd) --> tap_mux G, tap_mux U <--level_shifter x32 <-----------------------+
                  SH, AZ, CLAMP, COLRST, STROBE <--switch_driver x5 <--------------------------------------+
```

The bank is both the hold capacitor of the reset sample and the ramp generator. C2 stores the signal level and the comparator offset during auto-zero (double-delta sampling), and C1 is its matched twin on the reference input. Both have their bottom plates on the comparator inputs, so the bottom plate's substrate capacitance stays off A.

While the pixel drives A up from the column discharge, a PMOS follower in the comparator core holds INP near the auto-zero level and an NMOS switch ties INN to INP (CLAMP high), so the rise of A does not kick INP through C2 and both inputs are released at one level. The holder lets go at 150 ns and the auto-zero loop settles the inputs for the last 100 ns before AZ opens. The holder is biased from VDDA through an rhigh resistor, 15 to 34 uA over the corners (about 24 uA at tt), and only while CLAMP is high. Every switch pair that samples (SH and SHB, AZ and AZB, CLAMP and CLAMPB) comes from a switch_driver, which derives both polarities from one node, so the two edges are within 0.04 ns of each other.

## Results

The comparator core is drawn (layout/comparator_core.tcl) and every row of signoff/kisrampcolumn.toml simulates its extracted netlist, with the other blocks on their schematics. Each figure below comes from `.ci/run` on a clean clone of this tree with the shared folder beside it and an empty HOME (`make test`, which runs `signoff run signoff/kisrampcolumn.toml` and `signoff run signoff/comparator_core.toml`, whose tables are in build/signoff/NAME/spec/table.md). Signed code errors are read from the conversion logs of that run with scripts/conversion_error.py. The offset, ramp settling, power and conversion benches were changed for run time after that run, and their figures with the changed benches are compared with the ones before in the Design failures document (see Run times).

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| conversion_typ | 4 LSB | 21: -1.00, 555: +0.00, 1075: +0.01, 1590: -0.02, 2110: -0.01, 2630: -1.00, 3150: -1.00, 4070: -1.00 LSB | tt | extracted core | met |
| conversion_corners | 4 LSB | 1075: -2.99, 3150: -10.00 (ss_hot); 1075: -2.99, 3150: -10.00 (ss_cold); 1075: +5.01, 3150: +11.00 (ff_cold); 1075: +0.01, 3150: -1.00 (tt) | every corner | extracted core | open (tool) |
| conversion_corners_tracking (own row) | 4 LSB | 3150: -3.00 (ss_cold), +3.00 (ff_cold) | ss_cold, ff_cold | extracted core, wiring on the kit's capacitor corner | met |
| power | 0.4 mW | 0.376 mW: VDDA 330.9 uW, VREFP 17.6 uW, VDDD 0.0 uW, logic 27.8 uW | tt | extracted core, logic on the kit's cell netlists | met |
| ramp_settling | 0.5 LSB | 0.090, 0.134, 0.102, 0.089 LSB | tt, ss_hot, ss_cold, ff_cold | extracted core on A | met |
| comparator_noise | 120 uV (stretch 90) | 82.7 uV | ss_hot | extracted core | met, stretch met |
| comparator_offset | 400 uV sigma | 236.6 uV over 30 samples | tt | extracted core | met |
| decision_time | 40 ns | 4.12, 5.02, 4.53, 3.82 ns | tt, ss_hot, ss_cold, ff_cold | extracted core | met |
| autozero_stability | 60 deg | 91.5, 91.0, 91.8, 91.5 deg | tt, ss_hot, ss_cold, ff_cold | extracted core | met |
| autozero_settling (own row) | 0.5 LSB | 0.002, 0.109, 0.040, 0.039 LSB | tt, ss_hot, ss_cold, ff_cold | extracted core | met |
| cm_loop_stability (own row) | 60 deg | 76.4, 79.8, 77.5, 75.4 deg | tt, ss_hot, ss_cold, ff_cold | extracted core | met |
| logic_bench_icarus, logic_bench_verilator, logic_reset | 0 | 0 failures in each, 0 unknown outputs | tt | RTL | met |
| dnl, inl | 0.8, 2 LSB | 0.703 LSB (sample 101) and 1.971 LSB (sample 72), worst of 200 columns, from `make plot-linearity`, not from the CI run | tt | model, with each column's bank, ladder, bends and step residuals from the schematic with the extracted core at the sample's seed | met |
| model_agreement | 2 LSB | 1075: 0, 4070: 1, 21: 1 LSB, from `signoff sim` runs of single codes, not from the CI run | tt | model against the extracted core | met at the three codes run |
| flow_violations | 0 | 0 violations after detailed routing, 0 antenna nets | slow and fast Liberty | routed adc_ctrl | met |
| flow_setup_slow, flow_hold_slow | 0 ns | setup 3.316 ns, hold 0.390 ns | slow (1.08 V, 125 C) | routed adc_ctrl, 5 % derate | met |
| flow_setup_fast, flow_hold_fast | 0 ns | setup 3.922 ns, hold 0.133 ns | fast (1.32 V, -40 C) | routed adc_ctrl, 5 % derate | met |
| strobe_gate_margin_slow, strobe_gate_margin_fast (own rows) | 0 ns | search after clk at the strobe gate by 0.552 ns (slow) and 0.235 ns (fast) | slow and fast Liberty, each alone | routed adc_ctrl, 5 % derate | met |

The drawn core passes DRC with no violation and matches in LVS, and `signoff run signoff/comparator_core.toml` ends with SIGNOFF PASS in the same run, with decision times of 3.8 to 5.0 ns over the four corners on the extracted core alone. It covers 79,259 um2 and adds 1,412 fF of wiring. Each differential pair is drawn as mirror images with a VSSA shield at both ends of its track group. The nominal offset of the extracted core is +228 uV at tt (`signoff sim signoff/kisrampcolumn.toml comparator_offset --corner tt --samples 0`), which shifts every code by up to 1 LSB (R6-1 in the Design review). The planted layout fault, one C1 unit wired as a C2 unit, is caught by LVS.

![Comparator core layout, drawn by layout/comparator_core.tcl](doc/comparator_core_layout.png)

![Code error of the eight conversions at every corner, extracted core](doc/conversion_error.png)

The plot is made by `make plot-conversion`, which runs the eight conversions at tt again. Its run for this plot gave the same codes as the CI run above.

The project's own figures printed beside the rows, from the same run: the comparator noise with the auto-zero term is 116.9 uV at ss_hot (auto-zero term 82.7 uV), within the 120 uV aim. The tap step at the preamplifier output leaves 0.149, 0.426, 0.240 and 0.029 LSB at the strobe (tt, ss_hot, ss_cold, ff_cold), within the 0.5 LSB aim, with an output time constant of 8.28 ns at ss_hot. The INP bend is 0.64, 0.27, 0.79 and 0.83 LSB.

conversion_corners is open with a reason that starts with 'tool:'. The kit gives extracted wiring as its cparasitic device, which follows the capacitor corner like the MIM bank, but the sign-off extraction writes the drawn core's wiring as plain capacitors, so at the wcs and bcs corners the wiring on A and INP does not move with the bank, and code 3150 moves by 10 to 11 LSB in the CI run above. The project's own bench conversion_tracking runs the same conversion with the extracted wiring of the core scaled as cparasitic and stands in for the row at the two corners of the capacitor spread. The MOS capacitance on A and INP does not follow the corner either, and is what remains there (Crossings, in the Design review).

The flow rows come from `signoff sim signoff/kisrampcolumn.toml logic_flow --out build/work/flow` on this tree, not from the CI run above. The bench runs scripts/logic_flow.py, which takes rtl/adc_ctrl.sv through the stock ORFS flow for ihp-sg13g2 with the design files in flow/adc_ctrl and reads each slack from a report of that corner on the routed design with its extracted wiring. The strobe gate margins come from the same routed design, loaded again with each corner's Liberty alone, and give the time by which search moves after clk has risen at the gate that makes the strobe (Conversion control, in the datasheet). The run of this tree took 166 CPU-seconds (156 s user and 10 s system) and gave the slacks above and margins of 0.552 ns (slow) and 0.235 ns (fast). Every run of the flow met every flow row, so no constraint or flow setting had to change to close one. `make logic-routed` simulated the routed netlist of the same flow (build/flow, the same netlist byte for byte) once in Icarus with the kit's cell models, which carry no delays, and tb/adc_ctrl_tb.sv. It passed with 226 codes checked, 14 late decisions, 0 failures and 0 unknown outputs.

## Run times

The table gives the CPU time (user and system, measured with `/usr/bin/time`) of single runs of `signoff sim signoff/kisrampcolumn.toml BENCH`, on the extracted core with the other blocks on their schematics. CPU time grows with the load on the machine, so each change was measured against a reference run on the same day, side by side where the table says so. The Design failures document gives the figures before and after each change (Offset search repeated the sampling sequence, Decision search repeated the sampling sequence, Ramp settling run held to 0.5 ns steps, Conversion run held to a trtol of 1, Slow logic power run).

| Bench | Run | CPU-seconds now | CPU-seconds before | What changed |
|---|---|---|---|---|
| conversion | code 1075 at tt | 166 | 219, side by side | trtol 3 in place of the 1 that ngspice sets for XSPICE devices |
| conversion | code 3150 at tt | 197 | | trtol 3 |
| power | tt | 768 (12.8 minutes) | 877, on a busier machine | logic run: clock from the conversion's first edge, steps up to 50 ns, source stepping, each decision move as one straight edge |
| power, logic deck alone | tt, code 2048 | 579 | 657, side by side | as above |
| ramp_settling | tt, ss_hot | 59, 58 | 116, 114 | 1 ns step limit in place of 0.5 ns |
| comparator_offset | nominal, tt | 24 | 69 | sampling sequence run once, each trial resumed from a snapshot |
| comparator_offset | 3 samples, tt | 70 | 209 | as above |
| comparator_decision | tt, ss_hot | 53, 53 | 105, 103 | sampling sequence run once for both directions, each trial and timed run resumed from a snapshot |
| comparator_decision of `signoff/comparator_core.toml` | tt, ss_hot | 45, 44 | 84, 92 | as above, on the extracted core alone |

One conversion run converts once (56 cycles from a set previous state, about 720 PSP devices in the converter, KLU). With the trtol of 1 it took 172 CPU-seconds at tt (code 1075) and 160 at ss_hot (code 3150) on a quieter machine. The logic of the power run on the kit's cell netlists (499 cells, 5,776 PSP devices, damped trapezoids) costs most of the power run, and its cost is set by Newton iterations at the clock edges. With 30 samples at about 23 CPU-seconds each, the offset row takes about 12 CPU-minutes. The eight decision runs (two benches at four corners) take about 6.5 CPU-minutes at the times above, about half of what they took before. Before these changes, the whole `.ci/run` on a fresh clone of the tree with the shared folder beside it and an empty HOME (with `make test` inside it, so every configuration's whole signoff run) took 129.1 CPU-minutes (7,707 s user and 41 s system) and 22.9 minutes of wall time on 8 cores, measured with `/usr/bin/time -v`, and gave the same figures as an earlier clean-clone run of the same design, which took 116.5 CPU-minutes and 22.0 minutes. The total stays within the 150 CPU-minutes that fit CI into 120 minutes on a machine with 2 cores (about 65 minutes there at full use of both).

## Conversion sequence

| Time | Clock edge | Event |
|---|---|---|
| 0 ns | rising, cycle 0 | SH, AZ, CLAMP and COLRST on, every bottom plate to VREFP |
| 50 ns | falling, cycle 0 | COLRST off, PIXSEL on, the follower drives COL and A up to the signal level |
| 150 ns | falling, cycle 1 | CLAMP off, the auto-zero loop settles INP and INN |
| 250 ns | falling, cycle 2 | AZ off, signal level and offset held on C2 |
| 300 ns | rising, cycle 3 | PIXRST, the pixel moves to its reset level |
| 450 ns | falling, cycle 4 | SH off, reset level held on A |
| 500 ns | rising, cycle 5 | PIXSEL off, scan 1 step 1 |
| 500 ns to 2.1 us | cycles 5 to 20 | scan 1 |
| 2.2 us to 3.8 us | cycles 22 to 37 | scan 2 |
| 3.9 us to 5.5 us | cycles 39 to 54 | scan 3 |
| 5.6 us | end of cycle 55 | CODE and VALID load |

Each sampling instant falls half a cycle away from every edge that moves COL, A or a bottom plate. The signal level has 200 ns to settle and the reset level 150 ns.

A step is switched at the rising clock edge and decided at the falling edge, and DEC is registered in exactly one flop at the next rising edge. The logic acts on that flop one cycle later, so after a crossing it undoes the crossing step and the one speculative step made after it. The spare cycles 21, 38 and 55 take the step-back of step 16.

## Blocks

| Block | Source | Ports |
|---|---|---|
| comparator_core | xschem/comparator_core.sch, drawn by layout/comparator_core.tcl | VDDA VSSA IBP VBC A VREFN AZ AZB STROBE DEC CLAMP CLAMPB |
| sample_switch | xschem/sample_switch.sch | VDDA VSSA COL A SH SHB COLRST |
| bias | xschem/bias.sch | VDDA VSSA IREF ICOL IBP VBC |
| cap_bank | xschem/cap_bank.sch (written by scripts/gen_cap_bank.py) | A B1..B16 BU VSSA |
| group_switch | xschem/group_switch.sch | VDDA VDDD VSSA B VREFP VREFN TAP SEL_N SEL_T |
| ladder | xschem/ladder.sch | VREFP VREFN VSSA T1..T15 |
| tap_mux | xschem/tap_mux.sch | VSSA T0..T15 OUT S0..S15 |
| level_shifter | xschem/level_shifter.sch, 32 copies for the tap lines | VDDA VDDD VSSA IN OUT OUTB |
| switch_driver | xschem/switch_driver.sch, for COLRST, SH, AZ, STROBE and CLAMP | VDDA VDDD VSSA IN OUT OUTB |
| decision_buffer | xschem/decision_buffer.sch | VDDD VSSA IN OUT |
| kisrampcolumn | spice/kisrampcolumn.spice (written by scripts/gen_top.py) | COL VREFP VREFN IREF VDDA VSSA VDDD VSSD, the 1.2 V control lines, DEC_L |
| adc_ctrl | rtl/adc_ctrl.sv | clk rst_n start dec, colrst sh az strobe pixrst pixsel, sel_n sel_t tap_g tap_u, code valid clamp |

The group switches take their two selects at 1.2 V and shift and decode them in one three-way latch, so exactly one bottom-plate switch is on in every state, power-up included.

The bench pixel (benches/bench_pixel.spice) is an sg13_hv_nmos source follower (150 um) and select switch (60 um) on a 2 pF column. It is part of the benches, not of the IP.

## Pixel drive

While SH is closed the pixel drives the column and the bank, about 7.25 pF. The converter needs a pixel output conductance (gm + gmb of the follower with its select switch) of at least 480 uS at the column sink's 20 uA, which settles each level within 15 ns at the slow hot corner. The bench pixel gives 517 uS at ss_hot and leaves 0.107 LSB of the reset step unsettled when SH opens (``make pixel-settling``, schematic, run before the preamplifier was widened; the crossings on the widened core give 0 to 0.008 LSB). A pixel of 350 uS left 1.52 LSB.

## Real-number model

model/column_model.sv is a real-number model of the analog column. The unchanged adc_ctrl drives it (sh, az, strobe, sel_n, sel_t, tap_g, tap_u in, dec out), so every step and step-back is the logic's own. The model follows charge conservation at A and INP.

| Quantity | Equation |
|---|---|
| Auto-zero level | A_az is the column level when AZ opens |
| Held level | A_held = V_reset + e_sh when SH opens |
| Ramp | C_A (A - A_held) = -Σ C_k (VREFP - V_k) - C_u (VREFP - V_u) + C_A (a(A - A_az) - a(A_held - A_az)), with C_A = Σ C_k + C_u + C_p |
| Ladder | T_t = VREFN + (VREFP - VREFN) Σ_{i<t} R_i / Σ R_i, T0 = VREFN |
| Comparator | v = INP - INN = g (A - A_az) + b(A - A_az) + V_os |
| Decision | crossed when v + r (v_before - v) < 0 at the rising strobe, with v_before the input before the last step |

V_k and V_u are the bottom-plate voltages (VREFP, VREFN or the selected tap). a() is the A bend, the charge that INP's gate and the junctions on A take beyond the end-point line, in volts at A. b() is the INP bend. r is the coarse residual after a step that moves a group between VREFP and VREFN, and the tap residual after every other step. The equation for A is solved by four fixed-point passes, since a() is a few hundred microvolts at most.

No parameter is typed in. The model reads them from a file that a bench writes from block runs at its own corner:

| Parameter | Run | Taken as |
|---|---|---|
| C_1 .. C_16, C_u | benches/bank_ladder.sp | one AC point with A driven and every bottom plate on its own source |
| R_1 .. R_16 | benches/bank_ladder.sp | the operating point of the ladder between VREFP and VREFN, each drop over the current |
| VREFP | benches/vrefp.inc | the full-scale trim of the transistor benches |
| e_sh | benches/column_sweep.sp | the step of A when SH opens, with the column at 1.6 V through 2.9 kOhm |
| C_p, g, a(), b() | benches/column_sweep.sp | every group's plates fall from VREFP to VREFN in 1 us with A and INP floating, and end-point lines over the sweep |
| V_os | benches/column_trip.sp | after the conversion's sampling order (COLRST, CLAMP, AZ, SH), 16 steps of 65 uV at A through the trip, one every 100 ns with the strobe 50 ns after each |
| r (coarse, tap) | benches/step_residual.sp | the preamplifier output 50 ns after a group step and after a tap step, each ending at the comparator's balance |

V_os includes the latch's offset and its kickback, which the preamplifier's zero crossing alone misses by 220 to 280 uV at tt. The trip run is one transient with KLU and Gear integration, because with reltol=1e-4 it took 41 CPU-s instead of 13. The linearity bench takes C_p, g, a(), b() and r from a run of its own, described below.

The testbench model/model_harness.sv puts adc_ctrl and the model together with the bench pixel's two levels. With `+difference=V` it converts one difference, and with `+transitions=FILE` it finds every transition k (the difference at which the code first reaches k) by bracketing above the previous one and bisecting to 0.01 LSB. `make model` builds it with Verilator into build/model/model_harness, and `make all` includes it.

### Model benches

| Bench | Row | What it runs |
|---|---|---|
| model_agreement | model_agreement | the block runs, the model at (code + 0.5) LSB, then benches/conversion.sp on transistors. It prints every parameter, both codes and difference_lsb |
| linearity | dnl, inl | one mismatch sample: benches/bank_ladder.sp and benches/column_linearity.sp at the sample's seed, the transition search, and the worst DNL and INL against the end-point line (scripts/transfer_linearity.py) |
| model_parameters | none | the block runs alone, for `make model-convert` |

### Linearity bench

Each linearity sample builds the model of its own column from two ngspice runs at the sample's seed. benches/bank_ladder.sp gives the bank and the ladder as above. benches/column_linearity.sp is one transient of one column, with the bias, the extracted comparator core, the decision buffer, the sample switch, the bank, group 1 on its group_switch, the ladder, the tap_mux with its two level shifters for T7 and T8, and three switch_drivers (SH, AZ, and one held low for COLRST, STROBE and CLAMP). It gives C_p, g, a() and b() from a sweep of groups 2 to 16 on one plate line, and both residuals from steps of group 1 that end at the comparator's balance.

| Time | Event |
|---|---|
| 10 ns | AZ and SH open together, with the column at the signal level |
| 25 to 45 ns | the plate line carries A to 1.0 V above the balance |
| 345 ns to 1.345 us | the plate line sweeps A down to 10 mV below the balance (read from 350 ns) |
| 1.36 us | group 1 goes from VREFN to VREFP, and the plate line lifts A by the 10 mV that the sweep left below the balance |
| 1.56 us | coarse step: group 1 from VREFP to VREFN, read 1 ns before, at 50 ns (the strobe) and at 190 ns |
| 1.76 us | group 1 joins the tap bus at T8, and the plate line drops so that only one tap step is left above the balance |
| 1.86 us | tap step: T8 to T7, read like the coarse step |

V_os and e_sh are held at zero. Each moves every transition by the same voltage and drops out of the end-point fit (with the block runs' parameters, zeroing both leaves the nominal DNL and INL unchanged to 0.0001 LSB). C_p and g no longer drop out once the bends are in, so they are the sample's own. The run keeps the sweep rate (1 V/us) and the 300 ns at the top of benches/column_sweep.sp, because the bends follow both: a 300 ns sweep moved them by 0.2 LSB or more. Group 1 sits on VREFN during the sweep, since a plate on the tap bus lags the sweep through the tap's source resistance. The run uses trapezoidal integration with steps of up to 10 ns and breakpoints every 5 ns over the first 60 ns of each measured step. Gear integration took twice the Newton iterations on mismatch samples, and without the breakpoints the residuals lose their accuracy.

`make column-agreement` runs both the block runs (model_parameters) and the linearity bench without mismatch at tt, and compares them with scripts/column_agreement.py. Each bend is taken against its own end-point line over the range that both cover and compared at the block runs' points:

| Quantity | Block runs | Linearity bench | Difference |
|---|---|---|---|
| a(), largest | 0.681 LSB | 0.683 LSB | 0.008 LSB at most |
| b(), largest, referred to A | 2.776 LSB | 2.780 LSB | 0.029 LSB at most |
| Coarse residual | 0.000749 | 0.001412 | +0.000662 |
| Tap residual | 0.005385 | 0.006300 | +0.000915 |

Both residuals of the linearity bench are larger. benches/step_residual.sp runs with a 2 ns maximum step, which is too coarse for the tail at the strobe, and gives 0.00095 and 0.00621 with 0.5 ns steps. The rest of the coarse difference comes from group 2, which sits on the tap bus in that bench during the coarse step and pulls A back with the tap's time constant. No group is on the tap bus during scan 1 of a conversion, as in the linearity bench. With 0.5 ns steps on samples 148 and 99 (the smallest and the largest coarse residual of the 200 below), the linearity bench's residuals moved by 0.00011 at most and its bends by 0.017 LSB at most.

The planted fault bank_unit_missing deletes unit C9_16 from the bank schematic. Each fine step of group 9 then falls one LSB short, and codes go missing between 2048 and 2303, so the dnl row fails with 1 LSB.

### Model results

The parameters at tt, from the model_parameters run of `make model-convert` on this tree (build/work/model/parameters), with the extracted core and the other blocks on their schematics:

| Parameter | Value |
|---|---|
| C_1 .. C_16, C_u | 320.256 fF each, 20.016 fF |
| R_1 .. R_16 | 3923.76 to 3923.77 Ohm |
| C_p | 246.96 fF |
| e_sh | +9.67 uV |
| g | 0.93035 |
| A bend, INP bend | 0.681 LSB and 630 uV at most |
| Trip, V_os | A 79 uV above A_az, so V_os = -56 uV at INP |
| Coarse and tap residual | 0.00075 and 0.0054 of the step (preamplifier gain 16.5) |

Each model_agreement run below took 237 to 311 CPU-s, of which the block runs take about 27 and the transistor conversion the rest (`/usr/bin/time` on `signoff sim signoff/kisrampcolumn.toml model_agreement --corner tt --at code=N`, with the machine loaded by other runs). The runs at 1075 and 4070 had a trip run of 20 steps, the run at 21 one of 14, and none of them had the conversion's sampling order yet (trips of +19.9 uV and -0.9 uV). The last column is the model as it stands, whose trip run has that order:

| Code | Transistors | Model in that run | Difference | Model now |
|---|---|---|---|---|
| 21 | 20 | 21 | 1 LSB | 21 |
| 1075 | 1075 | 1075 | 0 LSB | 1075 |
| 4070 | 4069 | 4070 | 1 LSB | 4069 |

At the other five codes the model now gives 555, 1590, 2110, 2629 and 3149, the codes of the CI run's transistor conversions. The conversion's sampling order moves the trip to 79 uV above A_az. The comparator_offset bench gives +228 uV for the same core, a figure that also holds its own SH injection, and the difference has not been traced.

The 200 samples of `make plot-linearity` (run with `-j 4` into build/work/model/linearity) took 1,223 CPU-s (1,195 s user and 27 s system, with the plot) and 312 s of wall time, so 6.1 CPU-s per sample. They gave a worst DNL of 0.703 LSB (sample 101, code 2303) and a worst INL of 1.971 LSB (sample 72, transition 1280). Both rows are met, the INL by 0.03 LSB. Before each column carried its own bends and residuals, the worst figures were 0.337 and 1.409 LSB. Five samples (`/usr/bin/time` on `signoff sim signoff/kisrampcolumn.toml linearity --corner tt --samples 5`) took 26.4 CPU-s, 5.3 per sample, of which the column run takes about 3.8 s, the bank and ladder run 0.3 s and the transition search 1.1 s. A sample stays within its 10 CPU-s, but the 400 samples of a CI run now cost about 41 CPU-minutes instead of 12. The separate block runs cost 8.3 s (column_sweep.sp) and 8.2 s (step_residual.sp) in ngspice alone at tt.

The nominal column on the linearity bench's parameters has a DNL of 0.359 LSB (code 767) and an INL of 1.021 LSB (transition 1536), against 0.188 and 0.837 LSB on the block runs' parameters (model_harness +transitions). The bends add 0.02 LSB of that and the residuals the rest. Each coarse step leaves 0.0014 of its 256 LSB at the strobe, so a scan 1 decision is taken about 0.36 LSB below the trip of a fine decision, and the DNL and INL spike at every multiple of 256 LSB. Over the 200 samples the coarse residual lies between 0.00053 and 0.0024 and the tap residual between 0.0048 and 0.0082, and the INL of sample 72 is a bowl of -1.5 LSB near mid-scale with such a spike on it. In a scratch copy with the bank_unit_missing fault, three samples gave a DNL of 1 LSB (9 to 13 missing codes) and an INL of 7.6 to 7.9 LSB.

![DNL and INL of the worst of 200 mismatch columns at tt, from the model](doc/linearity_tt.png)

## Using it

You need the machine's tools on PATH: ngspice with d_cosim and Icarus (ivlng), xschem, Icarus Verilog, Verilator, Yosys, Magic, Netgen, KLayout with its Python module, make, Python 3 with pytest (and matplotlib for `make plot-conversion` and `make plot-linearity`), the IHP SG13G2 PDK under PDK_ROOT, and `signoff`, the sign-off command. `signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.
You need the machine's tools on PATH: ngspice with d_cosim and Icarus (ivlng), xschem, Icarus Verilog, Verilator, Yosys, OpenROAD with the ORFS flow under FLOW_HOME, Magic, Netgen, KLayout with its Python module, make, Python 3 with pytest (and matplotlib for `make plot-conversion`), the IHP SG13G2 PDK under PDK_ROOT, and `signoff`, the sign-off command. `signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

| Command | What it does |
|---|---|
| `make convert CODE=N` | converts one input of N LSB at tt on transistors and prints the code, the ideal and the error (N from 0 to 4095) |
| `make test` | builds everything from source, runs the project's tests, then `signoff run` on each configuration in signoff/ and prints the open items |
| `make vrefp` | recomputes VREFP from the full-scale run at tt |
| `make preamp-op`, `make inp-bend`, `make power-up`, `make bank-corners`, `make decision-path`, `make injection`, `make switch-overlap`, `make pixel-settling` | runs of the design review |
| `make crossings`, `make comparator-crossings` | the short benches and two conversions at the crossings of the specification's ranges (review/crossings.toml), outside CI |
| `make layout`, `make layout-png` | draws the comparator core in Magic (build/layout/comparator_core.gds) and its picture |
| `make logic-tb` | the self-checking testbench of adc_ctrl in Icarus and Verilator |
| `make model` | builds the model's testbench with Verilator (part of `make all`) |
| `make model-convert CODE=N` | extracts the model's parameters at tt once (build/model/column_parameters.txt) and converts N + 0.5 LSB on the model |
| `make plot-linearity` | runs the 200 mismatch columns of the linearity bench and plots the worst one into doc/linearity_tt.png |
| `make column-agreement` | compares the linearity bench's bends and residuals at tt with those of the separate block runs |
| `make logic-flow` | takes adc_ctrl through the stock ORFS flow in build/flow and prints the routing violations, the slack and the strobe gate margin at the slow and fast corners |
| `make logic-routed` | simulates the routed netlist of adc_ctrl in Icarus with the same testbench, after running the flow if its inputs changed |

