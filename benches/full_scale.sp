kisrampcolumn full-scale step at A

.include $ROOT/spice/kisrampcolumn.spice

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp_source vrefp_source 0 1.0
rrefp vrefp_source vrefp 5
crefp vrefp 0 10n
vrefn_source vrefn_source 0 0
rrefn vrefn_source vrefn 5
crefn vrefn 0 10n
iref vdda iref 2u

* column held by a source at the signal level, then at the reset level
vcolumn column_source 0 pwl(0 0.6 250n 0.6 255n 1.6)
rcolumn column_source col 1k
ccol col 0 2p

* control lines: sample and auto-zero, then every group to VREFN at 600 ns
vsh sh 0 pwl(0 {vddd} 400n {vddd} 400.3n 0)
vaz az 0 pwl(0 {vddd} 200n {vddd} 200.3n 0)
vcolrst colrst 0 0
vclamp clamp 0 0
vstrobe strobe 0 0
vsel_n0 sel_n0 0 pwl(0 0 600n 0 600.3n {vddd})
vsel_n1 sel_n1 0 pwl(0 0 600n 0 600.3n {vddd})
vsel_n2 sel_n2 0 pwl(0 0 600n 0 600.3n {vddd})
vsel_n3 sel_n3 0 pwl(0 0 600n 0 600.3n {vddd})
vsel_n4 sel_n4 0 pwl(0 0 600n 0 600.3n {vddd})
vsel_n5 sel_n5 0 pwl(0 0 600n 0 600.3n {vddd})
vsel_n6 sel_n6 0 pwl(0 0 600n 0 600.3n {vddd})
vsel_n7 sel_n7 0 pwl(0 0 600n 0 600.3n {vddd})
vsel_n8 sel_n8 0 pwl(0 0 600n 0 600.3n {vddd})
vsel_n9 sel_n9 0 pwl(0 0 600n 0 600.3n {vddd})
vsel_n10 sel_n10 0 pwl(0 0 600n 0 600.3n {vddd})
vsel_n11 sel_n11 0 pwl(0 0 600n 0 600.3n {vddd})
vsel_n12 sel_n12 0 pwl(0 0 600n 0 600.3n {vddd})
vsel_n13 sel_n13 0 pwl(0 0 600n 0 600.3n {vddd})
vsel_n14 sel_n14 0 pwl(0 0 600n 0 600.3n {vddd})
vsel_n15 sel_n15 0 pwl(0 0 600n 0 600.3n {vddd})
vsel_n16 sel_n16 0 0
vsel_t0 sel_t0 0 0
vsel_t1 sel_t1 0 0
vsel_t2 sel_t2 0 0
vsel_t3 sel_t3 0 0
vsel_t4 sel_t4 0 0
vsel_t5 sel_t5 0 0
vsel_t6 sel_t6 0 0
vsel_t7 sel_t7 0 0
vsel_t8 sel_t8 0 0
vsel_t9 sel_t9 0 0
vsel_t10 sel_t10 0 0
vsel_t11 sel_t11 0 0
vsel_t12 sel_t12 0 0
vsel_t13 sel_t13 0 0
vsel_t14 sel_t14 0 0
vsel_t15 sel_t15 0 0
vsel_t16 sel_t16 0 0
vtap_g0 tap_g0 0 0
vtap_u0 tap_u0 0 0
vtap_g1 tap_g1 0 0
vtap_u1 tap_u1 0 0
vtap_g2 tap_g2 0 0
vtap_u2 tap_u2 0 0
vtap_g3 tap_g3 0 0
vtap_u3 tap_u3 0 0
vtap_g4 tap_g4 0 0
vtap_u4 tap_u4 0 0
vtap_g5 tap_g5 0 0
vtap_u5 tap_u5 0 0
vtap_g6 tap_g6 0 0
vtap_u6 tap_u6 0 0
vtap_g7 tap_g7 0 0
vtap_u7 tap_u7 0 0
vtap_g8 tap_g8 0 0
vtap_u8 tap_u8 0 0
vtap_g9 tap_g9 0 0
vtap_u9 tap_u9 0 0
vtap_g10 tap_g10 0 0
vtap_u10 tap_u10 0 0
vtap_g11 tap_g11 0 0
vtap_u11 tap_u11 0 0
vtap_g12 tap_g12 0 0
vtap_u12 tap_u12 0 0
vtap_g13 tap_g13 0 0
vtap_u13 tap_u13 0 0
vtap_g14 tap_g14 0 0
vtap_u14 tap_u14 0 0
vtap_g15 tap_g15 0 0
vtap_u15 tap_u15 0 0

* converter
xdut col vrefp vrefn iref vdda 0 vddd 0 colrst sh az strobe clamp sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 sel_n6 sel_n7 sel_n8 sel_n9 sel_n10 sel_n11 sel_n12 sel_n13 sel_n14 sel_n15 sel_n16 sel_t0 sel_t1 sel_t2 sel_t3 sel_t4 sel_t5 sel_t6 sel_t7 sel_t8 sel_t9 sel_t10 sel_t11 sel_t12 sel_t13 sel_t14 sel_t15 sel_t16 tap_g0 tap_g1 tap_g2 tap_g3 tap_g4 tap_g5 tap_g6 tap_g7 tap_g8 tap_g9 tap_g10 tap_g11 tap_g12 tap_g13 tap_g14 tap_g15 tap_u0 tap_u1 tap_u2 tap_u3 tap_u4 tap_u5 tap_u6 tap_u7 tap_u8 tap_u9 tap_u10 tap_u11 tap_u12 tap_u13 tap_u14 tap_u15 dec kisrampcolumn

.option klu

.control
save v(xdut.a) vrefp
tran 0.5n 1.2u 0 2n uic
let before = 0
let after = 0
meas tran before avg v(xdut.a) from=550n to=590n
meas tran after avg v(xdut.a) from=1100n to=1190n
if before = 0 or after = 0
  echo "full_scale: a measure failed"
  quit 1
end
let step = before - after
echo "full_scale_per_volt = $&step"
.endc

.end
