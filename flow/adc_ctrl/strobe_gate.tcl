# Strobe gate arrivals at one corner

proc fail {message} {
  puts stderr "strobe_gate: $message"
  exit 1
}

proc buffer_cell {cell} {
  return [get_property [get_lib_cells -of_objects $cell] is_buffer]
}

proc pins_of {object direction} {
  return [get_pins -quiet -of_objects $object -filter "direction == $direction"]
}

# Report the arrivals at a pin
proc arrivals {pin} {
  sta::redirect_string_begin
  report_arrival -digits 3 [get_full_name $pin]
  set text [sta::redirect_string_end]
  if {[string trim $text] eq ""} {
    fail "no arrival at [get_full_name $pin]"
  }
  return $text
}

# Gather the inputs that a net reaches through buffers
proc loads_through_buffers {net} {
  set loads {}
  foreach pin [pins_of $net input] {
    set cell [get_cells -of_objects $pin]
    if {[buffer_cell $cell]} {
      foreach output [pins_of $cell output] {
        lappend loads {*}[loads_through_buffers [get_nets -of_objects $output]]
      }
    } else {
      lappend loads $pin
    }
  }
  return $loads
}

set corner $::env(STROBE_GATE_CORNER)
set report $::env(STROBE_GATE_REPORT)
set results $::env(RESULTS_DIR)

# Load the routed design with this corner's Liberty alone
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $results/6_final.odb
read_sdc $results/6_1_fill.sdc
set_propagated_clock [all_clocks]
if {![file exists $results/6_final.spef]} {
  fail "no extracted wiring in $results/6_final.spef"
}
read_spef $results/6_final.spef

# Find the search flop
set search [get_nets -quiet search]
if {[llength $search] != 1} {
  fail "the netlist has no net search"
}
set flop_outputs {}
foreach pin [all_registers -output_pins] {
  lappend flop_outputs [get_full_name $pin]
}
set drivers [pins_of $search output]
if {[llength $drivers] != 1 || [get_full_name $drivers] ni $flop_outputs} {
  fail "net search is not driven by a single flop"
}

# Find the gate that meets search with the clock
set gates {}
foreach data_pin [loads_through_buffers $search] {
  set cell [get_cells -of_objects $data_pin]
  set inputs [pins_of $cell input]
  if {[llength $inputs] != 2} {
    continue
  }
  foreach pin $inputs {
    if {[get_full_name $pin] ne [get_full_name $data_pin]
        && [llength [get_property $pin clocks]] > 0} {
      lappend gates [list $cell $pin $data_pin]
    }
  }
}
if {[llength $gates] != 1} {
  fail "[llength $gates] gates take both search and the clock, one expected"
}
lassign [lindex $gates 0] gate clock_pin data_pin

# Check that the gate drives the strobe port through buffers alone
set strobe [get_nets -quiet strobe]
if {[llength $strobe] != 1 || [llength [get_ports -quiet -of_objects $strobe]] != 1} {
  fail "the netlist has no port strobe"
}
set driver [pins_of $strobe output]
while {[llength $driver] == 1 && [buffer_cell [get_cells -of_objects $driver]]} {
  set buffer_input [pins_of [get_cells -of_objects $driver] input]
  set driver [pins_of [get_nets -of_objects $buffer_input] output]
}
if {[llength $driver] != 1 || [get_full_name [get_cells -of_objects $driver]] ne [get_full_name $gate]} {
  fail "[get_full_name $gate] does not drive strobe"
}

# Throw the arrivals away before reporting them. Asking a pin for its clocks
# leaves them incomplete, and report_arrival then printed nothing for the
# data pin.
sta::arrivals_invalid

# Write the arrivals at both pins
set clock_arrivals [arrivals $clock_pin]
set data_arrivals [arrivals $data_pin]
set handle [open $report w]
puts $handle "strobe gate at corner $corner"
puts $handle "gate [get_full_name $gate] [get_property $gate ref_name]"
puts $handle "clock pin [get_full_name $clock_pin]"
puts -nonewline $handle $clock_arrivals
puts $handle "data pin [get_full_name $data_pin]"
puts -nonewline $handle $data_arrivals
close $handle
puts "strobe_gate: wrote $report"
