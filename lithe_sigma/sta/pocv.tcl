# inputs from set lines or the environment
foreach {var evar} {lib_file LITHE_LIB verilog_file LITHE_VERILOG top LITHE_TOP
                   from_port LITHE_FROM to_port LITHE_TO slew LITHE_SLEW
                   load LITHE_LOAD} {
  if {![info exists $var]} {
    if {![info exists ::env($evar)]} {
      error "pocv.tcl: set $var or the environment variable $evar"
    }
    set $var $::env($evar)
  }
}
if {![info exists quantile]} {
  set quantile [expr {[info exists ::env(LITHE_QUANTILE)] ? $::env(LITHE_QUANTILE) : 3.0}]
}

read_liberty $lib_file
read_verilog $verilog_file
link_design $top

set sta_pocv_mode normal
set sta_pocv_quantile $quantile

# port-to-port path on a virtual clock
create_clock -name lithe_vclk -period 1000
set_input_delay 0 -clock lithe_vclk [all_inputs]
set_output_delay 0 -clock lithe_vclk [all_outputs]
set_input_transition $slew [all_inputs]
# No wire load is set, so the cell sees exactly this pin load.
set_load -pin_load $load [get_ports $to_port]

# Path arrival (end minus start) in library time units. In normal mode the
# arrival at quantile q is mean + q * sigma on a max path and mean - q * sigma
# on a min path, where sigma comes from the late or the early table.
proc lithe_arrival {from_port to_port edge delay q} {
  set ::sta_pocv_quantile $q
  set ends [find_timing_paths -from [get_ports $from_port] -${edge}_to [get_ports $to_port] \
              -path_delay $delay]
  if {[llength $ends] != 1} {
    error "pocv.tcl: [llength $ends] $delay paths from $from_port to $edge $to_port"
  }
  set path [[lindex $ends 0] path]
  return [sta::time_sta_ui [expr {[$path arrival] - [[$path start_path] arrival]}]]
}

foreach delay {max min} {
  foreach edge {rise fall} {
    # mean at quantile 0, sigma from the variation column
    set mean [lithe_arrival $from_port $to_port $edge $delay 0]
    set arrival [lithe_arrival $from_port $to_port $edge $delay $quantile]

    sta::redirect_string_begin
    report_checks -from [get_ports $from_port] -${edge}_to [get_ports $to_port] \
      -path_delay $delay -fields {variation cap slew} -digits 8
    set text [sta::redirect_string_end]
    puts $text
    set sigmas [regexp -all -inline -line {^\s*([-+0-9.eE]+)\s+sigma\s*$} $text]
    if {[llength $sigmas] != 2} {
      error "pocv.tcl: expected one sigma line for $delay $edge $to_port, found [expr {[llength $sigmas] / 2}]"
    }
    puts "lithe_pocv path=$delay edge=$edge mean=$mean sigma=[lindex $sigmas 1] arrival=$arrival quantile=$quantile"
  }
}
