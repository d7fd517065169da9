read_db $::env(SEQUENCER_ODB)
source [file join [file dirname [info script]] cells.tcl]
