* Precharge: bitline restore from a boosted write
.include ../cells/precharge.sp

.param vdd=1.8
.param bl_low=-0.40
.csparam vdd_cs={vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vstim vstim 0 {vdd}
Vnbl nbl 0 {bl_low}

* STIMULUS
* The pull-down buffer sits on the negative rail so that its NMOS turns fully off at release.
Vpre pre_src 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
Vpull pull_src 0 pwl(0 {bl_low} 2n {bl_low} 2.1n {vdd} 4n {vdd} 4.1n {bl_low})
Xbufpre pre_src 0 0 vstim vstim pre_b sky130_fd_sc_hd__buf_8
Xbufpull pull_src nbl nbl vstim vstim pull sky130_fd_sc_hd__buf_2
XMpull bl pull nbl nbl sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COLUMN UNDER TEST
Xdut bl blb pre_b vdd precharge
Cbl bl 0 32f
Cblb blb 0 32f

* OTHER FIFTEEN COLUMNS ON PRE_B
Xcol1 bl1 blb1 pre_b vdd precharge
Cbl1 bl1 0 32f
Cblb1 blb1 0 32f
Xcol2 bl2 blb2 pre_b vdd precharge
Cbl2 bl2 0 32f
Cblb2 blb2 0 32f
Xcol3 bl3 blb3 pre_b vdd precharge
Cbl3 bl3 0 32f
Cblb3 blb3 0 32f
Xcol4 bl4 blb4 pre_b vdd precharge
Cbl4 bl4 0 32f
Cblb4 blb4 0 32f
Xcol5 bl5 blb5 pre_b vdd precharge
Cbl5 bl5 0 32f
Cblb5 blb5 0 32f
Xcol6 bl6 blb6 pre_b vdd precharge
Cbl6 bl6 0 32f
Cblb6 blb6 0 32f
Xcol7 bl7 blb7 pre_b vdd precharge
Cbl7 bl7 0 32f
Cblb7 blb7 0 32f
Xcol8 bl8 blb8 pre_b vdd precharge
Cbl8 bl8 0 32f
Cblb8 blb8 0 32f
Xcol9 bl9 blb9 pre_b vdd precharge
Cbl9 bl9 0 32f
Cblb9 blb9 0 32f
Xcol10 bl10 blb10 pre_b vdd precharge
Cbl10 bl10 0 32f
Cblb10 blb10 0 32f
Xcol11 bl11 blb11 pre_b vdd precharge
Cbl11 bl11 0 32f
Cblb11 blb11 0 32f
Xcol12 bl12 blb12 pre_b vdd precharge
Cbl12 bl12 0 32f
Cblb12 blb12 0 32f
Xcol13 bl13 blb13 pre_b vdd precharge
Cbl13 bl13 0 32f
Cblb13 blb13 0 32f
Xcol14 bl14 blb14 pre_b vdd precharge
Cbl14 bl14 0 32f
Cblb14 blb14 0 32f
Xcol15 bl15 blb15 pre_b vdd precharge
Cbl15 bl15 0 32f
Cblb15 blb15 0 32f
Cpre pre_b 0 10f

.tran 5p 13n 0 10p

.control
save v(pre_b) v(bl) v(blb)
run
let half = vdd_cs / 2
let settled = 0.95 * vdd_cs
meas tran pre_fall when v(pre_b)=$&half fall=1
meas tran bl_start_v find v(bl) when v(pre_b)=$&half fall=1
meas tran bl_settled when v(bl)=$&settled rise=last
meas tran blb_settled when v(blb)=$&settled rise=last
let restore_ns = (max(bl_settled, blb_settled) - pre_fall) * 1e9
echo "restore_ns = $&restore_ns"
.endc

.end
