* Access sequencer: its synthesised netlist at transistor level through reset, write, read, write and idle.
*
* Inputs come from PWL sources through kit buffers; each output carries its estimated load. The clock is
* 100 MHz at 1.8 V and 50 MHz at 1.4 V, 50% duty, and rises at k*per; inputs change at (k-0.3)*per:
*   k=1 reset (rst_n rises at 1.6*per), k=2 write with assist, k=3 read (assist high, to be ignored),
*   k=4 write without assist, k=5 no access (cen high, wen low, assist high).
* Prints delays and edge times in ns from the sequencer's clk pin (50% points), 10-90% edges in ns, the
* energy of each period from the sequencer's own supply in pJ (all, and less the CV^2 of its loads),
* core_current_ua (the mean core energy of a write with assist and a read, as a current at this clock), and
* order_errors, pulse_errors, glitch_errors and data_errors: counts of violated orderings, unwanted pulses,
* extra or missing edges and wrong al/dl values, each from measured times and levels, each 0 when all is well.

.include ../build/sequencer/sequencer.sp

.param per = {vdd > 1.6 ? 10n : 20n}
.param tr = 100p
.param t2 = {1.7*per} t3 = {2.7*per} t4 = {3.7*per} t5 = {4.7*per}
.csparam per = {per}
.csparam vsup = {vdd}

* vdd feeds the input buffers, vseq the sequencer alone.
vdd vdd 0 {vdd}
vseq vseq 0 {vdd}

