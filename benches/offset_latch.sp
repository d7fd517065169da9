sense amplifier offset with the input quad's mismatch removed
.include ../cells/sense_amp.sp

.param vdd=1.8
.param vcm={vdd-0.05}
.param preset=-0.1
.param trial=0.1

* SUPPLIES
VDUT vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* BITLINES
* Each source steps from precharge to its split twice, for a preset decision of the opposite
* sign and then for the trial decision. 10 kOhm on 32 fF settles the split to about 0.1% before
* ISO, and the pair then leaves the quad's gates floating through the decision, as in the array.
VBL bl_source 0 PWL(0 {vdd} 1n {vdd} 1.2n {vcm+preset/2} 6.5n {vcm+preset/2} 6.7n {vdd}
+ 8n {vdd} 8.2n {vcm+trial/2} 13.5n {vcm+trial/2} 13.7n {vdd})
VBLB blb_source 0 PWL(0 {vdd} 1n {vdd} 1.2n {vcm-preset/2} 6.5n {vcm-preset/2} 6.7n {vdd}
+ 8n {vdd} 8.2n {vcm-trial/2} 13.5n {vcm-trial/2} 13.7n {vdd})
RBL bl_source bl 10k
RBLB blb_source blb 10k
CBL bl 0 32f
CBLB blb 0 32f

* ISOLATION AND SENSE ENABLE
* ISO rises 0.2 ns ahead of SAE and falls 0.2 ns after it, as the read timer orders them.
VISO iso_source 0 PWL(0 0 3.8n 0 3.9n {vdd} 6.2n {vdd} 6.3n 0 10.8n 0 10.9n {vdd} 13.2n {vdd} 13.3n 0)
XISOBUF iso_source 0 0 vbench vbench iso sky130_fd_sc_hd__buf_2
CISO iso 0 4f
VSAE sae_source 0 PWL(0 0 4n 0 4.1n {vdd} 6n {vdd} 6.1n 0 11n 0 11.1n {vdd} 13n {vdd} 13.1n 0)
XSAEBUF sae_source 0 0 vbench vbench sae sky130_fd_sc_hd__buf_2
CSAE sae 0 4f

XDUT bl blb iso sae q vdd 0 sense_amp

* OUTPUT LOAD
XQLOAD q 0 0 vbench vbench q_load sky130_fd_sc_hd__inv_1
CQ q 0 10f

* INPUT QUAD WITHOUT MISMATCH
* The kit draws mismatch as delvto on the inner device of each instance, over sqrt(w l mult), on
* top of the corner's own shift. A tied-off half with mult=10000 carries a hundredth of the
* mismatch, and its delvto is copied to the four halves after every reset, because reset restores
* the drawn values. Zeroing them instead would also remove the corner's shift away from tt.
XQUADREF 0 0 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 mult=10000 ad=0.725 as=0.725 pd=5.58 ps=5.58
.control
let lo = -0.08
let hi = 0.08
let valid = 1
let step = 0
let decision = 0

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
  let quad_delvto = @m.xquadref.msky130_fd_pr__nfet_01v8[delvto]
  alter @m.xdut.xin1a.msky130_fd_pr__nfet_01v8[delvto] = $&quad_delvto
  alter @m.xdut.xin1b.msky130_fd_pr__nfet_01v8[delvto] = $&quad_delvto
  alter @m.xdut.xin2a.msky130_fd_pr__nfet_01v8[delvto] = $&quad_delvto
  alter @m.xdut.xin2b.msky130_fd_pr__nfet_01v8[delvto] = $&quad_delvto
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

* DECISION DELAY
alterparam trial = 0.1
alterparam preset = -0.1
reset
let quad_delvto = @m.xquadref.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xdut.xin1a.msky130_fd_pr__nfet_01v8[delvto] = $&quad_delvto
alter @m.xdut.xin1b.msky130_fd_pr__nfet_01v8[delvto] = $&quad_delvto
alter @m.xdut.xin2a.msky130_fd_pr__nfet_01v8[delvto] = $&quad_delvto
alter @m.xdut.xin2b.msky130_fd_pr__nfet_01v8[delvto] = $&quad_delvto
save v(q) v(sae) v(vdd)
tran 2p 15n 0 5p
let half = v(vdd)[0] / 2
meas tran sae_up when v(sae)=$&half rise=2
meas tran q_up when v(q)=$&half rise=1 td=11n
let decision = q_up - sae_up
destroy all

alterparam trial = -0.1
alterparam preset = 0.1
reset
let quad_delvto = @m.xquadref.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xdut.xin1a.msky130_fd_pr__nfet_01v8[delvto] = $&quad_delvto
alter @m.xdut.xin1b.msky130_fd_pr__nfet_01v8[delvto] = $&quad_delvto
alter @m.xdut.xin2a.msky130_fd_pr__nfet_01v8[delvto] = $&quad_delvto
alter @m.xdut.xin2b.msky130_fd_pr__nfet_01v8[delvto] = $&quad_delvto
save v(q) v(sae) v(vdd)
tran 2p 15n 0 5p
let half = v(vdd)[0] / 2
meas tran sae_down when v(sae)=$&half rise=2
meas tran q_down when v(q)=$&half fall=1 td=11n
if q_down - sae_down gt decision
  let decision = q_down - sae_down
end
let decision_ns = decision * 1e9
echo "quad_delvto_v = $&quad_delvto"
print decision_ns
.endc

.end
