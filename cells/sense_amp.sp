.subckt sense_amp bl blb iso sae q vdd vss

* ISOLATION PAIR
* The quad reaches the bitlines through a PMOS pair that ISO turns off one stage before SAE turns
* the tail on, so the tail's channel charge and the decision's kick-back stay off the bitlines.
* 2/0.15 charges the quad's 15 fF of gate in about 15 ps, so the quad follows the bitlines well
* inside the wordline pulse; a minimum pair needs about 70 ps and passes about three quarters of
* the split. During a write the pair holds the quad's gates at or above about |Vtp|.
XISO1 sbl iso bl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XISO2 sblb iso blb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLOCKED TAIL
* 1.5/0.15: sets the input pair near gm/ID 5.5 at tt, trading latch offset against ss_cold speed
XTAIL tail sae vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* INPUT PAIR
* Each side is two 2.5/0.3 halves, so the pair can be drawn as a common-centroid quad and every
* half draws its own mismatch. 1.5 um2 of gate per side gives 5.3 mV of pair offset.
XIN1A set_drain sbl tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
XIN1B set_drain sbl tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
XIN2A reset_drain sblb tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
XIN2B reset_drain sblb tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58

* CROSS-COUPLED NMOS
* 4/0.15: this pair reaches the input at about 0.67 of its threshold mismatch, and a longer
* channel raises that ratio faster than it lowers the mismatch
XLN1 set_b reset_b set_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN2 reset_b set_b reset_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CROSS-COUPLED PMOS
* 1/0.15: restores the losing output at ss_cold, under 0.02 of its mismatch reaches the input
XLP1 set_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2 reset_b set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
* minimum size: reset completes in the low phase, and little of their mismatch reaches the input
XRO1 set_b sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRO2 reset_b sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRI1 set_drain sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRI2 reset_drain sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR LATCH
* The NMOS gated by set_b or reset_b sits at the bottom of its stack, so its gate sees a full
* channel whatever the stored state. The PMOS on that input stays at 0.64 um because its drain
* follows the state, and a wider one makes the decision favour the stored value by over 1 mV.
XSP1 hold set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XSP2 hold hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN1 hold_stack set_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XSN2 hold hold_b hold_stack vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XSP3 hold_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XSP4 hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN3 hold_b_stack reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XSN4 hold_b hold hold_b_stack vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* OUTPUT DRIVER
* sized to drive a kit inv_1 and about 10 fF of wire in 0.2 ns at ss_cold
XQP q hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQN q hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends sense_amp
