finassist plot_write: waveforms of bit 15 through assisted writes of 1, 0 and 1 into row 15
.param vdd=1.4
.include ../cells/periphery.sp
.include ../cells/column.sp
.include stimulus/boost.sp
.include column_harness.sp
.csparam write0={edge1} write1={edge2} period=20e-9

.tran 20p {stop_time} 0 50p

.control
save clk xper.wlen wl15 we boost pre_b bl blb v(xcol.xcore.xcell15.q) v(xcol.xcore.xcell15.qb)
run
let cell_q = v(xcol.xcore.xcell15.q)
let cell_qb = v(xcol.xcore.xcell15.qb)
let wlen = v(xper.wlen)

* KICK OF EACH WRITE
let write0_end = write0 + period
let write1_end = write1 + period
meas tran bl_write0_min_v min v(bl) from=$&write0 to=$&write0_end
meas tran blb_write1_min_v min v(blb) from=$&write1 to=$&write1_end

* Vector names in the header, one time column for all.
set wr_singlescale
set wr_vecnames
wrdata plot_write.txt clk wlen wl15 we boost pre_b bl blb cell_q cell_qb
.endc
.end
