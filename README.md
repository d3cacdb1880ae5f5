# kisrampcolumn

kisrampcolumn is one column of a 12-bit column-parallel ADC for the readout chip of a flat-panel medical X-ray detector. It is built in IHP SG13G2 on 3.3 V sg13_hv devices, with 1.2 V sg13g2_stdcell control logic. It converts the reset-minus-signal difference of one pixel (full scale 1.0 V, 1 LSB = 244.14 uV) in 56 cycles of a 10 MHz clock: four cycles of sampling and 52 of search.

The search is a multi-slope thermometer code search on a capacitor bank, after the paper on a 14-bit column-parallel ADC for wafer-scale X-ray CMOS imagers (section 1, basic ADC operation). Scan 1 switches groups of 16 unit capacitors from VREFP to VREFN, scan 2 moves the group that crossed through the 16 taps of a resistor ladder, and scan 3 moves one separate unit capacitor through the same taps. After a step carries the ramp past the held level, the ramp drops back by one step. The code is 256c + 16f + u, with c, f and u the steps kept in the three scans.

## Block diagram

```
 pixel --COL--[sample_switch]--A--+--C2--INP--+ preamp +--StrongARM--SR--DEC--[decision_buffer]--> adc_ctrl
                                  |           |  (AZ)  |                                           |
                        cap_bank top plates  INN--C1--VREFN                                        |
                  16 groups x 16 Cu + 1 Cu                                                         |
                  bottom plates B1..B16, BU <--group_switch x17 <--level_shifter x70 <-------------+
                                 VREFP / VREFN / TAPG / TAPU
                  ladder (16 x rppd) --> tap_mux G, tap_mux U
```

The bank is both the hold capacitor of the reset sample and the ramp generator. C2 stores the signal level and the comparator offset during auto-zero (double-delta sampling), and C1 is its matched twin on the reference input.

## Results

Every figure below comes from the schematic (no block is drawn yet). Each names the run that made it.

| Row | Limit | Figure | Corner | Run | Status |
|---|---|---|---|---|---|
| conversion_typ | 4 LSB | worst 2.01 LSB of the eight codes (21: 2.00, 555: 2.00, 1075: 2.01, 1590: 1.02, 2110: 1.04, 2630: 1.03, 3150: 0.04, 4070: 0.05) | tt | `signoff sim signoff/kisrampcolumn.toml conversion --corner tt` | met |
| conversion_corners | 4 LSB | 1075: 2.01, 3150: 1.96 (ss_cold); 1075: 0.01, 3150: 2.04 (ff_cold); ss_hot not measured, see below | ss_cold, ff_cold, ss_hot | `signoff sim signoff/kisrampcolumn.toml conversion --corner ss_hot,ss_cold,ff_cold --at code=1075,3150` | open at ss_hot |
| power | 0.4 mW | 0.297 mW: VDDA 259.1 uW (column, comparator, bias, level shifters), VREFP 13.7 uW, VDDD 0.1 uW, logic 23.9 uW | tt | `signoff sim signoff/kisrampcolumn.toml power --corner tt`; the logic part was rerun by hand from the same run's decisions after the edge-only fix | met, not yet in one signoff run |
| ramp_settling | 0.5 LSB | 0.087, 0.216, 0.204, 0.038 LSB | tt, ss_hot, ss_cold, ff_cold | `signoff sim signoff/kisrampcolumn.toml ramp_settling --corner X` | met |
| comparator_noise | 120 uV | 113.2 uV (stretch 90 uV missed) | ss_hot | `signoff sim signoff/kisrampcolumn.toml comparator_noise --corner ss_hot` | met |
| comparator_offset | 400 uV sigma | 245.7 uV sigma, 30 samples | tt | `signoff sim signoff/kisrampcolumn.toml comparator_offset --corner tt --samples 30` | met |
| decision_time | 40 ns | 1.53, 1.73, 1.68, 1.47 ns | tt, ss_hot, ss_cold, ff_cold | `signoff sim signoff/kisrampcolumn.toml comparator_decision --corner X` | met |
| autozero_stability | 60 deg | 95.3, 94.9, 95.5, 95.4 deg | tt, ss_hot, ss_cold, ff_cold | `signoff sim signoff/kisrampcolumn.toml autozero_loop --corner X` | met |
| autozero_settling (project row) | 0.5 LSB | 1.84, 7.04, 3.05, 0.15 LSB | tt, ss_hot, ss_cold, ff_cold | `signoff sim signoff/kisrampcolumn.toml autozero_settling --corner X` | open |
| logic_bench_icarus, logic_bench_verilator, logic_reset | 0 | 0 failures in each, 0 unknown outputs, 226 codes checked | tt | `signoff sim signoff/kisrampcolumn.toml logic_bench` | met |
| dnl, inl, model_agreement | 0.8, 2, 2 LSB | the real-number model is not built yet | | | open |
| flow rows | 0 | the OpenROAD flow of adc_ctrl is not built yet | | | open |

