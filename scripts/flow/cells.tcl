source [file join [file dirname [info script]] preserved.tcl]
foreach name $preserved_cells {
  foreach inst [get_cells $name] {
    puts "preserved_cell [get_full_name $inst] [get_property $inst ref_name]"
  }
}
foreach name $preserved_nets {
  foreach net [get_nets $name] {
    puts "preserved_net [get_full_name $net] [llength [get_pins -of_objects $net]]"
  }
}
