sense amplifier input offset on the column, bitlines floating during the decision
.include ../cells/column.sp
.include ../cells/column_wires.sp
.include ../cells/read_timer.sp

.param vdd=1.8
.param vcm={vdd-0.05}
.param preset=-0.1
.param trial=0.1

* SUPPLIES
VDUT vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* SPLIT SOURCES
* Each source steps from precharge to its split twice, for a preset decision of the opposite
* sign and then for the trial decision, while its transmission gate is closed.
VBL bl_source 0 PWL(0 {vdd} 1n {vdd} 1.2n {vcm+preset/2} 6.5n {vcm+preset/2} 6.7n {vdd}
+ 8n {vdd} 8.2n {vcm+trial/2} 13.5n {vcm+trial/2} 13.7n {vdd})
VBLB blb_source 0 PWL(0 {vdd} 1n {vdd} 1.2n {vcm-preset/2} 6.5n {vcm-preset/2} 6.7n {vdd}
+ 8n {vdd} 8.2n {vcm-trial/2} 13.5n {vcm-trial/2} 13.7n {vdd})

* TRANSMISSION GATES
* The gates turn off about 0.35 ns before ISO starts to rise, so the bitlines float when the pair
* lets go of the quad, and the quad's gates float through the decision, as in the array. Near VDD
* only the PMOS conducts. It settles the split to within 5 uV, and its charge at turn-off adds
* about 2% to the split, which scales the measured offset down by as much.
VPASS pass_source 0 PWL(0 0 0.9n 0 1n {vdd} 3.5n {vdd} 3.6n 0 6.2n 0 6.3n {vdd} 10.5n {vdd} 10.6n 0)
VPASSB pass_b_source 0 PWL(0 {vdd} 0.9n {vdd} 1n 0 3.5n 0 3.6n {vdd} 6.2n {vdd} 6.3n 0 10.5n 0 10.6n {vdd})
XPASSBUF pass_source 0 0 vbench vbench pass sky130_fd_sc_hd__buf_2
XPASSBBUF pass_b_source 0 0 vbench vbench pass_b sky130_fd_sc_hd__buf_2
XTGN_BL bl_source pass bl 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGP_BL bl_source pass_b bl vbench sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGN_BLB blb_source pass blb 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTGP_BLB blb_source pass_b blb vbench sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ISOLATION AND SENSE ENABLE
* ISO and SAE come from the read timer itself: its replica row is opened shortly before the
* decision, the replica bitline trips and the timer's own stages drive ISO and then SAE, each with
* fifteen other columns' loads and wiring. The decision therefore sees the macro's edges.
VRWL rwl_source 0 PWL(0 0 3.75n 0 3.8n {vdd} 6n {vdd} 6.05n 0 10.75n 0 10.8n {vdd} 13n {vdd} 13.05n 0)
VRDEN rden_source 0 PWL(0 0 3n 0 3.05n {vdd} 6n {vdd} 6.05n 0 10n 0 10.05n {vdd} 13n {vdd} 13.05n 0)
VTPRE timer_pre_source 0 PWL(0 0 3.6n 0 3.65n {vdd} 6.2n {vdd} 6.25n 0 10.6n 0 10.65n {vdd} 13.2n {vdd} 13.25n 0)
XRWLBUF rwl_source 0 0 vbench vbench rwl sky130_fd_sc_hd__buf_2
XRDENBUF rden_source 0 0 vbench vbench rden sky130_fd_sc_hd__buf_2
XTPREBUF timer_pre_source 0 0 vbench vbench timer_pre_b sky130_fd_sc_hd__buf_2
XTIMER rwl rden timer_pre_b iso sae rbl vbench 0 read_timer

* OTHER COLUMNS ON SAE
* Each of the fifteen other columns puts its tail gate (1.5/0.15) and four reset gates (0.42/0.15)
* on SAE, lumped here in two devices that must follow the sense amplifier's sizes. Fifteen copies
* of the sense amplifier would load SAE alike but take five times as long to simulate.
XSAELOADN 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=6.525 as=6.525 pd=45.58 ps=45.58
XSAELOADP vbench sae vbench vbench sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 ad=7.308 as=7.308 pd=50.98 ps=50.98

* OTHER COLUMNS ON ISO
* Fifteen isolation pairs (thirty 2/0.15 PMOS gates) lumped in one device, whose source and drain
* sit at VDD as the other columns' bitlines nearly do, so the channel is there while ISO is low.
XISOLOAD vbench iso vbench vbench sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

