# Kit cells placed by hand in the RTL, and the nets between them, set the analog intervals of an
# access. They are marked before the first repair so that no later step resizes, removes or buffers them.
source [file join [file dirname [info script]] preserved.tcl]

foreach name $preserved_cells {
  set insts [get_cells $name]
  if { $insts eq "" } {
    error "preserved cell $name is missing"
  }
  set_dont_touch $insts
}
foreach name $preserved_nets {
  set net [get_nets $name]
  if { $net eq "" } {
    error "preserved net $name is missing"
  }
  set_dont_touch $net
}
