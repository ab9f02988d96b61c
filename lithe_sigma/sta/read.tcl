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
