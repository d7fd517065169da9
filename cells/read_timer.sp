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
Crbl rbl vss 9.2f $ bitline wiring, as extracted from the drawn column (column_wires)
Crblb rblb vss 9.4f $ bitline wiring, as extracted from the drawn column (column_wires)

* TRIP
* The replica bitline itself is the kill (rbl, kill_b at the decoder's enable gate), so the read
* wordline ends two gates after the trip. trip only starts ISO and then SAE.
XTP trip rbl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ trips above VDD/2 against the minimum NMOS
XTN trip rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, releases the trip once the precharge is on

* SETTLING DELAY
* The read wordline closes two gates after the trip, while the bitline is still falling fast, and
* the quad's gates follow it through the pair with a time constant of about 0.15 ns at ss_cold.
* Two long-channel inverters hold ISO off until the gates have caught up with the frozen bitlines.
XDN1 trip_d1 trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, delay at little charge
XDP1 trip_d1 trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDN2 trip_late trip_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the 4 um NAND input
XDP2 trip_late trip_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ISOLATION AND SENSE ENABLE
* ISO is the trip held until the precharge. It must not fall with rden, because the quad's gates,
* pulled down by the falling tail during the decision, would then share their charge with the
* high bitline before the precharge is on. SAE follows ISO through a buffer and a NAND with rden,
* so the pairs are off before a tail conducts, and SAE ends at the fall of rden, three delay cells
* before PRE_B and ISO fall.
XSN1 iso_b trip_late iso_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair into the ISO driver, sets the trip to ISO delay
XSN2 iso_s pre_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, early input at the rail
XSP1 iso_b trip_late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds iso_b high until the replica trips
XSP2 iso_b pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends ISO once the precharge is on
XIP iso iso_b vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ ISO about 145 fF (32 pair gates, 16 x 2.1 fF wire): rise under 0.3 ns at ss_cold
XIN iso iso_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the fall is not timed, it lands inside the precharge

* ISO to SAE
* SAE takes ISO through two small inverters so that ISO has passed 90% before SAE leaves 10%.
* Straight from ISO, the NAND would start when ISO is barely past its threshold.
XBN1 iso_d1 iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, with the wide pfet waits for ISO past VDD/2
XBP1 iso_d1 iso vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.98 ps=3.98 $ 4x the nfet, raises the threshold
XBN2 iso_d2 iso_d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the NAND
XBP2 iso_d2 iso_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the NAND
XEN1 sae_b iso_d2 sae_m vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair into the SAE driver
XEN2 sae_m rden vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rden ends SAE at once
XEP1 sae_b iso_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEP2 sae_b rden vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends SAE one stage after rden, ahead of ISO
XDP sae sae_b vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ SAE about 180 fF of sense amplifiers and wire (ledger, tt): rise under 0.3 ns at ss_cold
XDN sae sae_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fall under 0.3 ns at ss_cold
.ends read_timer
