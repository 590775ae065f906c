# ----------------------------------------------------------------------------
# path_delay.tcl
# Input-to-output delay of one path, both input edges
# ----------------------------------------------------------------------------
# Run as sta -no_init -no_splash -exit path_delay.tcl, with these environment variables:
#   TAVLO_LIBERTY, TAVLO_VERILOG, TAVLO_TOP      the Liberty file, the netlist and its module
#   TAVLO_INPUT, TAVLO_OUTPUT                    the path's input and output ports
#   TAVLO_INPUT_SLEW_RISE, TAVLO_INPUT_SLEW_FALL the input's transition for each edge, in the library's time unit
#   TAVLO_OUTPUT_LOAD                            in the library's capacitance unit
# The whole output is one line per input edge and a last line:
#   @ path edge=rise end=fall stages=14 delay=1.234567890e-10 slew=2.345678901e-11
#   @ end
# with the delay and the end edge's slew at the output port in seconds, the slew as the Liberty's transition
# tables give it (no slew derate applied). Any other line is a warning or an error, and the check fails on it.
#
# A side input tied to 1'b1 in the netlist becomes a constant-one net with no driver: OpenSTA reports the
# pin as logic 1 (report_constant) and blocks the arcs that a 1'b0 would disable. ngspice ties the same pin
# to the supply rail, so neither side loads the path with a tie cell.

foreach name {TAVLO_LIBERTY TAVLO_VERILOG TAVLO_TOP TAVLO_INPUT TAVLO_OUTPUT TAVLO_INPUT_SLEW_RISE TAVLO_INPUT_SLEW_FALL
              TAVLO_OUTPUT_LOAD} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}

# Design
read_liberty $::env(TAVLO_LIBERTY)
read_verilog $::env(TAVLO_VERILOG)
link_design $::env(TAVLO_TOP)
set input_port [get_ports $::env(TAVLO_INPUT)]
set output_port [get_ports $::env(TAVLO_OUTPUT)]
set_input_transition -rise $::env(TAVLO_INPUT_SLEW_RISE) $input_port
set_input_transition -fall $::env(TAVLO_INPUT_SLEW_FALL) $input_port
set_load $::env(TAVLO_OUTPUT_LOAD) $output_port

# One path per input edge
foreach edge {rise fall} {
  set path_ends [find_timing_paths -${edge}_from $input_port -to $output_port -unconstrained \
                   -group_path_count 1 -endpoint_path_count 1]
  if {[llength $path_ends] != 1} {
    error "[llength $path_ends] paths from $::env(TAVLO_INPUT) to $::env(TAVLO_OUTPUT) for a $edge input"
  }
  set path_end [lindex $path_ends 0]
  set pin_count [llength [[$path_end path] pins]]
  if {$pin_count < 4 || $pin_count % 2 != 0} {
    error "the $edge path has $pin_count pins, not two ports and two pins per stage"
  }
  switch -- [$path_end end_transition] {
    "^" { set end_edge rise }
    "v" { set end_edge fall }
    default { error "unknown end transition [$path_end end_transition]" }
  }
  # One input and unate arcs only (TimedPath), so one input edge reaches each edge of the port and the
  # port's slew of the end edge is this path's
  set end_slew [[$path_end vertex] slew $end_edge max]
  puts [format "@ path edge=%s end=%s stages=%d delay=%.9e slew=%.9e" $edge $end_edge \
          [expr {($pin_count - 2) / 2}] [$path_end data_arrival_time] $end_slew]
}
puts "@ end"
