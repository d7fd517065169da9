* The bitcell's six devices at their own sizes, with qb tied to vdd so that the cell always reads a 0
* onto bl. These must follow the bitcell whenever it is resized.
.subckt replica_cell bl blb wl vdd vss
XPU1 q vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU2 vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD1 q vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD2 vdd q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPG1 bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPG2 blb wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends replica_cell

.subckt read_timer rwl rden pre_b iso sae rbl vdd vss

* REPLICA CELLS
* All sixteen cells are on the replica wordline and discharge the replica bitline about sixteen
* times as fast as a read cell discharges its bitline. The replica bitline also carries the enable
* gate's kill input in the decoder (about 25 fF of gate), so all sixteen are used.
Xrc0 rbl rblb rwl vdd vss replica_cell
Xrc1 rbl rblb rwl vdd vss replica_cell
Xrc2 rbl rblb rwl vdd vss replica_cell
Xrc3 rbl rblb rwl vdd vss replica_cell
Xrc4 rbl rblb rwl vdd vss replica_cell
Xrc5 rbl rblb rwl vdd vss replica_cell
Xrc6 rbl rblb rwl vdd vss replica_cell
Xrc7 rbl rblb rwl vdd vss replica_cell
Xrc8 rbl rblb rwl vdd vss replica_cell
Xrc9 rbl rblb rwl vdd vss replica_cell
Xrc10 rbl rblb rwl vdd vss replica_cell
Xrc11 rbl rblb rwl vdd vss replica_cell
Xrc12 rbl rblb rwl vdd vss replica_cell
Xrc13 rbl rblb rwl vdd vss replica_cell
Xrc14 rbl rblb rwl vdd vss replica_cell
Xrc15 rbl rblb rwl vdd vss replica_cell

* BITLINE LOAD
* The column's own precharge, and the devices of the write driver and the sense amplifier that
* touch a bitline, held off as they are during a read.
Xpre rbl rblb pre_b vdd precharge
XWN rbl vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ write pull-down
XWP rbl vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write hold
XWNB rblb vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ write pull-down
XWPB rblb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write hold
XSI rbl vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ isolation pair device, held off
XSIB rblb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ isolation pair device, held off
Crbl rbl vss 17.9f $ bitline wiring, as extracted from the drawn column
Crblb rblb vss 17.1f $ bitline wiring, as extracted from the drawn column

* TRIP
* The replica bitline itself is the kill (rbl, kill_b at the decoder's enable gate), so the read
* wordline ends two gates after the trip. trip only starts SAE.
XTP trip rbl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ trips above VDD/2 against the minimum NMOS
XTN trip rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, releases the trip once the precharge is on

* ISOLATION AND SENSE ENABLE
* rden is low outside the read window, so ISO and SAE fall at the clock's fall, before the precharge.
* ISO turns the sense amplifiers' isolation pairs off; SAE follows from ISO through one more gate,
* so the pairs are off before any tail conducts.
XSN1 iso_b trip iso_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair into the ISO driver
XSN2 iso_s rden vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, early input at the rail
XSP1 iso_b trip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds iso_b high until the replica trips
XSP2 iso_b rden vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the ISO fall edge at the end of rden
XIP iso iso_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sixteen isolation pairs and their wire
XIN iso iso_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEN1 sae_b iso sae_m vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ SAE one gate after ISO
XEN2 sae_m rden vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rden ends SAE at once
XEP1 sae_b iso vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEP2 sae_b rden vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP sae sae_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 220 fF of sense amplifiers and wire
XDN sae sae_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fall under 0.3 ns at ss_cold
.ends read_timer