vclk clk_s 0 pulse(0 {vdd} {per} {tr} {tr} {per/2-tr} {per})
vrst rst_s 0 pwl(0 0 {1.6*per} 0 {1.6*per+tr} {vdd})
vcen cen_s 0 pwl(0 {vdd} {t2} {vdd} {t2+tr} 0 {t5} 0 {t5+tr} {vdd})
vwen wen_s 0 pwl(0 {vdd} {t2} {vdd} {t2+tr} 0 {t3} 0 {t3+tr} {vdd} {t4} {vdd} {t4+tr} 0)
vassist assist_s 0 pwl(0 0 {t2} 0 {t2+tr} {vdd} {t4} {vdd} {t4+tr} 0 {t5} 0 {t5+tr} {vdd})
va0 a0_s 0 pwl(0 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0 {t4} 0 {t4+tr} {vdd})
va1 a1_s 0 pwl(0 0 {t3} 0 {t3+tr} {vdd})
va2 a2_s 0 pwl(0 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0 {t5} 0 {t5+tr} {vdd})
va3 a3_s 0 pwl(0 0 {t3} 0 {t3+tr} {vdd} {t4} {vdd} {t4+tr} 0 {t5} 0 {t5+tr} {vdd})
vd0 d0_s 0 pwl(0 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0 {t5} 0 {t5+tr} {vdd})
vd1 d1_s 0 pwl(0 0 {t2} 0 {t2+tr} {vdd} {t4} {vdd} {t4+tr} 0 {t5} 0 {t5+tr} {vdd})
vd2 d2_s 0 pwl(0 0 {t4} 0 {t4+tr} {vdd})
vd3 d3_s 0 pwl(0 0 {t3} 0 {t3+tr} {vdd})
vd4 d4_s 0 pwl(0 0 {t3} 0 {t3+tr} {vdd})
vd5 d5_s 0 pwl(0 0 {t4} 0 {t4+tr} {vdd})
vd6 d6_s 0 pwl(0 0 {t2} 0 {t2+tr} {vdd} {t4} {vdd} {t4+tr} 0 {t5} 0 {t5+tr} {vdd})
vd7 d7_s 0 pwl(0 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0 {t5} 0 {t5+tr} {vdd})
vd8 d8_s 0 pwl(0 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0 {t5} 0 {t5+tr} {vdd})
vd9 d9_s 0 pwl(0 0 {t4} 0 {t4+tr} {vdd})
vd10 d10_s 0 pwl(0 0 {t2} 0 {t2+tr} {vdd} {t4} {vdd} {t4+tr} 0 {t5} 0 {t5+tr} {vdd})
vd11 d11_s 0 pwl(0 0 {t3} 0 {t3+tr} {vdd})
vd12 d12_s 0 pwl(0 0 {t3} 0 {t3+tr} {vdd})
vd13 d13_s 0 pwl(0 0 {t2} 0 {t2+tr} {vdd} {t4} {vdd} {t4+tr} 0 {t5} 0 {t5+tr} {vdd})
vd14 d14_s 0 pwl(0 0 {t4} 0 {t4+tr} {vdd})
vd15 d15_s 0 pwl(0 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0 {t5} 0 {t5+tr} {vdd})
xbclk clk_s 0 0 vdd vdd clk_i sky130_fd_sc_hd__buf_4
xbrst rst_s 0 0 vdd vdd rst_i sky130_fd_sc_hd__buf_2
xbcen cen_s 0 0 vdd vdd cen_i sky130_fd_sc_hd__buf_2
xbwen wen_s 0 0 vdd vdd wen_i sky130_fd_sc_hd__buf_2
xbassist assist_s 0 0 vdd vdd assist_i sky130_fd_sc_hd__buf_2
xba0 a0_s 0 0 vdd vdd a0_i sky130_fd_sc_hd__buf_2
xba1 a1_s 0 0 vdd vdd a1_i sky130_fd_sc_hd__buf_2
xba2 a2_s 0 0 vdd vdd a2_i sky130_fd_sc_hd__buf_2
xba3 a3_s 0 0 vdd vdd a3_i sky130_fd_sc_hd__buf_2
xbd0 d0_s 0 0 vdd vdd d0_i sky130_fd_sc_hd__buf_2
xbd1 d1_s 0 0 vdd vdd d1_i sky130_fd_sc_hd__buf_2
xbd2 d2_s 0 0 vdd vdd d2_i sky130_fd_sc_hd__buf_2
xbd3 d3_s 0 0 vdd vdd d3_i sky130_fd_sc_hd__buf_2
xbd4 d4_s 0 0 vdd vdd d4_i sky130_fd_sc_hd__buf_2
xbd5 d5_s 0 0 vdd vdd d5_i sky130_fd_sc_hd__buf_2
xbd6 d6_s 0 0 vdd vdd d6_i sky130_fd_sc_hd__buf_2
xbd7 d7_s 0 0 vdd vdd d7_i sky130_fd_sc_hd__buf_2
xbd8 d8_s 0 0 vdd vdd d8_i sky130_fd_sc_hd__buf_2
xbd9 d9_s 0 0 vdd vdd d9_i sky130_fd_sc_hd__buf_2
xbd10 d10_s 0 0 vdd vdd d10_i sky130_fd_sc_hd__buf_2
xbd11 d11_s 0 0 vdd vdd d11_i sky130_fd_sc_hd__buf_2
xbd12 d12_s 0 0 vdd vdd d12_i sky130_fd_sc_hd__buf_2
xbd13 d13_s 0 0 vdd vdd d13_i sky130_fd_sc_hd__buf_2
xbd14 d14_s 0 0 vdd vdd d14_i sky130_fd_sc_hd__buf_2
xbd15 d15_s 0 0 vdd vdd d15_i sky130_fd_sc_hd__buf_2

xdut clk_i rst_i cen_i wen_i assist_i a0_i a1_i a2_i a3_i
+ d0_i d1_i d2_i d3_i d4_i d5_i d6_i d7_i d8_i d9_i d10_i d11_i d12_i d13_i d14_i d15_i
+ pre_b wlen we boost rden al0 al1 al2 al3
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 vseq 0 sequencer

