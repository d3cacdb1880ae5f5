* Auto-zero loop of the comparator preamp

.param vrefp=1.02 vgsig=2.3

* supplies and bias
vdda vdda 0 {vdd}
vssa vssa 0 0
iref vdda iref 2u
xbias vdda vssa iref col ibp vbc bias

* pixel follower on the column
vgate gsrc 0 {vgsig}
rgate gsrc gpix 10k
xsf vdda gpix spix vssa sg13_hv_nmos w=40u l=0.45u ng=1 m=1
xsel spix vdda col vssa sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xccol col vssa cap_cmim w=36.5u l=36.5u

* sample switch closed, as during auto-zero
vsh shs 0 {vdd}
rsh shs sh 100
vshb shbs 0 0
rshb shbs shb 100
vcolrst colrsts 0 0
rcolrst colrsts colrst 100
xsw vdda vssa col a sh shb colrst sample_switch

* bank stand-in, bottom plates held at VREFP
vrefp vrefp 0 {vrefp}
xbank1 a vrefp cap_cmim w=26.1u l=26.1u
xbank2 a vrefp cap_cmim w=26.1u l=26.1u
xbank3 a vrefp cap_cmim w=26.1u l=26.1u
xbank4 a vrefp cap_cmim w=26.1u l=26.1u
xbank5 a vrefp cap_cmim w=26.1u l=26.1u

* comparator with its own switches open; the loop is closed by the copies below
vrefn vrefn 0 0
vaz azs 0 0
raz azs az 100
vazb azbs 0 {vdd}
razb azbs azb 100
vstrobe strobes 0 0
rstrobe strobes strobe 100
vclamp clamp 0 0
vclampb clampb 0 {vdd}
xdut vdda vssa ibp vbc a vrefn az azb strobe dec clamp clampb comparator_core

* decision buffer to the 1.2 V logic
vddd vddd 0 {vddd}
xbuffer vddd vssa dec dec_l decision_buffer

* copies of the auto-zero switches, with the break in front of them
.param dv=1 di=0 cv=0 ci=0
vi1 x1 xdut.out1 dc 0 ac {dv}
ii1 0 x1 dc 0 ac {di}
vi2 x2 xdut.out2 dc 0 ac {dv} 180
ii2 0 x2 dc 0 ac {di} 180
xz1 x1 vdda xdut.inp vssa sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xz2 x2 vdda xdut.inn vssa sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* closed copy of the tail hold switch, because the held gate has no DC path with AZ open;
* the common-mode loop is broken in front of it
vi3 y xdut.cmout dc 0 ac {cv}
ii3 0 y dc 0 ac {ci}
xhold xdut.tailgate vssa y vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1

.options sparse
.control
set num_threads=1
save all

* operating point
op
let az_level = v(xdut.inp)
let tail_vsd = v(vdda) - v(xdut.tail)
let out_level = v(xdut.out1)
let vbc_level = v(vbc)
let vd1 = v(xdut.d1)
print az_level out_level tail_vsd vbc_level vd1

* differential loop: voltage injection, then current injection
ac dec 40 1k 10G
alterparam dv=0
alterparam di=1
reset
ac dec 40 1k 10G
let vx1 = (ac1.v(x1) - ac1.v(x2)) / 2
let ix1 = (ac1.i(vi1) - ac1.i(vi2)) / 2
let vx2 = (v(x1) - v(x2)) / 2
let ix2 = (i(vi1) - i(vi2)) / 2
let loop = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
let loop_db = db(loop)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac preamp_gain find loop_mag at=1k
let unity_hz = -1
meas ac unity_hz when loop_db=0 fall=1
if unity_hz > 0
  meas ac loop_phase find loop_deg at=unity_hz
  let phase_margin_deg = 180 + loop_phase
  print phase_margin_deg
else
  echo "error: loop gain never crosses 0 dB"
  quit 1
end

* common-mode loop on the tail, broken at the tail hold switch
alterparam di=0
alterparam cv=1
reset
ac dec 40 1k 10G
alterparam cv=0
alterparam ci=1
reset
ac dec 40 1k 10G
let vy1 = ac3.v(y)
let iy1 = ac3.i(vi3)
let vy2 = v(y)
let iy2 = i(vi3)
let cm_loop = -1 / (1 - 1 / (2 * (iy1 * vy2 - vy1 * iy2) + vy1 + iy2))
let cm_db = db(cm_loop)
let cm_mag = mag(cm_loop)
let cm_deg = 180 / pi * cph(cm_loop)
meas ac cm_loop_gain find cm_mag at=1k
let cm_unity_hz = -1
meas ac cm_unity_hz when cm_db=0 fall=1
if cm_unity_hz > 0
  meas ac cm_phase find cm_deg at=cm_unity_hz
  let cm_phase_margin_deg = 180 + cm_phase
  print cm_loop_gain cm_unity_hz cm_phase_margin_deg
else
  echo "error: common-mode loop gain never crosses 0 dB"
  quit 1
end
.endc
.end
