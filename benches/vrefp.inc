* VREFP for every corner
* Estimate 1.0 V * C_A / (256 * Cu) with C_A = 5.25 pF and Cu = 20.0 fF, to be
* replaced by the full-scale run on the typical netlist.
.param vrefp=1.0254