* Loads: the gates of sixteen columns with the wiring extracted from the drawn column (1.8 fF on
* pre_b, 6.7 fF on we, 4.1 fF on boost and 5.8 fF on each dl, per column); wlen goes to the row decoder.
cpre_b pre_b 0 67f
cwe we 0 158f
cboost boost 0 114f
crden rden 0 15f
cwlen wlen 0 40f
cal0 al0 0 11f
cal1 al1 0 11f
cal2 al2 0 11f
cal3 al3 0 11f
cdl0 dl0 0 11f
cdl1 dl1 0 11f
cdl2 dl2 0 11f
cdl3 dl3 0 11f
cdl4 dl4 0 11f
cdl5 dl5 0 11f
cdl6 dl6 0 11f
cdl7 dl7 0 11f
cdl8 dl8 0 11f
cdl9 dl9 0 11f
cdl10 dl10 0 11f
cdl11 dl11 0 11f
cdl12 dl12 0 11f
cdl13 dl13 0 11f
cdl14 dl14 0 11f
cdl15 dl15 0 11f

.tran 10p {6*per}

.control
run
let vh = vsup/2
let v10 = 0.1*vsup
let v90 = 0.9*vsup
let big = 1
let p0 = 0*per
let p1 = 1*per
let p2 = 2*per
let p3 = 3*per
let p4 = 4*per
let p5 = 5*per
let p6 = 6*per
let p02 = 0.2*per
let s1 = 1.95*per
let s2 = 2.95*per
let s3 = 3.95*per
let s4 = 4.95*per
let s5 = 5.95*per
* Measures write to meas.log in the run's folder, so that the figures lead the output. One that fails
* leaves its default behind (1 s for a time), and so counts as an error below.
* Edges: clk at the sequencer's pin; w1, r, w2 are the accesses of periods 2, 3 and 4.
let t_clk_r2 = big
meas tran t_clk_r2 when v(clk_i)=$&vh rise=2 >> meas.log
let t_clk_r3 = big
meas tran t_clk_r3 when v(clk_i)=$&vh rise=3 >> meas.log
let t_clk_r4 = big
meas tran t_clk_r4 when v(clk_i)=$&vh rise=4 >> meas.log
let t_clk_r5 = big
meas tran t_clk_r5 when v(clk_i)=$&vh rise=5 >> meas.log
let t_clk_f2 = big
meas tran t_clk_f2 when v(clk_i)=$&vh fall=2 >> meas.log
let t_clk_f3 = big
meas tran t_clk_f3 when v(clk_i)=$&vh fall=3 >> meas.log
let t_clk_f4 = big
meas tran t_clk_f4 when v(clk_i)=$&vh fall=4 >> meas.log
let t_clk_f5 = big
meas tran t_clk_f5 when v(clk_i)=$&vh fall=5 >> meas.log
let t_pre_r_w1 = big
meas tran t_pre_r_w1 when v(pre_b)=$&vh rise=1 >> meas.log
let t_pre_f_w1 = big
meas tran t_pre_f_w1 when v(pre_b)=$&vh fall=1 >> meas.log
let t_wl_r_w1 = big
meas tran t_wl_r_w1 when v(wlen)=$&vh rise=1 >> meas.log
let t_wl_f_w1 = big
meas tran t_wl_f_w1 when v(wlen)=$&vh fall=1 >> meas.log
let t_pre_r_r = big
meas tran t_pre_r_r when v(pre_b)=$&vh rise=2 >> meas.log
let t_pre_f_r = big
meas tran t_pre_f_r when v(pre_b)=$&vh fall=2 >> meas.log
let t_wl_r_r = big
meas tran t_wl_r_r when v(wlen)=$&vh rise=2 >> meas.log
let t_wl_f_r = big
meas tran t_wl_f_r when v(wlen)=$&vh fall=2 >> meas.log
let t_pre_r_w2 = big
meas tran t_pre_r_w2 when v(pre_b)=$&vh rise=3 >> meas.log
let t_pre_f_w2 = big
meas tran t_pre_f_w2 when v(pre_b)=$&vh fall=3 >> meas.log
let t_wl_r_w2 = big
meas tran t_wl_r_w2 when v(wlen)=$&vh rise=3 >> meas.log
let t_wl_f_w2 = big
meas tran t_wl_f_w2 when v(wlen)=$&vh fall=3 >> meas.log
let t_we_r_w1 = big
meas tran t_we_r_w1 when v(we)=$&vh rise=1 >> meas.log
let t_we_f_w1 = big
meas tran t_we_f_w1 when v(we)=$&vh fall=1 >> meas.log
let t_we_r_w2 = big
meas tran t_we_r_w2 when v(we)=$&vh rise=2 >> meas.log
let t_we_f_w2 = big
meas tran t_we_f_w2 when v(we)=$&vh fall=2 >> meas.log
let t_bo_r_w1 = big
meas tran t_bo_r_w1 when v(boost)=$&vh rise=1 >> meas.log
let t_bo_f_w1 = big
meas tran t_bo_f_w1 when v(boost)=$&vh fall=1 >> meas.log
let t_sa_r_r = big
meas tran t_sa_r_r when v(rden)=$&vh rise=1 >> meas.log
let t_sa_f_r = big
meas tran t_sa_f_r when v(rden)=$&vh fall=1 >> meas.log
* Inner nets: the gated clock and the delay chain.
let t_ga_w1 = big
meas tran t_ga_w1 when v(xdut.ga)=$&vh rise=1 >> meas.log
let t_g1_w1 = big
meas tran t_g1_w1 when v(xdut.g1)=$&vh rise=1 >> meas.log
let t_g3_w1 = big
meas tran t_g3_w1 when v(xdut.g3)=$&vh rise=1 >> meas.log
* The last al edge of each access.
let t_al0_w1 = big
meas tran t_al0_w1 when v(al0)=$&vh cross=1 >> meas.log
let t_al2_w1 = big
meas tran t_al2_w1 when v(al2)=$&vh cross=1 >> meas.log
let t_al_w1 = t_al0_w1
if t_al2_w1 gt t_al_w1
  let t_al_w1 = t_al2_w1