![Code error of the eight conversions at tt, schematic](doc/conversion_error_tt.png)

The plot is made by `make plot-conversion` (scripts/plot_conversion.py) from the conversion runs at tt.

At ss_hot the conversion bench does not run through: the replica servo that sets the bench pixel's gate levels stops the transient at 3.85 ns, so conversion_corners is not measured there. The converter is expected to miss at ss_hot in any case, because auto-zero stores up to 7.04 LSB there while the pixel drives A up from the column discharge (autozero_settling bench). Its cause and the three recorded attempts are given in the Design failures document, under Held error after the column discharge. The comparator core is not drawn yet, so no row has been judged on an extracted netlist.

## Run times

One conversion run (two conversions of 56 cycles, about 1,400 PSP devices, KLU solver) took 894 s of CPU at tt in its first form, and 10 to 15 minutes for the final design at tt with other runs sharing the machine. At ss_hot the runs stall near the start (see above). The power run adds the synthesised adc_ctrl on the kit's cell netlists (488 cells, about 4,000 PSP devices), whose 56 cycles took 17.4 CPU-minutes in the logic's own run. These are well above the 5 CPU-minutes that the plan allowed for a conversion. A whole `signoff run` ran for more than an hour on 8 cores, so CI does not yet fit a machine with 2 cores.

## Conversion sequence

| Time | Clock edge | Event |
|---|---|---|
| 0 ns | rising, cycle 0 | SH, AZ and COLRST on, every bottom plate to VREFP |
| 50 ns | falling, cycle 0 | COLRST off, PIXSEL on, the follower drives COL and A up to the signal level |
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
| comparator_core | xschem/comparator_core.sch | VDDA VSSA IBP VBC A VREFN AZ AZB STROBE DEC |
| sample_switch | xschem/sample_switch.sch | VDDA VSSA COL A SH SHB COLRST |
| bias | xschem/bias.sch | VDDA VSSA IREF ICOL IBP VBC |
| cap_bank | xschem/cap_bank.sch (written by scripts/gen_cap_bank.py) | A B1..B16 BU VSSA |
| group_switch | xschem/group_switch.sch | VDDA VSSA B VREFP VREFN TAP SEL_N SEL_T |
| ladder | xschem/ladder.sch | VREFP VREFN VSSA T1..T15 |
| tap_mux | xschem/tap_mux.sch | VSSA T0..T15 OUT S0..S15 |
| level_shifter | xschem/level_shifter.sch | VDDA VDDD VSSA IN OUT OUTB |
| decision_buffer | xschem/decision_buffer.sch | VDDD VSSA IN OUT |
| kisrampcolumn | spice/kisrampcolumn.spice (written by scripts/gen_top.py) | COL VREFP VREFN IREF VDDA VSSA VDDD VSSD, the 1.2 V control lines, DEC_L |
| adc_ctrl | rtl/adc_ctrl.sv | clk rst_n start dec, colrst sh az strobe pixrst pixsel, sel_n sel_t tap_g tap_u, code valid |

The bench pixel (benches/bench_pixel.spice) is an sg13_hv_nmos source follower and select switch on a 2 pF column. It is part of the benches, not of the IP.

## Using it

You need the machine's tools on PATH: ngspice with d_cosim and Icarus (ivlng), xschem, Icarus Verilog, Verilator, Yosys, make, Python 3 with pytest, the IHP SG13G2 PDK under PDK_ROOT, and `signoff`, the sign-off command. `signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

| Command | What it does |
|---|---|
| `make convert CODE=N` | converts one input of N LSB at tt on transistors and prints the code, the ideal and the error (N from 0 to 4095) |
| `make test` | builds everything from source, runs the project's tests, then `signoff run` on each configuration in signoff/ and prints the open items |
| `make vrefp` | recomputes VREFP from the full-scale run at tt |
| `make preamp-op`, `make inp-bend`, `make power-up`, `make bank-corners`, `make decision-path` | runs of the design review |
| `make logic-tb` | the self-checking testbench of adc_ctrl in Icarus and Verilator |

