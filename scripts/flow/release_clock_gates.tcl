# The clock tree builder reconnects the clock gates to its root buffer, which it can't do to
# dont_touch cells. They are released for that step alone, and preserve.tcl marks them again after it.
unset_dont_touch [get_cells {u_cg_access u_cg_write}]
