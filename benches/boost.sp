finassist boost: the driven bitline of bit 15 during writes of 0 and 1, the kick's release and device voltages
.param vdd=1.4
.include ../cells/periphery.sp
.include ../cells/column.sp
.include stimulus/boost.sp
.include column_harness.sp
.csparam write0={edge1} write1={edge2} period=20e-9

.tran 20p {stop_time} 0 50p

.control
* COLUMN NETS
* Every terminal of the column's devices, for boost_worst.py, which fails on any that is missing.
save bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we boost iso sae dl15 q vdd_col vss
save v(xcol.xcore.xcell0.q) v(xcol.xcore.xcell0.qb)
save v(xcol.xcore.xcell1.q) v(xcol.xcore.xcell1.qb)
save v(xcol.xcore.xcell2.q) v(xcol.xcore.xcell2.qb)
save v(xcol.xcore.xcell3.q) v(xcol.xcore.xcell3.qb)
save v(xcol.xcore.xcell4.q) v(xcol.xcore.xcell4.qb)
save v(xcol.xcore.xcell5.q) v(xcol.xcore.xcell5.qb)
save v(xcol.xcore.xcell6.q) v(xcol.xcore.xcell6.qb)
save v(xcol.xcore.xcell7.q) v(xcol.xcore.xcell7.qb)
save v(xcol.xcore.xcell8.q) v(xcol.xcore.xcell8.qb)
save v(xcol.xcore.xcell9.q) v(xcol.xcore.xcell9.qb)
save v(xcol.xcore.xcell10.q) v(xcol.xcore.xcell10.qb)
save v(xcol.xcore.xcell11.q) v(xcol.xcore.xcell11.qb)
save v(xcol.xcore.xcell12.q) v(xcol.xcore.xcell12.qb)
save v(xcol.xcore.xcell13.q) v(xcol.xcore.xcell13.qb)
save v(xcol.xcore.xcell14.q) v(xcol.xcore.xcell14.qb)
save v(xcol.xcore.xcell15.q) v(xcol.xcore.xcell15.qb)
save v(xcol.xcore.xsense.sbl) v(xcol.xcore.xsense.sblb) v(xcol.xcore.xsense.tail) v(xcol.xcore.xsense.set_drain) v(xcol.xcore.xsense.reset_drain) v(xcol.xcore.xsense.set_b) v(xcol.xcore.xsense.reset_b) v(xcol.xcore.xsense.hold) v(xcol.xcore.xsense.hold_b) v(xcol.xcore.xsense.hold_stack) v(xcol.xcore.xsense.hold_b_stack)
save v(xcol.xcore.xwrite.dinb) v(xcol.xcore.xwrite.hold_bl) v(xcol.xcore.xwrite.hold_blb) v(xcol.xcore.xwrite.n2) v(xcol.xcore.xwrite.n4) v(xcol.xcore.xwrite.pull_bl) v(xcol.xcore.xwrite.pull_blb) v(xcol.xcore.xwrite.nbl) v(xcol.xcore.xwrite.clamp_g) v(xcol.xcore.xwrite.kick_a) v(xcol.xcore.xwrite.kick_b) v(xcol.xcore.xwrite.plate)
run

* MINIMUM OF EACH KICK
let write0_end = write0 + period
let write1_end = write1 + period
meas tran bl_write0_min_v min v(bl) from=$&write0 to=$&write0_end
meas tran blb_write1_min_v min v(blb) from=$&write1 to=$&write1_end

set wr_singlescale
set wr_vecnames
wrdata boost_nets.txt bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we boost iso sae dl15 q vdd_col vss v(xcol.xcore.xcell0.q) v(xcol.xcore.xcell0.qb) v(xcol.xcore.xcell1.q) v(xcol.xcore.xcell1.qb) v(xcol.xcore.xcell2.q) v(xcol.xcore.xcell2.qb) v(xcol.xcore.xcell3.q) v(xcol.xcore.xcell3.qb) v(xcol.xcore.xcell4.q) v(xcol.xcore.xcell4.qb) v(xcol.xcore.xcell5.q) v(xcol.xcore.xcell5.qb) v(xcol.xcore.xcell6.q) v(xcol.xcore.xcell6.qb) v(xcol.xcore.xcell7.q) v(xcol.xcore.xcell7.qb) v(xcol.xcore.xcell8.q) v(xcol.xcore.xcell8.qb) v(xcol.xcore.xcell9.q) v(xcol.xcore.xcell9.qb) v(xcol.xcore.xcell10.q) v(xcol.xcore.xcell10.qb) v(xcol.xcore.xcell11.q) v(xcol.xcore.xcell11.qb) v(xcol.xcore.xcell12.q) v(xcol.xcore.xcell12.qb) v(xcol.xcore.xcell13.q) v(xcol.xcore.xcell13.qb) v(xcol.xcore.xcell14.q) v(xcol.xcore.xcell14.qb) v(xcol.xcore.xcell15.q) v(xcol.xcore.xcell15.qb) v(xcol.xcore.xsense.sbl) v(xcol.xcore.xsense.sblb) v(xcol.xcore.xsense.tail) v(xcol.xcore.xsense.set_drain) v(xcol.xcore.xsense.reset_drain) v(xcol.xcore.xsense.set_b) v(xcol.xcore.xsense.reset_b) v(xcol.xcore.xsense.hold) v(xcol.xcore.xsense.hold_b) v(xcol.xcore.xsense.hold_stack) v(xcol.xcore.xsense.hold_b_stack) v(xcol.xcore.xwrite.dinb) v(xcol.xcore.xwrite.hold_bl) v(xcol.xcore.xwrite.hold_blb) v(xcol.xcore.xwrite.n2) v(xcol.xcore.xwrite.n4) v(xcol.xcore.xwrite.pull_bl) v(xcol.xcore.xwrite.pull_blb) v(xcol.xcore.xwrite.nbl) v(xcol.xcore.xwrite.clamp_g) v(xcol.xcore.xwrite.kick_a) v(xcol.xcore.xwrite.kick_b) v(xcol.xcore.xwrite.plate)
.endc
.end
