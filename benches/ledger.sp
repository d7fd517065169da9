finassist energy ledger: supply of each block and swing of the largest nets, alternating write and read at 100 MHz
.param vdd=1.8
.include ../cells/sram16x16.sp
.include stimulus/current.sp
.include macro_harness.sp
.csparam fprobe=100e9

* CAPACITANCE PROBES
* An AC current into a net at the operating point gives its capacitance as Im(I/V) / (2 pi f). Each
* probe carries no current in the transient. Nets of one kind in every column or row are probed
* once, in bit 15 where the drawn column holds them. The probe runs at 100 GHz, so that a net joined
* to another through a conducting channel (the sense amplifier's drains through its input pair, at
* the operating point) shows its own capacitance and not theirs too.
Iprobe_pre_b 0 xmem.pre_b dc 0 ac 0
Iprobe_we 0 xmem.we dc 0 ac 0
Iprobe_boost 0 xmem.boost dc 0 ac 0
Iprobe_wlen 0 xmem.xper.wlen dc 0 ac 0
Iprobe_rden 0 xmem.xper.rden dc 0 ac 0
Iprobe_al 0 xmem.xper.al0 dc 0 ac 0
Iprobe_dl 0 xmem.dl15 dc 0 ac 0
Iprobe_gclk_a 0 xmem.xper.xseq.gclk_a dc 0 ac 0
Iprobe_gclk_w 0 xmem.xper.xseq.gclk_w dc 0 ac 0
Iprobe_wl 0 xmem.wl5 dc 0 ac 0
Iprobe_rwl 0 xmem.xper.rwl dc 0 ac 0
Iprobe_trip 0 xmem.xper.xtimer.trip dc 0 ac 0
Iprobe_iso 0 xmem.iso dc 0 ac 0
Iprobe_sae 0 xmem.sae dc 0 ac 0
Iprobe_rbl 0 xmem.xper.rbl dc 0 ac 0
Iprobe_wlen_b 0 xmem.xper.xdec.wlen_b dc 0 ac 0
Iprobe_bitline 0 xmem.bl15 dc 0 ac 0
Iprobe_bitline_b 0 xmem.blb15 dc 0 ac 0
Iprobe_quad_gate 0 xmem.xcol15.xcore_xsense_sbl dc 0 ac 0
Iprobe_set_drain 0 xmem.xcol15.xcore_xsense_set_drain dc 0 ac 0
Iprobe_set_b 0 xmem.xcol15.xcore_xsense_set_b dc 0 ac 0
Iprobe_tail 0 xmem.xcol15.xcore_xsense_tail dc 0 ac 0
Iprobe_plate 0 xmem.xcol15.xcore_xwrite_plate dc 0 ac 0
Iprobe_q 0 q15 dc 0 ac 0

.tran 20p {stop_time} 0 50p

.control
save i(vseq) i(vdec) i(vcol)
save xmem.pre_b xmem.we xmem.boost xmem.xper.wlen xmem.xper.rden xmem.xper.al0 xmem.xper.al1 xmem.xper.al2 xmem.xper.al3
save xmem.dl0 xmem.dl1 xmem.dl2 xmem.dl3 xmem.dl4 xmem.dl5 xmem.dl6 xmem.dl7
save xmem.dl8 xmem.dl9 xmem.dl10 xmem.dl11 xmem.dl12 xmem.dl13 xmem.dl14 xmem.dl15
save xmem.xper.xseq.gclk_a xmem.xper.xseq.gclk_w
save xmem.wl0 xmem.wl1 xmem.wl2 xmem.wl3 xmem.wl4 xmem.wl5 xmem.wl6 xmem.wl7
save xmem.wl8 xmem.wl9 xmem.wl10 xmem.wl11 xmem.wl12 xmem.wl13 xmem.wl14 xmem.wl15
save xmem.xper.rwl xmem.xper.xtimer.trip xmem.iso xmem.sae xmem.xper.rbl xmem.xper.xdec.wlen_b
save xmem.bl0 xmem.bl1 xmem.bl2 xmem.bl3 xmem.bl4 xmem.bl5 xmem.bl6 xmem.bl7
save xmem.bl8 xmem.bl9 xmem.bl10 xmem.bl11 xmem.bl12 xmem.bl13 xmem.bl14 xmem.bl15
save xmem.blb0 xmem.blb1 xmem.blb2 xmem.blb3 xmem.blb4 xmem.blb5 xmem.blb6 xmem.blb7
save xmem.blb8 xmem.blb9 xmem.blb10 xmem.blb11 xmem.blb12 xmem.blb13 xmem.blb14 xmem.blb15
save xmem.xcol15.xcore_xsense_sbl xmem.xcol15.xcore_xsense_sblb
save xmem.xcol15.xcore_xsense_set_drain xmem.xcol15.xcore_xsense_reset_drain
save xmem.xcol15.xcore_xsense_set_b xmem.xcol15.xcore_xsense_reset_b xmem.xcol15.xcore_xsense_tail
save xmem.xcol15.xcore_xwrite_plate
save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
run

