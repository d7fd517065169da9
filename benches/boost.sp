finassist boost: the driven bitline of bit 15 during writes of 0 and 1
.param vdd=1.4
.include ../cells/periphery.sp
.include ../cells/column.sp
.include stimulus/boost.sp
.include column_harness.sp
.csparam write0={edge1} write1={edge2} period=20e-9

.tran 20p {stop_time} 0 50p

.control
save bl blb
run

* MINIMUM OF EACH KICK
let write0_end = write0 + period
let write1_end = write1 + period
meas tran bl_write0_min_v min v(bl) from=$&write0 to=$&write0_end
meas tran blb_write1_min_v min v(blb) from=$&write1 to=$&write1_end
.endc
.end
