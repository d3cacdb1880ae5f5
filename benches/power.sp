kisrampcolumn power of one conversion on transistors

.include $ROOT/benches/conversion_circuit.inc

* The bridges and d_cosim make ngspice lower trtol to 1, so xtrtol sets 3 as
* in the conversion bench.
.option klu xtrtol=3

.control
save dec vdda vddd vrefp_source vdda#branch vddd#branch vrefp_source#branch vrefn_source#branch valid
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
tran 0.5n 5.8u 0 2n uic
let last = length(time) - 1
if time[last] < 5.79u
  echo "power: transient ended early"
  quit 1
end

* average supply currents over the conversion, 150 ns to 5.75 us
let current_vdda = 0
let current_vddd = 0
let current_vrefp = 0
meas tran current_vdda avg i(vdda) from=0.15u to=5.75u
meas tran current_vddd avg i(vddd) from=0.15u to=5.75u
meas tran current_vrefp avg i(vrefp_source) from=0.15u to=5.75u
let level = v(vdda)[last]
echo "volts_vdda = $&level"
let level = v(vddd)[last]
echo "volts_vddd = $&level"
let level = v(vrefp_source)[last]
echo "volts_vrefp = $&level"
echo "amps_vdda = $&current_vdda"
echo "amps_vddd = $&current_vddd"
echo "amps_vrefp = $&current_vrefp"

* read the code
let level = v(valid)[last]
echo "valid = $&level"
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
  let level = v(code$bit)[last]
  echo "code_bit$bit = $&level"
end

* keep the decisions for the logic run
wrdata decisions.txt v(dec)
.endc

.end