end
let t_al0_r = big
meas tran t_al0_r when v(al0)=$&vh cross=2 >> meas.log
let t_al1_r = big
meas tran t_al1_r when v(al1)=$&vh cross=1 >> meas.log
let t_al2_r = big
meas tran t_al2_r when v(al2)=$&vh cross=2 >> meas.log
let t_al3_r = big
meas tran t_al3_r when v(al3)=$&vh cross=1 >> meas.log
let t_al_r = t_al0_r
if t_al1_r gt t_al_r
  let t_al_r = t_al1_r
end
if t_al2_r gt t_al_r
  let t_al_r = t_al2_r
end
if t_al3_r gt t_al_r
  let t_al_r = t_al3_r
end
let t_al0_w2 = big
meas tran t_al0_w2 when v(al0)=$&vh cross=3 >> meas.log
let t_al3_w2 = big
meas tran t_al3_w2 when v(al3)=$&vh cross=2 >> meas.log
let t_al_w2 = t_al0_w2
if t_al3_w2 gt t_al_w2
  let t_al_w2 = t_al3_w2
end
* 10-90% edges.
let e_r = big
let e_f = big
meas tran e_r trig v(pre_b) val=$&v10 rise=1 targ v(pre_b) val=$&v90 rise=1 >> meas.log
meas tran e_f trig v(pre_b) val=$&v90 fall=1 targ v(pre_b) val=$&v10 fall=1 >> meas.log
let edge_pre_b = e_r
if e_f gt e_r
  let edge_pre_b = e_f
end
let e_r = big
let e_f = big
meas tran e_r trig v(we) val=$&v10 rise=1 targ v(we) val=$&v90 rise=1 >> meas.log
meas tran e_f trig v(we) val=$&v90 fall=1 targ v(we) val=$&v10 fall=1 >> meas.log
let edge_we = e_r
if e_f gt e_r
  let edge_we = e_f
end
let e_r = big
let e_f = big
meas tran e_r trig v(wlen) val=$&v10 rise=1 targ v(wlen) val=$&v90 rise=1 >> meas.log
meas tran e_f trig v(wlen) val=$&v90 fall=1 targ v(wlen) val=$&v10 fall=1 >> meas.log
let edge_wlen = e_r
if e_f gt e_r
  let edge_wlen = e_f