* WAVEFORMS
* Vector names in the header, one time column for all. scripts/ledger.py reads them.
set wr_singlescale
set wr_vecnames
wrdata ledger.txt all

* CAPACITANCE
* Only the excited probe's node has a response, the others stay at zero.
op
foreach probe pre_b we boost wlen rden al dl gclk_a gclk_w wl rwl trip iso sae rbl wlen_b bitline bitline_b quad_gate set_drain set_b tail plate q
  alter iprobe_$probe acmag = 1
  ac lin 1 $&fprobe $&fprobe
  let cap_pre_b = imag(1 / (v(xmem.pre_b) + 1e-30)) / (2 * pi * fprobe) * 1e15
  let cap_we = imag(1 / (v(xmem.we) + 1e-30)) / (2 * pi * fprobe) * 1e15
  let cap_boost = imag(1 / (v(xmem.boost) + 1e-30)) / (2 * pi * fprobe) * 1e15
  let cap_wlen = imag(1 / (v(xmem.xper.wlen) + 1e-30)) / (2 * pi * fprobe) * 1e15
  let cap_rden = imag(1 / (v(xmem.xper.rden) + 1e-30)) / (2 * pi * fprobe) * 1e15
  let cap_al = imag(1 / (v(xmem.xper.al0) + 1e-30)) / (2 * pi * fprobe) * 1e15
  let cap_dl = imag(1 / (v(xmem.dl15) + 1e-30)) / (2 * pi * fprobe) * 1e15
  let cap_gclk_a = imag(1 / (v(xmem.xper.xseq.gclk_a) + 1e-30)) / (2 * pi * fprobe) * 1e15
  let cap_gclk_w = imag(1 / (v(xmem.xper.xseq.gclk_w) + 1e-30)) / (2 * pi * fprobe) * 1e15
  let cap_wl = imag(1 / (v(xmem.wl5) + 1e-30)) / (2 * pi * fprobe) * 1e15
  let cap_rwl = imag(1 / (v(xmem.xper.rwl) + 1e-30)) / (2 * pi * fprobe) * 1e15
  let cap_trip = imag(1 / (v(xmem.xper.xtimer.trip) + 1e-30)) / (2 * pi * fprobe) * 1e15
  let cap_iso = imag(1 / (v(xmem.iso) + 1e-30)) / (2 * pi * fprobe) * 1e15
  let cap_sae = imag(1 / (v(xmem.sae) + 1e-30)) / (2 * pi * fprobe) * 1e15
  let cap_rbl = imag(1 / (v(xmem.xper.rbl) + 1e-30)) / (2 * pi * fprobe) * 1e15
  let cap_wlen_b = imag(1 / (v(xmem.xper.xdec.wlen_b) + 1e-30)) / (2 * pi * fprobe) * 1e15
  let cap_bitline = imag(1 / (v(xmem.bl15) + 1e-30)) / (2 * pi * fprobe) * 1e15
  let cap_bitline_b = imag(1 / (v(xmem.blb15) + 1e-30)) / (2 * pi * fprobe) * 1e15
  let cap_quad_gate = imag(1 / (v(xmem.xcol15.xcore_xsense_sbl) + 1e-30)) / (2 * pi * fprobe) * 1e15
  let cap_set_drain = imag(1 / (v(xmem.xcol15.xcore_xsense_set_drain) + 1e-30)) / (2 * pi * fprobe) * 1e15
  let cap_set_b = imag(1 / (v(xmem.xcol15.xcore_xsense_set_b) + 1e-30)) / (2 * pi * fprobe) * 1e15
  let cap_tail = imag(1 / (v(xmem.xcol15.xcore_xsense_tail) + 1e-30)) / (2 * pi * fprobe) * 1e15
  let cap_plate = imag(1 / (v(xmem.xcol15.xcore_xwrite_plate) + 1e-30)) / (2 * pi * fprobe) * 1e15
  let cap_q = imag(1 / (v(q15) + 1e-30)) / (2 * pi * fprobe) * 1e15
  let found = cap_$probe
  echo "cap_{$probe}_ff = $&found"
  alter iprobe_$probe acmag = 0
end
.endc
.end
