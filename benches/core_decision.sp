* Drawn comparator core decision time at 100 uV overdrive

.param vrefp=1.02 vsig=1.4 vrst=1.42 vr1=0.05 vr2=0.2

* supplies and bias
vdda vdda 0 {vdd}
vssa vssa 0 0
* The analog configuration simulates the drawn core alone, so the bench makes
* IBP and VBC itself with the bias block's devices at its currents.
iibp ibp 0 4u
xbias_diode ibp ibp vdda vdda sg13_hv_pmos w=8u l=2u ng=1 m=1
ivbc vdda vbc 4u
xvbc1 vbc vbc1 vssa rppd w=0.5u l=30u m=1 b=0
xvbc2 vbc1 vbc2 vssa rppd w=0.5u l=30u m=1 b=0
xvbc3 vbc2 vbc3 vssa rppd w=0.5u l=30u m=1 b=0
xvbc4 vbc3 vbc4 vssa rppd w=0.5u l=30u m=1 b=0
xvbc5 vbc4 vbc5 vssa rppd w=0.5u l=30u m=1 b=0
xvbc6 vbc5 vbc6 vssa rppd w=0.5u l=30u m=1 b=0
xvbc7 vbc6 vbc7 vssa rppd w=0.5u l=30u m=1 b=0
xvbc8 vbc7 vbc8 vssa rppd w=0.5u l=30u m=1 b=0
xvbc9 vbc8 vbc9 vssa rppd w=0.5u l=30u m=1 b=0
xvbc10 vbc9 vbc10 vssa rppd w=0.5u l=30u m=1 b=0
xvbc11 vbc10 vbc11 vssa rppd w=0.5u l=30u m=1 b=0
xvbc12 vbc11 vssa vssa rppd w=0.5u l=30u m=1 b=0

* column source, signal level until 300 ns, then the reset level
vcols cols 0 pwl(0 {vsig} 300n {vsig} 305n {vrst})
rcol cols col 2k
xccol col vssa cap_cmim w=36.5u l=36.5u

* control lines, 3.3 V edges of 1 ns through 100 ohm
vsh shs 0 pwl(0 {vdd} 450n {vdd} 451n 0)
rsh shs sh 100
vshb shbs 0 pwl(0 0 450n 0 451n {vdd})
rshb shbs shb 100
vaz azs 0 pwl(0 {vdd} 250n {vdd} 251n 0)
raz azs az 100
vazb azbs 0 pwl(0 0 250n 0 251n {vdd})
razb azbs azb 100
vstrobe strobes 0 pwl(0 0 550n 0 551n {vdd} 600n {vdd} 601n 0 650n 0 651n {vdd})
rstrobe strobes strobe 100
* bench sample switch, a transmission gate of the sample switch's sizes
xswn col sh a vssa sg13_hv_nmos w=10u l=0.45u ng=2 m=1
xswp col shb a vdda sg13_hv_pmos w=4u l=0.45u ng=1 m=1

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

* load of the decision buffer
vddd vddd 0 {vddd}
xbuffer_p dec_l dec vddd vddd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xbuffer_n dec_l dec vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

.options method=gear reltol=1e-4
.include $ROOT/benches/decision_search.inc
.end
