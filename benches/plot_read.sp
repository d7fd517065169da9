finassist plot_read: waveforms of bit 15 through reads of rows 15 and 0, which hold 0 and 1
.param vdd=1.4
.include ../cells/periphery.sp
.include ../cells/column.sp
.include stimulus/access.sp
.include column_harness.sp
.csparam vhalf={vdd/2} row15_read={edge2} row0_read={edge3}

.tran 20p {stop_time} 0 50p

.control
save clk xper.wlen xper.rden wl0 wl15 iso sae pre_b bl blb q xcol.xcore.xsense.sbl xcol.xcore.xsense.sblb
run
let wlen = v(xper.wlen)
let rden = v(xper.rden)
let sbl = v(xcol.xcore.xsense.sbl)
let sblb = v(xcol.xcore.xsense.sblb)

* SPLIT AT SAE
* BL - BLB where SAE rises through VDD/2, on the read of row 15 and then of row 0.
meas tran row15_sae when v(sae)=$&vhalf rise=1 td=$&row15_read
meas tran row15_bl find v(bl) at=$&row15_sae
meas tran row15_blb find v(blb) at=$&row15_sae
meas tran row0_sae when v(sae)=$&vhalf rise=1 td=$&row0_read
meas tran row0_bl find v(bl) at=$&row0_sae
meas tran row0_blb find v(blb) at=$&row0_sae
let row15_split_mv = 1e3 * (row15_bl - row15_blb)
let row0_split_mv = 1e3 * (row0_bl - row0_blb)
echo "row15_split_mv = $&row15_split_mv"
echo "row0_split_mv = $&row0_split_mv"

* WORDLINE TO Q
meas tran row0_read_time trig v(wl0) val=$&vhalf rise=1 td=$&row0_read targ v(q) val=$&vhalf cross=1 td=$&row0_read
let read_ns = 1e9 * row0_read_time
echo "read_ns = $&read_ns"

set wr_singlescale
set wr_vecnames
wrdata plot_read.txt clk wlen rden wl0 wl15 iso sae pre_b bl blb sbl sblb q
.endc
.end