* OTHER COLUMNS' WIRING
XW1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso sae 0 0 0 0 column_wires
XW2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso sae 0 0 0 0 column_wires
XW3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso sae 0 0 0 0 column_wires
XW4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso sae 0 0 0 0 column_wires
XW5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso sae 0 0 0 0 column_wires
XW6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso sae 0 0 0 0 column_wires
XW7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso sae 0 0 0 0 column_wires
XW8 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso sae 0 0 0 0 column_wires
XW9 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso sae 0 0 0 0 column_wires
XW10 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso sae 0 0 0 0 column_wires
XW11 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso sae 0 0 0 0 column_wires
XW12 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso sae 0 0 0 0 column_wires
XW13 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso sae 0 0 0 0 column_wires
XW14 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso sae 0 0 0 0 column_wires
XW15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 iso sae 0 0 0 0 column_wires

* CELL STATE
* Every cell is written to 0 through the column's own write driver before the transmission gates
* open, so no cell starts from the operating point. The wordlines then stay low, and the precharge
* and the boost stay off, so the cells and the driver only load the bitlines.
VWL wl_source 0 PWL(0 0 0.1n 0 0.2n {vdd} 0.6n {vdd} 0.7n 0)
VWE we_source 0 PWL(0 0 0.05n 0 0.15n {vdd} 0.75n {vdd} 0.85n 0)
XWLBUF wl_source 0 0 vbench vbench wl sky130_fd_sc_hd__buf_2
XWEBUF we_source 0 0 vbench vbench we sky130_fd_sc_hd__buf_2

* COLUMN
XDUT bl blb wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl vdd we 0 iso sae 0 q vdd 0 column

* OUTPUT LOAD
XQLOAD q 0 0 vbench vbench q_load sky130_fd_sc_hd__inv_1
CQ q 0 10f

.control
let lo = -0.08
let hi = 0.08
let valid = 1
let step = 0
let decision = 0
let kickback_mv = 0

* BISECTION
* Steps 0 and 1 check that the ends of the range bracket the trip point, and the remaining ten
* halve it to 0.16 mV. The preset takes the sign opposite to the trial, and Q moves whenever the
* decision follows the trial. Q is read at the end of the run, after SAE has fallen, which also
* checks that the SR latch holds it.
repeat 12
  if step = 0
    let split = lo
  else
    if step = 1
      let split = hi
    else
      let split = (lo + hi) / 2
    end
  end
  let opposite = -0.1
  if split lt 0
    let opposite = 0.1
  end
  alterparam trial = $&split
  alterparam preset = $&opposite
  reset
  save v(q) v(vdd)
  tran 5p 15n 0 10p
  let last = length(time) - 1
  let q_end = v(q)[last] / v(vdd)[last]
  let q_high = q_end gt 0.8
  let q_low = q_end lt 0.2
  if q_high + q_low = 0
    let valid = 0
  end
  if step = 0
    if q_high
      let valid = 0
    end
  end
  if step = 1
    if q_low
      let valid = 0
    end
  end
  if step gt 1
    if q_high
      let hi = split
    else
      let lo = split
    end
  end
  let step = step + 1
  destroy all
end

* A search that failed to bracket or saw Q between the rails prints no figure.
if valid
  let offset_mv = (lo + hi) / 2 * 1000
  print offset_mv
else
  echo offset search did not converge
end

* DECISION DELAY AND KICKBACK
* The pair keeps the decision off the bitlines, and ISO's rise lifts both floating bitlines by
* about 65 mV, so kickback_mv now comes out slightly negative.
alterparam trial = 0.1
alterparam preset = -0.1
reset
save v(q) v(sae) v(vdd) v(bl) v(blb)
tran 2p 15n 0 5p
let half = v(vdd)[0] / 2
meas tran sae_up when v(sae)=$&half rise=2
meas tran q_up when v(q)=$&half rise=1 td=11n
meas tran bl_before find v(bl) at=10.9n
meas tran bl_lowest min v(bl) from=11n to=13n
let low_edge = v(vdd)[0] * 0.1
let high_edge = v(vdd)[0] * 0.9
meas tran sae_edge trig v(sae) val=$&low_edge rise=2 targ v(sae) val=$&high_edge rise=2
let decision = q_up - sae_up
let kickback_mv = (bl_before - bl_lowest) * 1000
let sae_edge_ns = sae_edge * 1e9
print sae_edge_ns
destroy all

alterparam trial = -0.1
alterparam preset = 0.1
reset
save v(q) v(sae) v(vdd)
tran 2p 15n 0 5p
let half = v(vdd)[0] / 2
meas tran sae_down when v(sae)=$&half rise=2
meas tran q_down when v(q)=$&half fall=1 td=11n
if q_down - sae_down gt decision
  let decision = q_down - sae_down
end
let decision_ns = decision * 1e9
print decision_ns
print kickback_mv
.endc

.end
