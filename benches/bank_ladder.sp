kisrampcolumn bank capacitances and ladder taps

.include $ROOT/benches/vrefp.inc

* bank with A driven and every bottom plate on its own source
vtop a 0 dc 0 ac 1
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vb7 b7 0 0
vb8 b8 0 0
vb9 b9 0 0
vb10 b10 0 0
vb11 b11 0 0
vb12 b12 0 0
vb13 b13 0 0
vb14 b14 0 0
vb15 b15 0 0
vb16 b16 0 0
vbu bu 0 0
xbank a b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 bu 0 cap_bank

* ladder between the references
vladder_top vrefp 0 {vrefp}
vladder_bottom vrefn 0 0
xladder vrefp vrefn 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder

.control
set num_threads=1

* one AC point gives every plate's capacitance to A
ac lin 1 1meg 1meg
let c_group1 = abs(imag(vb1#branch)) / (2 * pi * 1meg)
let c_group2 = abs(imag(vb2#branch)) / (2 * pi * 1meg)
let c_group3 = abs(imag(vb3#branch)) / (2 * pi * 1meg)
let c_group4 = abs(imag(vb4#branch)) / (2 * pi * 1meg)
let c_group5 = abs(imag(vb5#branch)) / (2 * pi * 1meg)
let c_group6 = abs(imag(vb6#branch)) / (2 * pi * 1meg)
let c_group7 = abs(imag(vb7#branch)) / (2 * pi * 1meg)
let c_group8 = abs(imag(vb8#branch)) / (2 * pi * 1meg)
let c_group9 = abs(imag(vb9#branch)) / (2 * pi * 1meg)
let c_group10 = abs(imag(vb10#branch)) / (2 * pi * 1meg)
let c_group11 = abs(imag(vb11#branch)) / (2 * pi * 1meg)
let c_group12 = abs(imag(vb12#branch)) / (2 * pi * 1meg)
let c_group13 = abs(imag(vb13#branch)) / (2 * pi * 1meg)
let c_group14 = abs(imag(vb14#branch)) / (2 * pi * 1meg)
let c_group15 = abs(imag(vb15#branch)) / (2 * pi * 1meg)
let c_group16 = abs(imag(vb16#branch)) / (2 * pi * 1meg)
let c_unit = abs(imag(vbu#branch)) / (2 * pi * 1meg)
print c_group1 c_group2 c_group3 c_group4 c_group5 c_group6 c_group7 c_group8 c_group9
print c_group10 c_group11 c_group12 c_group13 c_group14 c_group15 c_group16 c_unit

* the operating point gives the taps, and each segment is its drop over the current
op
let current = -vladder_top#branch
if current <= 0
  echo "bank_ladder: no current in the ladder"
  quit 1
end
let r_segment1 = (v(t1) - v(vrefn)) / current
let r_segment2 = (v(t2) - v(t1)) / current
let r_segment3 = (v(t3) - v(t2)) / current
let r_segment4 = (v(t4) - v(t3)) / current
let r_segment5 = (v(t5) - v(t4)) / current
let r_segment6 = (v(t6) - v(t5)) / current
let r_segment7 = (v(t7) - v(t6)) / current
let r_segment8 = (v(t8) - v(t7)) / current
let r_segment9 = (v(t9) - v(t8)) / current
let r_segment10 = (v(t10) - v(t9)) / current
let r_segment11 = (v(t11) - v(t10)) / current
let r_segment12 = (v(t12) - v(t11)) / current
let r_segment13 = (v(t13) - v(t12)) / current
let r_segment14 = (v(t14) - v(t13)) / current
let r_segment15 = (v(t15) - v(t14)) / current
let r_segment16 = (v(vrefp) - v(t15)) / current
print r_segment1 r_segment2 r_segment3 r_segment4 r_segment5 r_segment6 r_segment7 r_segment8
print r_segment9 r_segment10 r_segment11 r_segment12 r_segment13 r_segment14 r_segment15 r_segment16
.endc

.end
