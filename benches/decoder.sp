* Row decoder: wordline timing and address walk
.include ../cells/row_decoder.sp

.param vdd=1.8
.param period=6n
.param edge=100p
.param wlen_on=1.5n
.param wlen_off=4n
.param kill_on=2.5n
.param kill_off=5n
.param rden_off=4.5n
.csparam vdd_cs={vdd}
.csparam period_cs={period}

* SUPPLIES
Vdd vdd 0 {vdd}
Vstim vstim 0 {vdd}

* STIMULUS
* Row k is addressed for one period starting at k*period, with a wlen pulse inside it.
Va0 a0_src 0 pwl(0 {vdd} {edge} 0 {period} 0 {period+edge} {vdd} {2*period} {vdd}) r=0
Va1 a1_src 0 pwl(0 {vdd} {edge} 0 {2*period} 0 {2*period+edge} {vdd} {4*period} {vdd}) r=0
Va2 a2_src 0 pwl(0 {vdd} {edge} 0 {4*period} 0 {4*period+edge} {vdd} {8*period} {vdd}) r=0
Va3 a3_src 0 pwl(0 {vdd} {edge} 0 {8*period} 0 {8*period+edge} {vdd} {16*period} {vdd}) r=0
Vwlen wlen_src 0 pwl(0 0 {wlen_on} 0 {wlen_on+edge} {vdd} {wlen_off} {vdd} {wlen_off+edge} 0 {period} 0) r=0
* Odd rows are read: rden opens the replica row with WLEN and holds it past WLEN, and kill_b falls
* inside the pulse and rises again after WLEN. Even rows are written, and their pulse ends with WLEN.
Vkill kill_src 0 pwl(0 {vdd} {period+kill_on} {vdd} {period+kill_on+edge} 0 {period+kill_off} 0 {period+kill_off+edge} {vdd} {2*period} {vdd}) r=0
Vrden rden_src 0 pwl(0 0 {period+wlen_on} 0 {period+wlen_on+edge} {vdd} {period+rden_off} {vdd} {period+rden_off+edge} 0 {2*period} 0) r=0

Xbuf0 a0_src 0 0 vstim vstim a0 sky130_fd_sc_hd__buf_2
Xbuf1 a1_src 0 0 vstim vstim a1 sky130_fd_sc_hd__buf_2
Xbuf2 a2_src 0 0 vstim vstim a2 sky130_fd_sc_hd__buf_2
Xbuf3 a3_src 0 0 vstim vstim a3 sky130_fd_sc_hd__buf_2
Xbufen wlen_src 0 0 vstim vstim wlen sky130_fd_sc_hd__buf_2
Xbufkill kill_src 0 0 vstim vstim kill_b sky130_fd_sc_hd__buf_4
Xbufrden rden_src 0 0 vstim vstim rden sky130_fd_sc_hd__buf_2

* DECODER
Xdec a0 a1 a2 a3 wlen rden kill_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 row_decoder

* WORDLINE LOADS
* Each wordline carries the gates of its 32 pass gates, with drain and source grounded for the full
* gate capacitance, and the wiring of sixteen columns (1.8 fF each, as extracted from the drawn column).
.subckt pass_gates wl vss
Cwire wl vss 28.8f
XM0 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM11 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM13 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM15 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM16 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM17 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM18 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM19 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM20 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM21 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM22 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM23 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM24 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM25 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM26 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM27 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM28 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM29 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM30 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM31 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* The replica wordline carries the 32 pass gates of the sixteen replica cells.
XMrwl0 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl1 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl2 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl3 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl4 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl5 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl6 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl7 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl8 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl9 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl10 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl11 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl12 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl13 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl14 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl15 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl16 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl17 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl18 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl19 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl20 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl21 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl22 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl23 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl24 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl25 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl26 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl27 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl28 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl29 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl30 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrwl31 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Xload0 wl0 0 pass_gates
Xload1 wl1 0 pass_gates
Xload2 wl2 0 pass_gates
Xload3 wl3 0 pass_gates
Xload4 wl4 0 pass_gates
Xload5 wl5 0 pass_gates
Xload6 wl6 0 pass_gates
Xload7 wl7 0 pass_gates
Xload8 wl8 0 pass_gates
Xload9 wl9 0 pass_gates
Xload10 wl10 0 pass_gates
Xload11 wl11 0 pass_gates
Xload12 wl12 0 pass_gates
Xload13 wl13 0 pass_gates
Xload14 wl14 0 pass_gates
Xload15 wl15 0 pass_gates

