finassist restore: bitlines of bit 15 precharged after each boosted write, sixteen columns on PRE_B
.param vdd=1.8
.include ../cells/periphery.sp
.include ../cells/column.sp
.include stimulus/boost.sp
.include column_harness.sp
.csparam vhalf={vdd/2} settled={0.95*vdd} write0={edge1} write1={edge2}

.tran 20p {stop_time} 0 50p

.control
save bl blb pre_b
run

* RESTORE OF THE KICKED BITLINE
* From PRE_B falling through VDD/2 to the bitline within 5% of VDD. Write 0 kicks BL, write 1 BLB.
meas tran pre_fall0 when v(pre_b)=$&vhalf fall=1 td=$&write0
meas tran pre_fall1 when v(pre_b)=$&vhalf fall=1 td=$&write1
meas tran bl_start_v find v(bl) at=$&pre_fall0
meas tran blb_start_v find v(blb) at=$&pre_fall1
meas tran bl_done when v(bl)=$&settled rise=1 td=$&pre_fall0
meas tran blb_done when v(blb)=$&settled rise=1 td=$&pre_fall1
let restore_write0_ns = 1e9 * (bl_done - pre_fall0)
let restore_write1_ns = 1e9 * (blb_done - pre_fall1)
let restore_ns = max(restore_write0_ns, restore_write1_ns)
echo "restore_write0_ns = $&restore_write0_ns"
echo "restore_write1_ns = $&restore_write1_ns"
echo "restore_ns = $&restore_ns"
.endc
.end
