# adc_ctrl constraints

current_design adc_ctrl

# Clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set ramp_lines [get_ports {sel_n[*] sel_t[*] tap_g[*] tap_u[*]}]
set switch_lines [get_ports {colrst sh az clamp pixsel pixrst}]
set result_lines [get_ports {code[*] valid}]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n start}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports dec]
set_load 0.05 [concat $ramp_lines $switch_lines [get_ports strobe]]
set_load 0.02 $result_lines

# Start and reset come from the chip's sequencer on the same clock. A zero
# minimum makes the flow repair hold and removal against this tree.
set_input_delay -clock clk -max 20 [get_ports {start rst_n}]
set_input_delay -clock clk -min 0 [get_ports {start rst_n}]

# The decision follows the strobe at the falling edge. The strobe reaches the
# comparator within 5 ns, the specification allows 40 ns to decide and the
# decision buffer adds about 1 ns, so dec settles 46 ns after the falling edge.
# It cannot move before the strobe has reached the latch and the fastest
# decision (3.8 ns at ff_cold) is over.
set_input_delay -clock clk -clock_fall -max 46 [get_ports dec]
set_input_delay -clock clk -clock_fall -min 4 [get_ports dec]

# The strobe's rising edge starts the decision, so clk to strobe must take at
# most 5 ns from the falling edge (checked at the next rising edge). The
# fall-referenced zero delay makes search settle before clk falls and opens
# the gate.
set_output_delay -clock clk -max 45 [get_ports strobe]
set_output_delay -clock clk -min 0 [get_ports strobe]
set_output_delay -clock clk -clock_fall -max 0 -add_delay [get_ports strobe]

# Every edge of the switch lines is a sampling instant that sits half a cycle
# from the edges that move COL, A and the bottom plates. Each must reach its
# switch driver within 5 ns of the clock edge that launches it, rising or
# falling, so both edges carry the same budget.
set_output_delay -clock clk -max 45 $switch_lines
set_output_delay -clock clk -min 0 $switch_lines
set_output_delay -clock clk -clock_fall -max 45 -add_delay $switch_lines
set_output_delay -clock clk -clock_fall -min 0 -add_delay $switch_lines

# A step is switched at the rising edge and decided at the falling edge. The
# ramp lines must reach the level shifters within 5 ns, which leaves the
# shifters and the bank 45 ns to settle before the strobe.
set_output_delay -clock clk -clock_fall -max 45 $ramp_lines
set_output_delay -clock clk -clock_fall -min 0 $ramp_lines

# The code and valid are read by the column readout one cycle later.
set_output_delay -clock clk -max 20 $result_lines
set_output_delay -clock clk -min 0 $result_lines