.tran 5p 97n 0 20p

.control
save v(wlen) v(kill_b) v(rwl) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
run

* SELECTED ROW TIMING
* Even rows end with WLEN, odd rows with kill_b. The replica wordline rises with each odd row.
let half = vdd_cs / 2
let low = vdd_cs / 10
let high = 9 * vdd_cs / 10
let leak = 0.3
let rise_worst = 0
let fall_worst = 0
let kill_worst = 0
let skew_worst = 0
let slew_worst = 0
let k = 0
while k < 16
  let start = k * period_cs
  meas tran wl_delay trig v(wlen) val=$&half td=$&start rise=1 targ v(wl$&k) val=$&half td=$&start rise=1
  meas tran wl_rise_edge trig v(wl$&k) val=$&low td=$&start rise=1 targ v(wl$&k) val=$&high td=$&start rise=1
  meas tran wl_fall_edge trig v(wl$&k) val=$&high td=$&start fall=1 targ v(wl$&k) val=$&low td=$&start fall=1
  if k % 2 eq 0
    meas tran wl_off trig v(wlen) val=$&half td=$&start fall=1 targ v(wl$&k) val=$&half td=$&start fall=1
    let fall_worst = max(fall_worst, wl_off)
  else
    meas tran wl_kill trig v(kill_b) val=$&half td=$&start fall=1 targ v(wl$&k) val=$&half td=$&start fall=1
    meas tran rwl_skew trig v(wl$&k) val=$&half td=$&start rise=1 targ v(rwl) val=$&half td=$&start rise=1
    let kill_worst = max(kill_worst, wl_kill)
    let skew_worst = max(skew_worst, abs(rwl_skew))
  end
  let rise_worst = max(rise_worst, wl_delay)
  let slew_worst = max(slew_worst, max(wl_rise_edge, wl_fall_edge))
  let k = k + 1
end

* UNSELECTED ROWS AND EXTRA PULSES
* A wordline at 0.3 V already leaks a cell, so pulses are counted from there, not from VDD/2. A row
* counts once if it passes 0.3 V at any time outside its own period. Every row, and the replica
* wordline on each odd period, must rise exactly once, so a kill released too early shows as a
* second pulse.
let wrong = 0
let extra = 0
let n = length(time)
let k = 0
while k < 16
  let start = k * period_cs
  let stop = start + period_cs
  let outside = vecmax(v(wl$&k) * ((time lt start) + (time ge stop)))
  if outside > leak
    let wrong = wrong + 1
  end
  let above = v(wl$&k) gt leak
  let rises = floor(mean(above[1,n-1] * (1 - above[0,n-2])) * (n-1) + 0.5)
  let extra = extra + abs(rises - 1)
  let k = k + 1
end
let above = v(rwl) gt leak
let rises = floor(mean(above[1,n-1] * (1 - above[0,n-2])) * (n-1) + 0.5)
let extra = extra + abs(rises - 8)

let wl_rise_ns = rise_worst * 1e9
let wl_fall_ns = fall_worst * 1e9
let wl_kill_ns = kill_worst * 1e9
let rwl_skew_ns = skew_worst * 1e9
let wl_slew_ns = slew_worst * 1e9
echo "wl_rise_ns = $&wl_rise_ns"
echo "wl_fall_ns = $&wl_fall_ns"
echo "wl_kill_ns = $&wl_kill_ns"
echo "rwl_skew_ns = $&rwl_skew_ns"
echo "wl_slew_ns = $&wl_slew_ns"
echo "wrong_rows = $&wrong"
echo "extra_pulses = $&extra"
.endc

.end
