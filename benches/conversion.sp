kisrampcolumn conversion on transistors

.include $ROOT/benches/conversion_circuit.inc

.option klu

.control
save clk dec col vddd v(xdut.a) strobe valid code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ col_replica_reset col_replica_first col_replica_judged
tran 0.5n 11.45u 0 2n uic
if length(time) < 10
  echo "conversion: transient did not run"
  quit 1
end

* read the judged conversion after its code has loaded at 11.35 us
let last = length(time) - 1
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
