* Comparator decision time at 100 uV overdrive

.param vrefp=1.02 vsig=1.4 vrst=1.42 vr1=0.05 vr2=0.2

* supplies and bias
vdda vdda 0 {vdd}
vssa vssa 0 0
iref vdda iref 2u
xbias vdda vssa iref icol ibp vbc bias
vcolsink icol 0 1.5

* column source, signal level until 300 ns, then the reset level
vcols cols 0 pwl(0 {vsig} 300n {vsig} 305n {vrst})
rcol cols col 2k
xccol col vssa cap_cmim w=36.5u l=36.5u

* control lines, 3.3 V edges of 1 ns through 100 ohm
vsh shs 0 pwl(0 {vdd} 450n {vdd} 451n 0)
rsh shs sh 100
vshb shbs 0 pwl(0 0 450n 0 451n {vdd})
rshb shbs shb 100
vcolrst colrst 0 0
vaz azs 0 pwl(0 {vdd} 250n {vdd} 251n 0)
raz azs az 100
vazb azbs 0 pwl(0 0 250n 0 251n {vdd})
razb azbs azb 100
vstrobe strobes 0 pwl(0 0 550n 0 551n {vdd} 600n {vdd} 601n 0 650n 0 651n {vdd})
rstrobe strobes strobe 100
xsw vdda vssa col a sh shb colrst sample_switch

* bank stand-in with two ramp steps, a preset at 500 ns and the test step at 600 ns
* Each step is the gain of a source on a unit edge, so that a trial resumed
* from a snapshot can set it with alter.
vrefp vrefp 0 {vrefp}
vpreset_edge preset_edge 0 pwl(0 0 500n 0 501n 1)
vtest_edge test_edge 0 pwl(0 0 600n 0 601n 1)
epreset preset vrefp preset_edge 0 {-vr1}
etest ramps preset test_edge 0 {vr1 - vr2}
rramp ramps ramp 100
xbank1 a vrefp cap_cmim w=26.1u l=26.1u
xbank2 a vrefp cap_cmim w=26.1u l=26.1u
xbank3 a vrefp cap_cmim w=26.1u l=26.1u
xbank4 a vrefp cap_cmim w=26.1u l=26.1u
xbank5 a ramp cap_cmim w=26.1u l=26.1u

vrefn vrefn 0 0
vclamp clamp 0 0
vclampb clampb 0 {vdd}
xdut vdda vssa ibp vbc a vrefn az azb strobe dec clamp clampb comparator_core

* decision buffer to the 1.2 V logic
vddd vddd 0 {vddd}
xbuffer vddd vssa dec dec_l decision_buffer

.options method=gear reltol=1e-4
.include $ROOT/benches/decision_search.inc
.end
