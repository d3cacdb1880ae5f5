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

# Drivers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n start}]

# The decision buffer's output stage is about an inv_1.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports dec]

# Each control line drives the 2 to 3 um sg13_hv input gates of a level
# shifter, switch driver or group switch over the column's wiring, taken
# together as 50 fF.
set_load 0.05 [concat $ramp_lines $switch_lines [get_ports strobe]]
set_load 0.02 $result_lines

# Start and reset are launched outside the column by the rising edge, with
# 20 ns for the route along the chip. The zero minimum makes the flow repair
# hold and removal against this block's own clock tree.
set_input_delay -clock clk -max 20 [get_ports {start rst_n}]
set_input_delay -clock clk -min 0 [get_ports {start rst_n}]

# The decision follows the strobe at the falling edge. The strobe reaches the
# comparator within 5 ns, the specification allows 40 ns to decide and the
# decision buffer adds about 1 ns, so dec settles 46 ns after the falling edge.
# It never moves before the falling edge.
set_input_delay -clock clk -clock_fall -max 46 [get_ports dec]
set_input_delay -clock clk -clock_fall -min 0 [get_ports dec]

# The strobe's rising edge starts the decision, so clk to strobe must take at
# most 5 ns from the falling edge (checked at the next rising edge). The
# fall-referenced zero delay makes search settle before clk falls and opens
# the gate.
set_output_delay -clock clk -max 45 [get_ports strobe]
set_output_delay -clock clk -min 0 [get_ports strobe]
set_output_delay -clock clk -clock_fall -max 0 -add_delay [get_ports strobe]

# The switch and pixel lines set the sampling instants and the edges that
# move COL and A, each half a cycle from the others. Each must reach its
# driver within 5 ns of the clock edge that launches it, rising or falling,
# so both edges carry the same budget.
set_output_delay -clock clk -max 45 $switch_lines
set_output_delay -clock clk -min 0 $switch_lines
set_output_delay -clock clk -clock_fall -max 45 -add_delay $switch_lines
set_output_delay -clock clk -clock_fall -min 0 -add_delay $switch_lines

# A step is switched at the rising edge and decided at the falling edge. The
# ramp lines must reach the group switches and the tap level shifters within
# 5 ns, which leaves the switches and the bank 45 ns to settle before the
# strobe.
set_output_delay -clock clk -clock_fall -max 45 $ramp_lines
set_output_delay -clock clk -clock_fall -min 0 $ramp_lines

# The column readout takes the code and valid at the next rising edge, with
# 20 ns for its route.
set_output_delay -clock clk -max 20 $result_lines
set_output_delay -clock clk -min 0 $result_lines
