# Read one Liberty file into OpenSTA and list its cells and timing arcs.
# Input: Tcl variable lib_file (a `set` line put before this script), else
# the environment variable LITHE_LIB. Run: sta -no_init -no_splash -exit read.tcl
if {![info exists lib_file]} {
  set lib_file $::env(LITHE_LIB)
}
read_liberty $lib_file
set ncells 0
foreach cell [get_lib_cells */*] {
  incr ncells
  puts "cell [get_full_name $cell]"
}
if {$ncells == 0} {
  error "no cell read from $lib_file"
}
puts "lithe-sigma read ok: $ncells cells from $lib_file"
