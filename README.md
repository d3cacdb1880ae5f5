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

While the pixel drives A up from the column discharge, a PMOS follower in the comparator core holds INP near the auto-zero level and an NMOS switch ties INN to INP (CLAMP high), so the rise of A does not kick INP through C2 and both inputs are released at one level. The holder lets go at 150 ns and the auto-zero loop settles the inputs for the last 100 ns before AZ opens. The holder is biased from VDDA through an rhigh resistor, and only while CLAMP is high. Every switch pair that samples (SH and SHB, AZ and AZB, CLAMP and CLAMPB) comes from a switch_driver, which derives both polarities from one node, so the two edges are within 0.04 ns of each other (`make injection`, driver skew at the four corners, schematic drivers).

## Results

Every row of signoff/kisrampcolumn.toml runs on the drawn comparator core, extracted from its layout, with the other analog blocks on their schematics, unless the source column says otherwise. The figures come from `.ci/run` on a clean clone of this tree with the shared folder beside it and an empty HOME, whose `make test` runs `signoff run signoff/kisrampcolumn.toml` and `signoff run signoff/comparator_core.toml`. `make datasheet-table` writes the table from that run (signoff's spec/values.csv and spec/table.md, and the signed code errors from the conversion logs). The last row is the drawn core alone, from the second configuration.

<!-- performance table: written by scripts/datasheet_table.py, do not edit -->
| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source | Status |
|---|---|---|---|---|---|---|---|
| conversion_typ | at most 4 LSB | 21: -1.00, 555: +0.00, 1075: +0.01, 1590: -0.02, 2110: -0.01, 2630: -0.00, 3150: -1.00, 4070: -1.00 |  |  |  | extracted core, other blocks schematic | met |
| conversion_corners | at most 4 LSB | 1075: +0.01, 3150: -1.00 | 1075: -2.99, 3150: -10.00 | 1075: -2.99, 3150: -10.00 | 1075: +5.01, 3150: +11.00 | extracted core, other blocks schematic | missed |
| power | at most 0.4 mW | 0.376 |  |  |  | extracted core, other blocks schematic, logic on the kit's cell netlists | met |
| ramp_settling | at most 0.5 LSB | 0.091 | 0.129 | 0.107 | 0.071 | extracted core, other blocks schematic | met |
| comparator_noise | at most 120 uV |  | 82.66 |  |  | extracted core (.noise estimate) | met |
| comparator_noise_stretch (stretch) | at most 90 uV |  | 82.66 |  |  | extracted core (.noise estimate) | met (stretch) |
| comparator_offset | at most 400 uV | 236.6 (sigma of 30 samples) |  |  |  | extracted core | met |
| decision_time | at most 40 ns | 4.125 | 5.017 | 4.530 | 3.816 | extracted core | met |
| autozero_stability | at least 60 deg | 91.52 | 91.03 | 91.82 | 91.49 | extracted core | met |
| dnl | at most 0.8 LSB | 0.703 (worst of 200 samples, sample 101) |  |  |  | model, blocks at each sample's seed | met |
| inl | at most 2 LSB | 1.971 (worst of 200 samples, sample 72) |  |  |  | model, blocks at each sample's seed | met |
| model_agreement | at most 2 LSB | 21: 1, 555: 0, 1075: 0, 1590: 0, 2110: 0, 2630: 1, 3150: 0, 4070: 0 |  |  |  | model against the extracted core | met |
| logic_bench_verilator | at most 0 failures | 0 |  |  |  | RTL | met |
| logic_bench_icarus | at most 0 failures | 0 |  |  |  | RTL | met |
| logic_reset | at most 0 outputs | 0 |  |  |  | RTL | met |
| flow_violations | at most 0 violations | 0 |  |  |  | routed adc_ctrl | met |
| flow_setup_slow | at least 0 ns | 3.316 |  |  |  | routed adc_ctrl | met |
| flow_hold_slow | at least 0 ns | 0.390 |  |  |  | routed adc_ctrl | met |
| flow_setup_fast | at least 0 ns | 3.922 |  |  |  | routed adc_ctrl | met |
| flow_hold_fast | at least 0 ns | 0.133 |  |  |  | routed adc_ctrl | met |
| autozero_settling | at most 0.5 LSB | 0.00205 | 0.109 | 0.040 | 0.039 | extracted core | met |
| cm_loop_stability | at least 60 deg | 76.38 | 79.76 | 77.52 | 75.38 | extracted core | met |
| strobe_gate_margin_slow | at least 0 ns | 0.552 |  |  |  | routed adc_ctrl | met |
| strobe_gate_margin_fast | at least 0 ns | 0.235 |  |  |  | routed adc_ctrl | met |
| comparator_core: decision_time | at most 40 ns | 4.260 | 5.098 | 4.615 | 3.991 | extracted core | met |
<!-- end of performance table -->

Each ramp_settling figure is the worst of five steps in one run (a group step, a return of two groups, a first, a mid and a unit tap at INP, read 50 ns after each clock edge); the step-back of two taps that adc_ctrl makes after each fine crossing is not among them.

The CI run prints figures of the project's own beside the rows, all on the extracted core. With the auto-zero term frozen on C1 and C2, the comparator noise is 116.9 uV at ss_hot (auto-zero term 82.7 uV), within the 120 uV aim. A tap step leaves 0.146, 0.427, 0.232 and 0.045 LSB at the preamplifier output at the strobe (tt, ss_hot, ss_cold, ff_cold), within the 0.5 LSB aim, with an output time constant of 8.28 ns at ss_hot. The INP bend is 0.64, 0.27, 0.79 and 0.83 LSB. The power splits into VDDA 330.8 uW, VREFP 17.6 uW and logic 27.8 uW.

conversion_corners is not met and stands in signoff/pending with its best figure. In the CI run (extracted core) code 3150 moves by -10.0 LSB at ss_hot and ss_cold and +11.0 LSB at ff_cold, a full-scale gain of -0.32 % and +0.35 %. The bank is MIM and follows the capacitor corner, but the INP wiring and devices seen through C2, the wiring on A and the sample switch do not. Against the 10 % of the capacitor corner, those gain moves mean that about 3.4 % of the 5.39 pF on A (C_A of the model_parameters run at tt), about 180 fF, stays put. 3 LSB at code 3150 would leave that share about 50 fF. The repair is a full-scale trim of VREFP once per chip, at 27 C and 3.3 V on the chip's own process and passives, with a compact core that keeps the share small. Neither is built yet (Crossings, in the Design review).

dnl and inl are met in the CI run over 200 mismatch columns of the model, each column with its own bank, ladder, bends and step residuals simulated at the sample's seed. The INL is met by 0.03 LSB. Each coarse step leaves about 0.0014 of its 256 LSB at the strobe, so the DNL and INL spike at every multiple of 256 LSB (M-3 in the Design review). The nominal column alone has a DNL of 0.359 LSB and an INL of 1.021 LSB (model_harness on the parameters of `linearity --samples 0`, model). model_agreement differs by one code at 21 and 2630 and agrees at the other six.

The flow rows and the strobe gate margins come from the logic_flow bench in the same run. It takes rtl/adc_ctrl.sv through the stock ORFS flow for ihp-sg13g2 with the design files in flow/adc_ctrl, and reads each figure from the routed design with its extracted wiring. The strobe gate margins are the time by which search moves after clk has risen at the gate that makes the strobe (Conversion control, in the datasheet). `make logic-routed` simulated the routed netlist once in Icarus with the kit's cell models, which carry no delays, and tb/adc_ctrl_tb.sv. It passed with 226 codes checked, 14 late decisions, 0 failures and 0 unknown outputs.

The drawn core passes DRC with no violation and matches in LVS, and `signoff run signoff/comparator_core.toml` ends with SIGNOFF PASS in the CI run. The extracted layout covers 79,259 um2 and adds 1,412 fF of wiring. Each differential pair is drawn as mirror images with a VSSA shield at both ends of its track group. The nominal offset of the extracted core is +228 uV at tt (`signoff sim signoff/kisrampcolumn.toml comparator_offset --corner tt --samples 0`), which shifts every code by up to 1 LSB (R6-1 in the Design review).

Each planted fault was caught in the same run: ladder_segments_long (ladder segments ten times long) by ramp_settling, code_clamp_dropped (the 4095 clamp of the output register removed) by logic_bench_icarus, bank_unit_missing (one unit of group 9 missing from the bank) by dnl, and c1_unit_on_c2_nets (one C1 unit wired as a C2 unit) by LVS.

![Code error of the eight conversions at every corner, extracted core](doc/conversion_error.png)

The plot comes from `make plot-conversion`, which converts the eight codes at every corner on the same tree. Its codes at tt and its codes 1075 and 3150 at the other corners are those of the CI run.

![DNL and INL of the worst of 200 mismatch columns at tt, from the model](doc/linearity_tt.png)

![Comparator core layout, drawn by layout/comparator_core.tcl](doc/comparator_core_layout.png)

## Run times

The whole `.ci/run` on a clean clone of commit 2a81541, with the shared folder beside it and an empty HOME (so `make test` and every configuration's whole signoff run), took 124.9 CPU-minutes (7,419 s user and 77 s system) and 23.4 minutes of wall time on 8 cores, measured with `/usr/bin/time -v`. Two more clean-clone runs of later trees, which differ from it only in documents, a table generator and a pending reason, gave every figure the same in 117.6 and 115.6 CPU-minutes (the last, on commit 01983f5: 6,864 s user and 74 s system, 22.1 minutes of wall time, with `make test` inside `.ci/run` under `/usr/bin/time -v`). That is within the 150 CPU-minutes that fit CI into 120 minutes on a machine with 2 cores (about 63 minutes there at full use of both). CPU time grows with the load on the machine and differs between machines of one kind (one conversion at tt took 172 CPU-seconds alone, and the conversions of two CI runs here averaged 131 and 178 s of wall time among seven other runs). Four clean-clone runs on a later machine, of commits 2f118eb, 0cc1896, e926e13 and 027a84e, which differ from 01983f5 only in documents and a pending row, gave every figure the same but took 145.4, 167.9, 179.1 and 176.3 CPU-minutes (user 8,628, 9,969, 10,629 and 10,468 s; system 99, 105, 120 and 112 s; 28.7, 32.9, 34.4 and 32.5 minutes of wall time on 8 cores; `.ci/run`, and so `make test`, under `/usr/bin/time -v`, one run at a time with nothing else running). So runs of trees with the same figures spread from 115.6 to 179.1 CPU-minutes, and the last three are over the 150 CPU-minutes (179.1 is about 90 minutes of wall time on 2 cores, still inside CI's 120). In the run of e926e13, summed from the start and end of each run's log, the 14 conversions took about 42 minutes of wall time, the 200 linearity samples 25 and their rerun under bank_unit_missing 26, model_agreement 31, power 14 and comparator_offset 12. This stands open as ci_cpu_time in signoff/pending. The wall time of each run of the rows in the run of 2a81541, summed by bench, shows where the time goes. The three planted faults ran for another 490 s of wall time on top, mostly the 200 linearity samples and the four ramp_settling runs again.

| Bench | Runs | Minutes, summed |
|---|---|---|
| conversion | 14 | 30.7 |
| model_agreement | 8 | 19.6 |
| linearity | 200 | 16.0 |
| power | 1 | 10.2 |
| comparator_offset | 30 | 10.0 |
| ramp_settling | 4 | 5.3 |
| comparator_decision | 4 (and 4 more in signoff/comparator_core.toml, 48 s of wall time in all) | 3.3 |
| logic_flow | 1 | 2.5 |
| autozero_settling, autozero_loop, comparator_noise, logic_bench | 13 | 2.3 |

The table below gives the CPU time (user and system, measured with `/usr/bin/time`) of single runs of `signoff sim signoff/kisrampcolumn.toml BENCH`, on the extracted core with the other blocks on their schematics, before and after each change for run time. Each change was measured against a reference run on the same day, side by side where the table says so. The Design failures document gives the figures before and after each change (Offset search repeated the sampling sequence, Decision search repeated the sampling sequence, Ramp settling run held to 0.5 ns steps, Conversion run held to a trtol of 1, Slow logic power run).

| Bench | Run | CPU-seconds now | CPU-seconds before | What changed |
|---|---|---|---|---|
| conversion | code 1075 at tt | 166 | 219, side by side | trtol 3 in place of the 1 that ngspice sets for XSPICE devices |
| conversion | code 3150 at tt | 197 | | trtol 3 |
| power | tt | 696 | 768 | trtol 3 in its conversion |
| power | tt | 768 | 877, on a busier machine | logic run: clock from the conversion's first edge, steps up to 50 ns, source stepping, each decision move as one straight edge |
| ramp_settling | tt, ss_hot | 59, 58 | 116, 114 | 1 ns step limit in place of 0.5 ns |
| comparator_offset | nominal, tt | 24 | 69 | sampling sequence run once, each trial resumed from a snapshot |
| comparator_offset | 3 samples, tt | 70 | 209 | as above |
| comparator_decision | tt, ss_hot | 53, 53 | 105, 103 | sampling sequence run once for both directions, each trial and timed run resumed from a snapshot |
| comparator_decision of `signoff/comparator_core.toml` | tt, ss_hot | 45, 44 | 84, 92 | as above, on the extracted core alone |
| linearity | 5 samples, tt | 26 | | each sample's own column run (3.8 s), bank and ladder run (0.3 s) and transition search (1.1 s) |
| model_agreement | one code, tt | 237 to 311 | | about 28 s of block runs, then one conversion |
| logic_flow | | 166 | | the stock ORFS flow on one thread, 2.8 minutes of wall time |

One conversion run converts once (56 cycles from a set previous state, about 720 PSP devices in the converter, KLU). The logic of the power run on the kit's cell netlists (499 cells, 5,776 PSP devices, damped trapezoids) costs most of the power run, and its cost is set by Newton iterations at the clock edges.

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
| column_model | model/column_model.sv, the real-number model of the analog column, with model/model_harness.sv around it and adc_ctrl | column sh az strobe sel_n sel_t tap_g tap_u, dec |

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
| VREFP | benches/vrefp.inc | the value that every transistor bench uses, from `make vrefp` |
| e_sh | benches/column_sweep.sp | the step of A when SH opens, with the column at 1.6 V through 2.9 kOhm |
| C_p, g, a(), b() | benches/column_sweep.sp | every group's plates fall from VREFP to VREFN in 1 us with A and INP floating, and end-point lines over the sweep |
| V_os | benches/column_trip.sp | after the conversion's sampling order (COLRST, CLAMP, AZ, SH), 16 steps of 65 uV at A through the trip, one every 100 ns with the strobe 50 ns after each |
| r (coarse, tap) | benches/column_linearity.sp | the preamplifier output 50 ns after a group step and after a tap step of one column, each ending at the comparator's balance |

V_os includes the latch's offset and its kickback, which the preamplifier's zero crossing alone misses by 220 to 280 uV at tt (runs of benches/column_trip.sp while the model was built, extracted core). The trip run is one transient with KLU and Gear integration, because with reltol=1e-4 it took 41 CPU-s instead of 13. The linearity bench takes C_p, g, a(), b() and r from the same column run at each sample's seed (Real-number model, in the datasheet).

The testbench model/model_harness.sv puts adc_ctrl and the model together with the bench pixel's two levels. With `+difference=V` it converts one difference, and with `+transitions=FILE` it finds every transition k (the difference at which the code first reaches k) by bracketing above the previous one and bisecting to 0.01 LSB. `make model` builds it with Verilator into build/model/model_harness, and `make all` includes it.

### Model benches

| Bench | Row | What it runs |
|---|---|---|
| model_agreement | model_agreement | the block runs, the model at (code + 0.5) LSB, then benches/conversion.sp on transistors. It prints every parameter, both codes and difference_lsb |
| linearity | dnl, inl | one mismatch sample: benches/bank_ladder.sp and benches/column_linearity.sp at the sample's seed, the transition search, and the worst DNL and INL against the end-point line (scripts/transfer_linearity.py) |
| model_parameters | none | the block runs alone, for `make model-convert` |

The datasheet gives the linearity bench's column run, the parameters at tt and the model's results.

## Using it

You need the machine's tools on PATH: ngspice with d_cosim and Icarus (ivlng), xschem, Icarus Verilog, Verilator, Yosys, OpenROAD with the ORFS flow under FLOW_HOME, Magic, Netgen, KLayout with its Python module, make, Python 3 with pytest and matplotlib, the IHP SG13G2 PDK under PDK_ROOT, and `signoff`, the sign-off command. `signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

| Command | What it does |
|---|---|
| `make convert CODE=N` | converts one input of N LSB at tt on transistors and prints the code, the ideal and the error (N from 0 to 4095) |
| `make test` | builds everything from source, runs the project's tests, then `signoff run` on each configuration in signoff/ and prints the open items |
| `make vrefp` | recomputes VREFP from the full-scale run at tt |
| `make plot-conversion`, `make plot-noise` | the eight conversions at every corner and the comparator's noise density, as PNGs in doc/ |
| `make datasheet-table` | writes the performance table of the README and doc/performance.rst from the last `make test` |
| `make preamp-op`, `make inp-bend`, `make power-up`, `make bank-corners`, `make decision-path`, `make injection`, `make switch-overlap`, `make pixel-settling` | runs of the design review |
| `make crossings`, `make comparator-crossings` | the short benches and two conversions at the crossings of the specification's ranges (review/crossings.toml), outside CI |
| `make layout`, `make layout-png` | draws the comparator core in Magic (build/layout/comparator_core.gds) and its picture |
| `make logic-tb` | the self-checking testbench of adc_ctrl in Icarus and Verilator |
| `make model` | builds the model's testbench with Verilator (part of `make all`) |
| `make model-convert CODE=N` | extracts the model's parameters at tt once (build/model/column_parameters.txt) and converts N + 0.5 LSB on the model |
| `make plot-linearity` | runs the 200 mismatch columns of the linearity bench and plots the worst one into doc/linearity_tt.png |
| `make column-agreement` | compares the linearity bench's bends at tt with those of the separate sweep run |
| `make logic-flow` | takes adc_ctrl through the stock ORFS flow in build/flow and prints the routing violations, the slack and the strobe gate margin at the slow and fast corners |
| `make logic-routed` | simulates the routed netlist of adc_ctrl in Icarus with the same testbench, after running the flow if its inputs changed |