end
let e_r = big
let e_f = big
meas tran e_r trig v(boost) val=$&v10 rise=1 targ v(boost) val=$&v90 rise=1 >> meas.log
meas tran e_f trig v(boost) val=$&v90 fall=1 targ v(boost) val=$&v10 fall=1 >> meas.log
let edge_boost = e_r
if e_f gt e_r
  let edge_boost = e_f
end
let e_r = big
let e_f = big
meas tran e_r trig v(rden) val=$&v10 rise=1 targ v(rden) val=$&v90 rise=1 >> meas.log
meas tran e_f trig v(rden) val=$&v90 fall=1 targ v(rden) val=$&v10 fall=1 >> meas.log
let edge_rden = e_r
if e_f gt e_r
  let edge_rden = e_f
end
let e_r = big
let e_f = big
meas tran e_r trig v(al0) val=$&v10 rise=1 targ v(al0) val=$&v90 rise=1 >> meas.log
meas tran e_f trig v(al0) val=$&v90 fall=1 targ v(al0) val=$&v10 fall=1 >> meas.log
let edge_al0 = e_r
if e_f gt e_r
  let edge_al0 = e_f
end
let e_r = big
let e_f = big
meas tran e_r trig v(dl0) val=$&v10 rise=1 targ v(dl0) val=$&v90 rise=1 >> meas.log
meas tran e_f trig v(dl0) val=$&v90 fall=1 targ v(dl0) val=$&v10 fall=1 >> meas.log
let edge_dl0 = e_r
if e_f gt e_r
  let edge_dl0 = e_f
