finassist weak read: bit 15 of row 0 read with the pass gate and pull-down that discharge BLB shifted to 3.5 sigma of low current
.param vdd=1.4
.include ../cells/sram16x16.sp
.include stimulus/access.sp
.include macro_harness.sp
.csparam vhalf={vdd/2} read_start={edge3} sample_at={edge3 + 18n}

* Threshold sigma of the kit's mismatch, measured at tt from 300 fixed-seed samples of each size
* at equal current density: 58.4 mV for 0.42/0.15 and 23.8 mV for 0.84/0.15.
.csparam pg_shift={3.5 * 58.4m} pd_shift={3.5 * 23.8m}

* The shifts are altered on the schematic column's device names, so this deck runs with --schematic.

* BIT 15'S WIRING
* With --schematic, bit 15 is the schematic column, which holds the devices only since the column
* was drawn. Its wiring as Magic extracts it (column_wires, as bits 0 to 14 carry it) is connected
* here to bit 15's nets by their flattened names, so the bitlines carry their drawn capacitance.
Xwires15 xmem.bl15 xmem.blb15 xmem.wl0 xmem.wl1 xmem.wl2 xmem.wl3 xmem.wl4 xmem.wl5 xmem.wl6 xmem.wl7 xmem.wl8 xmem.wl9 xmem.wl10 xmem.wl11 xmem.wl12 xmem.wl13 xmem.wl14 xmem.wl15
+ xmem.pre_b xmem.we xmem.boost xmem.iso xmem.sae xmem.dl15 q15 vdd_col vss column_wires

.tran 20p {stop_time} 0 50p

.control
save q15 xmem.iso xmem.sae xmem.bl15 xmem.blb15 xmem.xcol15.xcore.xsense.sbl xmem.xcol15.xcore.xsense.sblb

* WEAK CELL
* Row 0 holds a 1 in bit 15, so its read discharges BLB through PG2 and PD2. The shift is added to
* the delvto that the kit's model already sets for the corner.
let pg_base = @m.xmem.xcol15.xcore.xcell0.xpg2.msky130_fd_pr__nfet_01v8[delvto]
let pd_base = @m.xmem.xcol15.xcore.xcell0.xpd2.msky130_fd_pr__nfet_01v8[delvto]
let pg_new = pg_base + pg_shift
let pd_new = pd_base + pd_shift
alter @m.xmem.xcol15.xcore.xcell0.xpg2.msky130_fd_pr__nfet_01v8[delvto] = $&pg_new
alter @m.xmem.xcol15.xcore.xcell0.xpd2.msky130_fd_pr__nfet_01v8[delvto] = $&pd_new
let pg_check = @m.xmem.xcol15.xcore.xcell0.xpg2.msky130_fd_pr__nfet_01v8[delvto]
let pd_check = @m.xmem.xcol15.xcore.xcell0.xpd2.msky130_fd_pr__nfet_01v8[delvto]
echo "pass_gate_delvto_v = $&pg_check"
echo "pull_down_delvto_v = $&pd_check"
run

* SPLIT AND DATA
* The quad's split is read as ISO reaches 90%, once the pair has let go of the bitlines.
meas tran sae_at when v(xmem.sae)=$&vhalf rise=1 td=$&read_start
meas tran bl_at find v(xmem.bl15) at=$&sae_at
meas tran blb_at find v(xmem.blb15) at=$&sae_at
let iso_high = 1.8 * vhalf
meas tran iso_at when v(xmem.iso)=$&iso_high rise=1 td=$&read_start
meas tran sbl_at find v(xmem.xcol15.xcore.xsense.sbl) at=$&iso_at
meas tran sblb_at find v(xmem.xcol15.xcore.xsense.sblb) at=$&iso_at
meas tran q_at find v(q15) at=$&sample_at
let weak_split_mv = 1e3 * (bl_at - blb_at)
let weak_quad_split_mv = 1e3 * (sbl_at - sblb_at)
let weak_read_errors = q_at lt vhalf
echo "weak_split_mv = $&weak_split_mv"
echo "weak_quad_split_mv = $&weak_quad_split_mv"
echo "weak_read_errors = $&weak_read_errors"
.endc
.end
