kisrampcolumn conversion on transistors

.include $ROOT/benches/conversion_circuit.inc

* The bridges and d_cosim make ngspice lower trtol to 1, so xtrtol sets 3 in
* its place. 7 stopped the transient with a time step too small at 5.3 us.
.option klu xtrtol=3

.control
save clk dec col vddd v(xdut.a) strobe valid code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ col_replica_reset col_replica_judged target_reset target_judged
tran 0.5n 5.8u 0 2n uic
let last = length(time) - 1
if time[last] < 5.79u
  echo "conversion: transient ended early"
  quit 1
end

* check that the replica servos have settled
let servo_error = abs(v(target_reset)[last] - v(col_replica_reset)[last])
let servo_judged = abs(v(target_judged)[last] - v(col_replica_judged)[last])
if servo_judged > servo_error
  let servo_error = servo_judged
end
echo "servo_error_v = $&servo_error"
if servo_error > 1e-5
  echo "conversion: replica servo not settled"
  quit 1
end

* read the conversion after its code has loaded at 5.75 us
let level = v(valid)[last]
echo "valid = $&level"
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
  let level = v(code$bit)[last]
  echo "code_bit$bit = $&level"
end
let level = v(col_replica_reset)[last]
echo "col_reset = $&level"
let level = v(col_replica_judged)[last]
echo "col_signal = $&level"
let level = v(vddd)[last]
echo "vddd = $&level"
.endc

.end