end
* Unwanted pulses: the highest level of an output where it must stay low.
let pulse_errors = 0
let m_hi = big
meas tran m_hi max v(pre_b) from=$&p02 to=$&p2 >> meas.log
let pulse_errors = pulse_errors + (m_hi gt vh)
let m_hi = big
meas tran m_hi max v(wlen) from=$&p02 to=$&p2 >> meas.log
let pulse_errors = pulse_errors + (m_hi gt vh)
let m_hi = big
meas tran m_hi max v(we) from=$&p02 to=$&p2 >> meas.log
let pulse_errors = pulse_errors + (m_hi gt vh)
let m_hi = big
meas tran m_hi max v(boost) from=$&p02 to=$&p2 >> meas.log
let pulse_errors = pulse_errors + (m_hi gt vh)
let m_hi = big
meas tran m_hi max v(rden) from=$&p02 to=$&p2 >> meas.log
let pulse_errors = pulse_errors + (m_hi gt vh)
let m_hi = big
meas tran m_hi max v(rden) from=$&p2 to=$&p3 >> meas.log
let pulse_errors = pulse_errors + (m_hi gt vh)
let m_hi = big
meas tran m_hi max v(we) from=$&p3 to=$&p4 >> meas.log
let pulse_errors = pulse_errors + (m_hi gt vh)
let m_hi = big
meas tran m_hi max v(boost) from=$&p3 to=$&p4 >> meas.log
let pulse_errors = pulse_errors + (m_hi gt vh)
let m_hi = big
meas tran m_hi max v(boost) from=$&p4 to=$&p5 >> meas.log
let pulse_errors = pulse_errors + (m_hi gt vh)
let m_hi = big
meas tran m_hi max v(rden) from=$&p4 to=$&p5 >> meas.log
let pulse_errors = pulse_errors + (m_hi gt vh)
let m_hi = big
meas tran m_hi max v(pre_b) from=$&p5 to=$&p6 >> meas.log
let pulse_errors = pulse_errors + (m_hi gt vh)
let m_hi = big
meas tran m_hi max v(wlen) from=$&p5 to=$&p6 >> meas.log
let pulse_errors = pulse_errors + (m_hi gt vh)
let m_hi = big
meas tran m_hi max v(we) from=$&p5 to=$&p6 >> meas.log
let pulse_errors = pulse_errors + (m_hi gt vh)
let m_hi = big
meas tran m_hi max v(boost) from=$&p5 to=$&p6 >> meas.log
let pulse_errors = pulse_errors + (m_hi gt vh)
let m_hi = big
meas tran m_hi max v(rden) from=$&p5 to=$&p6 >> meas.log
let pulse_errors = pulse_errors + (m_hi gt vh)
* Glitches: the rising edges of each output over the whole run, against those meant.
let n = length(time)
let glitch_errors = 0
let hi = v(pre_b) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 3)
let hi = v(wlen) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 3)
let hi = v(we) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 2)
let hi = v(boost) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 1)
let hi = v(rden) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 1)
let hi = v(al0) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 2)
let hi = v(al1) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 1)
let hi = v(al2) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 1)
let hi = v(al3) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 1)
let hi = v(dl0) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 1)
let hi = v(dl1) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 1)
let hi = v(dl2) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 1)
let hi = v(dl3) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 1)
let hi = v(dl4) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 1)
let hi = v(dl5) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 1)
let hi = v(dl6) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 1)
let hi = v(dl7) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 1)
let hi = v(dl8) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 1)
let hi = v(dl9) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 1)
let hi = v(dl10) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 1)
let hi = v(dl11) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 1)
let hi = v(dl12) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 1)
let hi = v(dl13) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 1)
let hi = v(dl14) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 1)
let hi = v(dl15) gt vh
let up = floor(mean(hi[1,n-1]*(1 - hi[0,n-2]))*(n-1) + 0.5)
let glitch_errors = glitch_errors + abs(up - 1)
* al and dl as words at the end of each period.
let alw = 1*(v(al0) gt vh) + 2*(v(al1) gt vh) + 4*(v(al2) gt vh) + 8*(v(al3) gt vh)
let dlw = 1*(v(dl0) gt vh) + 2*(v(dl1) gt vh) + 4*(v(dl2) gt vh) + 8*(v(dl3) gt vh) + 16*(v(dl4) gt vh) + 32*(v(dl5) gt vh) + 64*(v(dl6) gt vh) + 128*(v(dl7) gt vh) + 256*(v(dl8) gt vh) + 512*(v(dl9) gt vh) + 1024*(v(dl10) gt vh) + 2048*(v(dl11) gt vh) + 4096*(v(dl12) gt vh) + 8192*(v(dl13) gt vh) + 16384*(v(dl14) gt vh) + 32768*(v(dl15) gt vh)
let data_errors = 0
let b = -1
meas tran b find alw at=$&s1 >> meas.log
let data_errors = data_errors + (b ne 0)
let b = -1
meas tran b find dlw at=$&s1 >> meas.log
let data_errors = data_errors + (b ne 0)
let b = -1
meas tran b find alw at=$&s2 >> meas.log
let data_errors = data_errors + (b ne 5)
let b = -1
meas tran b find dlw at=$&s2 >> meas.log
let data_errors = data_errors + (b ne 42435)
let b = -1
meas tran b find alw at=$&s3 >> meas.log
let data_errors = data_errors + (b ne 10)
let b = -1
meas tran b find dlw at=$&s3 >> meas.log
let data_errors = data_errors + (b ne 42435)
let b = -1
meas tran b find alw at=$&s4 >> meas.log
let data_errors = data_errors + (b ne 3)
let b = -1
meas tran b find dlw at=$&s4 >> meas.log
let data_errors = data_errors + (b ne 23100)
let b = -1
meas tran b find alw at=$&s5 >> meas.log
let data_errors = data_errors + (b ne 3)
let b = -1
meas tran b find dlw at=$&s5 >> meas.log
let data_errors = data_errors + (b ne 23100)
* dl against WE on both writes: the whole word still in place as WE falls through 90%.
let t_we_end = big
meas tran t_we_end when v(we)=$&v90 fall=1 >> meas.log
let b = -1
meas tran b find dlw at=$&t_we_end >> meas.log
let data_errors = data_errors + (b ne 42435)
let t_we_end = big
meas tran t_we_end when v(we)=$&v90 fall=2 >> meas.log
let b = -1
meas tran b find dlw at=$&t_we_end >> meas.log
let data_errors = data_errors + (b ne 23100)
* The second write flips every dl bit. Its last crossing is printed against WE leaving 10%; a
* negative figure means each write driver first pulls the bitline of the old data.
let t_we_on = big
meas tran t_we_on when v(we)=$&v10 rise=2 >> meas.log
let dl_last = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t_dl = big
  meas tran t_dl when v(dl$bit)=$&vh cross=1 td=$&t_clk_r4 >> meas.log
  if t_dl gt dl_last
    let dl_last = t_dl
  end
