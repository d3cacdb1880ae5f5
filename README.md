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
| dnl, inl, model_agreement | 0.8, 2, 2 LSB | the real-number model is not built yet | | | open |
| flow rows | 0 | the OpenROAD flow of adc_ctrl is not built yet | | | open |

The drawn core passes DRC with no violation and matches in LVS, and `signoff run signoff/comparator_core.toml` ends with SIGNOFF PASS in the same run, with decision times of 3.8 to 5.0 ns over the four corners on the extracted core alone. It covers 79,259 um2 and adds 1,412 fF of wiring. Each differential pair is drawn as mirror images with a VSSA shield at both ends of its track group. The nominal offset of the extracted core is +228 uV at tt (`signoff sim signoff/kisrampcolumn.toml comparator_offset --corner tt --samples 0`), which shifts every code by up to 1 LSB (R6-1 in the Design review). The planted layout fault, one C1 unit wired as a C2 unit, is caught by LVS.

![Comparator core layout, drawn by layout/comparator_core.tcl](doc/comparator_core_layout.png)

![Code error of the eight conversions at tt, extracted core](doc/conversion_error_tt.png)

The plot is made by `make plot-conversion`, which runs the eight conversions at tt again. Its run for this plot gave the same codes as the CI run above.

The project's own figures printed beside the rows, from the same run: the comparator noise with the auto-zero term is 116.9 uV at ss_hot (auto-zero term 82.7 uV), within the 120 uV aim. The tap step at the preamplifier output leaves 0.149, 0.426, 0.240 and 0.029 LSB at the strobe (tt, ss_hot, ss_cold, ff_cold), within the 0.5 LSB aim, with an output time constant of 8.28 ns at ss_hot. The INP bend is 0.64, 0.27, 0.79 and 0.83 LSB.

conversion_corners is open with a reason that starts with 'tool:'. The kit gives extracted wiring as its cparasitic device, which follows the capacitor corner like the MIM bank, but the sign-off extraction writes the drawn core's wiring as plain capacitors, so at the wcs and bcs corners the wiring on A and INP does not move with the bank, and code 3150 moves by 10 to 11 LSB in the CI run above. The project's own bench conversion_tracking runs the same conversion with the extracted wiring of the core scaled as cparasitic and stands in for the row at the two corners of the capacitor spread. The MOS capacitance on A and INP does not follow the corner either, and is what remains there (Crossings, in the Design review).

## Run times

The table gives the CPU time (user and system, measured with `/usr/bin/time`) of single runs of `signoff sim signoff/kisrampcolumn.toml BENCH`, on the extracted core with the other blocks on their schematics. CPU time grows with the load on the machine, so each change was measured against a reference run on the same day, side by side where the table says so. The Design failures document gives the figures before and after each change (Offset search repeated the sampling sequence, Ramp settling run held to 0.5 ns steps, Conversion run held to a trtol of 1, Slow logic power run).

| Bench | Run | CPU-seconds now | CPU-seconds before | What changed |
|---|---|---|---|---|
| conversion | code 1075 at tt | 166 | 219, side by side | trtol 3 in place of the 1 that ngspice sets for XSPICE devices |
| conversion | code 3150 at tt | 197 | | trtol 3 |
| power | tt | 768 (12.8 minutes) | 877, on a busier machine | logic run: clock from the conversion's first edge, steps up to 50 ns, source stepping, each decision move as one straight edge |
| power, logic deck alone | tt, code 2048 | 579 | 657, side by side | as above |
| ramp_settling | tt, ss_hot | 59, 58 | 116, 114 | 1 ns step limit in place of 0.5 ns |
| comparator_offset | nominal, tt | 24 | 69 | sampling sequence run once, each trial resumed from a snapshot |
| comparator_offset | 3 samples, tt | 70 | 209 | as above |

One conversion run converts once (56 cycles from a set previous state, about 720 PSP devices in the converter, KLU). With the trtol of 1 it took 172 CPU-seconds at tt (code 1075) and 160 at ss_hot (code 3150) on a quieter machine. The logic of the power run on the kit's cell netlists (499 cells, 5,776 PSP devices, damped trapezoids) costs most of the power run, and its cost is set by Newton iterations at the clock edges. With 30 samples at about 23 CPU-seconds each, the offset row takes about 12 CPU-minutes. Before these changes, the whole `.ci/run` on a fresh clone of the tree with the shared folder beside it and an empty HOME (with `make test` inside it, so every configuration's whole signoff run) took 129.1 CPU-minutes (7,707 s user and 41 s system) and 22.9 minutes of wall time on 8 cores, measured with `/usr/bin/time -v`, and gave the same figures as an earlier clean-clone run of the same design, which took 116.5 CPU-minutes and 22.0 minutes. The total stays within the 150 CPU-minutes that fit CI into 120 minutes on a machine with 2 cores (about 65 minutes there at full use of both).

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

## Using it

You need the machine's tools on PATH: ngspice with d_cosim and Icarus (ivlng), xschem, Icarus Verilog, Verilator, Yosys, Magic, Netgen, KLayout with its Python module, make, Python 3 with pytest (and matplotlib for `make plot-conversion`), the IHP SG13G2 PDK under PDK_ROOT, and `signoff`, the sign-off command. `signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

| Command | What it does |
|---|---|
| `make convert CODE=N` | converts one input of N LSB at tt on transistors and prints the code, the ideal and the error (N from 0 to 4095) |
| `make test` | builds everything from source, runs the project's tests, then `signoff run` on each configuration in signoff/ and prints the open items |
| `make vrefp` | recomputes VREFP from the full-scale run at tt |
| `make preamp-op`, `make inp-bend`, `make power-up`, `make bank-corners`, `make decision-path`, `make injection`, `make switch-overlap`, `make pixel-settling` | runs of the design review |
| `make crossings`, `make comparator-crossings` | the short benches and two conversions at the crossings of the specification's ranges (review/crossings.toml), outside CI |
| `make layout`, `make layout-png` | draws the comparator core in Magic (build/layout/comparator_core.gds) and its picture |
| `make logic-tb` | the self-checking testbench of adc_ctrl in Icarus and Verilator |