end
let dl_to_we = t_we_on - dl_last
* Energy of each period from vseq. The core figure takes off C*vdd^2 for each load that the period
* charges as the stimulus means it to (the controls that pulse, the al and dl bits that rise), in fF.
let q = 0
meas tran q integ i(vseq) from=$&p2 to=$&p3 >> meas.log
let e_write_assist = -q*vsup*1e12
let e_write_assist_core = e_write_assist - 524e-3*vsup*vsup
let q = 0
meas tran q integ i(vseq) from=$&p3 to=$&p4 >> meas.log
let e_read = -q*vsup*1e12
let e_read_core = e_read - 105e-3*vsup*vsup
let q = 0
meas tran q integ i(vseq) from=$&p4 to=$&p5 >> meas.log
let e_write = -q*vsup*1e12
let e_write_core = e_write - 359e-3*vsup*vsup
let q = 0
meas tran q integ i(vseq) from=$&p5 to=$&p6 >> meas.log
let e_idle = -q*vsup*1e12
let e_idle_core = e_idle - 0e-3*vsup*vsup
* Orderings, each from measured times: 1 for each pair out of order.
let order_write1 = (t_clk_r2 ge t_pre_r_w1) + (t_clk_r2 ge t_we_r_w1) + (t_pre_r_w1 ge t_wl_r_w1) + (t_we_r_w1 ge t_wl_r_w1) + (t_al_w1 ge t_wl_r_w1) + (t_wl_r_w1 ge t_bo_r_w1) + (t_bo_r_w1 ge t_wl_f_w1) + (t_clk_f2 ge t_wl_f_w1) + (t_wl_f_w1 ge t_bo_f_w1) + (t_bo_f_w1 ge t_we_f_w1) + (t_we_f_w1 ge t_pre_f_w1) + (t_pre_f_w1 ge t_clk_r3)
let order_read = (t_clk_r3 ge t_pre_r_r) + (t_pre_r_r ge t_wl_r_r) + (t_al_r ge t_wl_r_r) + (t_clk_r3 ge t_sa_r_r) + (t_sa_r_r ge t_wl_f_r) + (t_wl_f_r ge t_clk_f3) + (t_clk_f3 ge t_sa_f_r) + (t_sa_f_r ge t_pre_f_r) + (t_wl_f_r ge t_pre_f_r) + (t_pre_f_r ge t_clk_r4)
let order_write2 = (t_clk_r4 ge t_pre_r_w2) + (t_clk_r4 ge t_we_r_w2) + (t_pre_r_w2 ge t_wl_r_w2) + (t_we_r_w2 ge t_wl_r_w2) + (t_al_w2 ge t_wl_r_w2) + (t_clk_f4 ge t_wl_f_w2) + (t_wl_f_w2 ge t_we_f_w2) + (t_we_f_w2 ge t_pre_f_w2) + (t_pre_f_w2 ge t_clk_r5)
let order_errors = order_write1 + order_read + order_write2
* Figures.
let f = (t_pre_r_w1 - t_clk_r2)*1e9
echo "clk_to_pre_b_ns = $&f"
let f = (t_we_r_w1 - t_clk_r2)*1e9
echo "clk_to_we_ns = $&f"
let f = (t_wl_r_w1 - t_clk_r2)*1e9
echo "clk_to_wlen_ns = $&f"
let f = (t_wl_r_r - t_clk_r3)*1e9
echo "clk_to_wlen_read_ns = $&f"
let f = (t_bo_r_w1 - t_clk_r2)*1e9
echo "clk_to_boost_ns = $&f"
let f = (t_bo_r_w1 - t_wl_r_w1)*1e9
echo "wlen_to_boost_ns = $&f"
let f = (t_sa_r_r - t_clk_r3)*1e9
echo "clk_to_rden_ns = $&f"
let f = (t_sa_r_r - t_wl_r_r)*1e9
echo "wlen_to_rden_ns = $&f"
let f = (t_wl_f_r - t_sa_r_r)*1e9
echo "rden_to_wlen_off_ns = $&f"
let f = (t_wl_f_r - t_wl_r_r)*1e9
echo "read_wordline_ns = $&f"
let f = (t_wl_f_w1 - t_wl_r_w1)*1e9
echo "write_wordline_ns = $&f"
let f = (t_wl_f_w1 - t_clk_f2)*1e9
echo "fall_to_wlen_off_ns = $&f"
let f = (t_bo_f_w1 - t_clk_f2)*1e9
echo "fall_to_boost_off_ns = $&f"
let f = (t_we_f_w1 - t_clk_f2)*1e9
echo "fall_to_we_off_ns = $&f"
let f = (t_pre_f_w1 - t_clk_f2)*1e9
echo "fall_to_pre_b_off_ns = $&f"
let f = (t_sa_f_r - t_clk_f3)*1e9
echo "fall_to_rden_off_ns = $&f"
let f = (t_pre_f_r - t_clk_f3)*1e9
echo "read_fall_to_pre_b_off_ns = $&f"
let f = (t_bo_f_w1 - t_wl_f_w1)*1e9
echo "wlen_off_to_boost_off_ns = $&f"
let f = (t_we_f_w1 - t_bo_f_w1)*1e9
echo "boost_off_to_we_off_ns = $&f"
let f = (t_pre_f_w1 - t_we_f_w1)*1e9
echo "we_off_to_pre_b_off_ns = $&f"
let f = (t_clk_r3 - t_pre_f_w1)*1e9
echo "precharge_after_write_ns = $&f"
let f = (t_clk_r4 - t_pre_f_r)*1e9
echo "precharge_after_read_ns = $&f"
let f = (t_wl_r_w1 - t_al_w1)*1e9
echo "address_margin_ns = $&f"
let f = (t_wl_r_r - t_al_r)*1e9
echo "address_margin_read_ns = $&f"
let f = (t_ga_w1 - t_clk_r2)*1e9
echo "clock_gate_ns = $&f"
let f = (t_g1_w1 - t_ga_w1)*1e9
echo "delay_cell_ns = $&f"
let f = (t_g3_w1 - t_ga_w1)*1e9
echo "three_cells_ns = $&f"
let f = edge_pre_b*1e9
echo "edge_pre_b_ns = $&f"
let f = edge_we*1e9
echo "edge_we_ns = $&f"
let f = edge_wlen*1e9
echo "edge_wlen_ns = $&f"
let f = edge_boost*1e9
echo "edge_boost_ns = $&f"
let f = edge_rden*1e9
echo "edge_rden_ns = $&f"
let f = edge_al0*1e9
echo "edge_al0_ns = $&f"
let f = edge_dl0*1e9
echo "edge_dl0_ns = $&f"
let f = dl_to_we*1e9
echo "dl_to_we_ns = $&f"
echo "energy_write_assist_pj = $&e_write_assist"
echo "energy_write_assist_core_pj = $&e_write_assist_core"
echo "energy_read_pj = $&e_read"
echo "energy_read_core_pj = $&e_read_core"
echo "energy_write_pj = $&e_write"
echo "energy_write_core_pj = $&e_write_core"
echo "energy_idle_pj = $&e_idle"
echo "energy_idle_core_pj = $&e_idle_core"
let f = (e_write_assist_core + e_read_core)/2/(vsup*per*1e12)*1e6
echo "core_current_ua = $&f"
echo "order_errors = $&order_errors"
echo "pulse_errors = $&pulse_errors"
echo "glitch_errors = $&glitch_errors"
echo "data_errors = $&data_errors"
.endc
.end
