.subckt row_decoder a0 a1 a2 a3 wlen rden kill_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vss

* ADDRESS COMPLEMENTS
XMainvn0 a0_b a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light address load
XMainvp0 a0_b a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 1.5x for the weaker pfet
XMainvn1 a1_b a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light address load
XMainvp1 a1_b a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 1.5x for the weaker pfet
XMainvn2 a2_b a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light address load
XMainvp2 a2_b a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 1.5x for the weaker pfet
XMainvn3 a3_b a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light address load
XMainvp3 a3_b a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 1.5x for the weaker pfet

* PREDECODE A1:A0, ACTIVE LOW
XMpan0a pa_b0 a1_b pas0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
XMpan0b pas0 a0_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
XMpap0a pa_b0 a1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ releases four rows within the address setup
XMpap0b pa_b0 a0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ releases four rows within the address setup
XMpan1a pa_b1 a1_b pas1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
XMpan1b pas1 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
XMpap1a pa_b1 a1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ releases four rows within the address setup
XMpap1b pa_b1 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ releases four rows within the address setup
XMpan2a pa_b2 a1 pas2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
XMpan2b pas2 a0_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
XMpap2a pa_b2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ releases four rows within the address setup
XMpap2b pa_b2 a0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ releases four rows within the address setup
XMpan3a pa_b3 a1 pas3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
XMpan3b pas3 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
XMpap3a pa_b3 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ releases four rows within the address setup
XMpap3b pa_b3 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ releases four rows within the address setup
Cpa0 pa_b0 vss 5f $ predecode line over sixteen rows
Cpa1 pa_b1 vss 5f $ predecode line over sixteen rows
Cpa2 pa_b2 vss 5f $ predecode line over sixteen rows
Cpa3 pa_b3 vss 5f $ predecode line over sixteen rows

* PREDECODE A3:A2, ACTIVE LOW
XMpbn0a pb_b0 a3_b pbs0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
XMpbn0b pbs0 a2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
XMpbp0a pb_b0 a3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ releases four rows within the address setup
XMpbp0b pb_b0 a2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ releases four rows within the address setup
XMpbn1a pb_b1 a3_b pbs1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
XMpbn1b pbs1 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
XMpbp1a pb_b1 a3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ releases four rows within the address setup
XMpbp1b pb_b1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ releases four rows within the address setup
XMpbn2a pb_b2 a3 pbs2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
XMpbn2b pbs2 a2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
XMpbp2a pb_b2 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ releases four rows within the address setup
XMpbp2b pb_b2 a2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ releases four rows within the address setup
XMpbn3a pb_b3 a3 pbs3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
XMpbn3b pbs3 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
XMpbp3a pb_b3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ releases four rows within the address setup
XMpbp3b pb_b3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ releases four rows within the address setup
Cpb0 pb_b0 vss 5f $ predecode line over sixteen rows
Cpb1 pb_b1 vss 5f $ predecode line over sixteen rows
Cpb2 pb_b2 vss 5f $ predecode line over sixteen rows
Cpb3 pb_b3 vss 5f $ predecode line over sixteen rows

* WORDLINE ENABLE AND READ KILL
* The replica's trip ends a read at this shared enable: kill_b falls, wlen_b rises and the selected
* row's NOR turns off its enable PMOS and pulls down through its own enable NMOS. Nothing fights,
* where a kill NMOS on every row output fought the stack of three until WLEN fell.
XMenn wlen_b wlen wlen_s vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ series pair at twice the old inverter's 2.5, starts sixteen NOR3 rises
XMenk wlen_s kill_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ series pair, held on except after a replica trip
XMenp wlen_b wlen vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ ends writes, and reads whose replica has not tripped
XMenq wlen_b kill_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ ends reads: about 90 fF in 50 ps at fs_cold
Cwlen wlen_b vss 5f $ enable line over sixteen rows

* REPLICA ROW
* Held on by rden, which stays high on reads until the clock falls, so the replica bitline always
* trips and SAE always fires, even on a read whose wordline WLEN has already closed. rden_b carries
* far less than the enable line. Its driver's PMOS is kept small, so that the replica row no longer
* leads the addressed row at the fast corners and the wordline stays open long enough for the split
* that the quad's gates settle to.
XMrin rden_b rden vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
XMrip rden_b rden vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum for the pfet
XMrrpw rrs1 rden_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ stack of two at 0.7: half the pull-up of a row's stack of three at 2
XMrrpe rrsel rden_b rrs1 vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ stack of two at 0.7
XMrrne rrsel rden_b vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.0 ps=2.0 $ half of a row's enable NMOS
XMrrmn rrwl_b rrsel vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.0 ps=2.0 $ half of the row inverter
XMrrmp rrwl_b rrsel vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half of the row inverter
XMrrdp rwl rrwl_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ slower than a row driver: the later kill gives the quad's gates a settled split of 150 mV or more at ff_hot, 1.4 V
XMrrdn rwl rrwl_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half of the row driver
Crwl rwl vss 10f $ a third of a wordline's wire (29.8 fF over sixteen columns); the sixteen replica cells carry a row's 32 pass gates

* ROW 0
XMr0pa r0s1 pa_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr0pb r0s2 pb_b0 r0s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr0pe r0sel wlen_b r0s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, nearest the output so wlen sees no inner node
XMr0na r0sel pa_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr0nb r0sel pb_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr0ne r0sel wlen_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the pulse, and on reads at the replica trip
XMr0mn r0wl_b r0sel vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout of about eight into the driver
XMr0mp r0wl_b r0sel vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lifts the driver input fast, which ends a read; only the selected row switches
XMr0dp wl0 r0wl_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.17 ns rise into 32 pass gates at ss_cold
XMr0dn wl0 r0wl_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ read ends on this edge, about 60 fF of pass gates and wire
Cwl0 wl0 vss 1f $ wire from the driver to bit 0; each column carries its own segment

* ROW 1
XMr1pa r1s1 pa_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr1pb r1s2 pb_b0 r1s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr1pe r1sel wlen_b r1s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, nearest the output so wlen sees no inner node
XMr1na r1sel pa_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr1nb r1sel pb_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr1ne r1sel wlen_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the pulse, and on reads at the replica trip
XMr1mn r1wl_b r1sel vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout of about eight into the driver
XMr1mp r1wl_b r1sel vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lifts the driver input fast, which ends a read; only the selected row switches
XMr1dp wl1 r1wl_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.17 ns rise into 32 pass gates at ss_cold
XMr1dn wl1 r1wl_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ read ends on this edge, about 60 fF of pass gates and wire
Cwl1 wl1 vss 1f $ wire from the driver to bit 0; each column carries its own segment

* ROW 2
XMr2pa r2s1 pa_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr2pb r2s2 pb_b0 r2s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr2pe r2sel wlen_b r2s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, nearest the output so wlen sees no inner node
XMr2na r2sel pa_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr2nb r2sel pb_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr2ne r2sel wlen_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the pulse, and on reads at the replica trip
XMr2mn r2wl_b r2sel vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout of about eight into the driver
XMr2mp r2wl_b r2sel vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lifts the driver input fast, which ends a read; only the selected row switches
XMr2dp wl2 r2wl_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.17 ns rise into 32 pass gates at ss_cold
XMr2dn wl2 r2wl_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ read ends on this edge, about 60 fF of pass gates and wire
Cwl2 wl2 vss 1f $ wire from the driver to bit 0; each column carries its own segment

* ROW 3
XMr3pa r3s1 pa_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr3pb r3s2 pb_b0 r3s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr3pe r3sel wlen_b r3s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, nearest the output so wlen sees no inner node
XMr3na r3sel pa_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr3nb r3sel pb_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr3ne r3sel wlen_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the pulse, and on reads at the replica trip
XMr3mn r3wl_b r3sel vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout of about eight into the driver
XMr3mp r3wl_b r3sel vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lifts the driver input fast, which ends a read; only the selected row switches
XMr3dp wl3 r3wl_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.17 ns rise into 32 pass gates at ss_cold
XMr3dn wl3 r3wl_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ read ends on this edge, about 60 fF of pass gates and wire
Cwl3 wl3 vss 1f $ wire from the driver to bit 0; each column carries its own segment

* ROW 4
XMr4pa r4s1 pa_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr4pb r4s2 pb_b1 r4s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr4pe r4sel wlen_b r4s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, nearest the output so wlen sees no inner node
XMr4na r4sel pa_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr4nb r4sel pb_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr4ne r4sel wlen_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the pulse, and on reads at the replica trip
XMr4mn r4wl_b r4sel vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout of about eight into the driver
XMr4mp r4wl_b r4sel vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lifts the driver input fast, which ends a read; only the selected row switches
XMr4dp wl4 r4wl_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.17 ns rise into 32 pass gates at ss_cold
XMr4dn wl4 r4wl_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ read ends on this edge, about 60 fF of pass gates and wire
Cwl4 wl4 vss 1f $ wire from the driver to bit 0; each column carries its own segment

* ROW 5
XMr5pa r5s1 pa_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr5pb r5s2 pb_b1 r5s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr5pe r5sel wlen_b r5s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, nearest the output so wlen sees no inner node
XMr5na r5sel pa_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr5nb r5sel pb_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr5ne r5sel wlen_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the pulse, and on reads at the replica trip
XMr5mn r5wl_b r5sel vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout of about eight into the driver
XMr5mp r5wl_b r5sel vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lifts the driver input fast, which ends a read; only the selected row switches
XMr5dp wl5 r5wl_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.17 ns rise into 32 pass gates at ss_cold
XMr5dn wl5 r5wl_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ read ends on this edge, about 60 fF of pass gates and wire
Cwl5 wl5 vss 1f $ wire from the driver to bit 0; each column carries its own segment

* ROW 6
XMr6pa r6s1 pa_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr6pb r6s2 pb_b1 r6s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr6pe r6sel wlen_b r6s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, nearest the output so wlen sees no inner node
XMr6na r6sel pa_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr6nb r6sel pb_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr6ne r6sel wlen_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the pulse, and on reads at the replica trip
XMr6mn r6wl_b r6sel vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout of about eight into the driver
XMr6mp r6wl_b r6sel vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lifts the driver input fast, which ends a read; only the selected row switches
XMr6dp wl6 r6wl_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.17 ns rise into 32 pass gates at ss_cold
XMr6dn wl6 r6wl_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ read ends on this edge, about 60 fF of pass gates and wire
Cwl6 wl6 vss 1f $ wire from the driver to bit 0; each column carries its own segment

* ROW 7
XMr7pa r7s1 pa_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr7pb r7s2 pb_b1 r7s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr7pe r7sel wlen_b r7s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, nearest the output so wlen sees no inner node
XMr7na r7sel pa_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr7nb r7sel pb_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr7ne r7sel wlen_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the pulse, and on reads at the replica trip
XMr7mn r7wl_b r7sel vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout of about eight into the driver
XMr7mp r7wl_b r7sel vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lifts the driver input fast, which ends a read; only the selected row switches
XMr7dp wl7 r7wl_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.17 ns rise into 32 pass gates at ss_cold
XMr7dn wl7 r7wl_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ read ends on this edge, about 60 fF of pass gates and wire
Cwl7 wl7 vss 1f $ wire from the driver to bit 0; each column carries its own segment

* ROW 8
XMr8pa r8s1 pa_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr8pb r8s2 pb_b2 r8s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr8pe r8sel wlen_b r8s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, nearest the output so wlen sees no inner node
XMr8na r8sel pa_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr8nb r8sel pb_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr8ne r8sel wlen_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the pulse, and on reads at the replica trip
XMr8mn r8wl_b r8sel vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout of about eight into the driver
XMr8mp r8wl_b r8sel vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lifts the driver input fast, which ends a read; only the selected row switches
XMr8dp wl8 r8wl_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.17 ns rise into 32 pass gates at ss_cold
XMr8dn wl8 r8wl_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ read ends on this edge, about 60 fF of pass gates and wire
Cwl8 wl8 vss 1f $ wire from the driver to bit 0; each column carries its own segment

* ROW 9
XMr9pa r9s1 pa_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr9pb r9s2 pb_b2 r9s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr9pe r9sel wlen_b r9s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, nearest the output so wlen sees no inner node
XMr9na r9sel pa_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr9nb r9sel pb_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr9ne r9sel wlen_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the pulse, and on reads at the replica trip
XMr9mn r9wl_b r9sel vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout of about eight into the driver
XMr9mp r9wl_b r9sel vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lifts the driver input fast, which ends a read; only the selected row switches
XMr9dp wl9 r9wl_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.17 ns rise into 32 pass gates at ss_cold
XMr9dn wl9 r9wl_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ read ends on this edge, about 60 fF of pass gates and wire
Cwl9 wl9 vss 1f $ wire from the driver to bit 0; each column carries its own segment

* ROW 10
XMr10pa r10s1 pa_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr10pb r10s2 pb_b2 r10s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr10pe r10sel wlen_b r10s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, nearest the output so wlen sees no inner node
XMr10na r10sel pa_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr10nb r10sel pb_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr10ne r10sel wlen_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the pulse, and on reads at the replica trip
XMr10mn r10wl_b r10sel vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout of about eight into the driver
XMr10mp r10wl_b r10sel vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lifts the driver input fast, which ends a read; only the selected row switches
XMr10dp wl10 r10wl_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.17 ns rise into 32 pass gates at ss_cold
XMr10dn wl10 r10wl_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ read ends on this edge, about 60 fF of pass gates and wire
Cwl10 wl10 vss 1f $ wire from the driver to bit 0; each column carries its own segment

* ROW 11
XMr11pa r11s1 pa_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr11pb r11s2 pb_b2 r11s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr11pe r11sel wlen_b r11s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, nearest the output so wlen sees no inner node
XMr11na r11sel pa_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr11nb r11sel pb_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr11ne r11sel wlen_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the pulse, and on reads at the replica trip
XMr11mn r11wl_b r11sel vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout of about eight into the driver
XMr11mp r11wl_b r11sel vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lifts the driver input fast, which ends a read; only the selected row switches
XMr11dp wl11 r11wl_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.17 ns rise into 32 pass gates at ss_cold
XMr11dn wl11 r11wl_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ read ends on this edge, about 60 fF of pass gates and wire
Cwl11 wl11 vss 1f $ wire from the driver to bit 0; each column carries its own segment

* ROW 12
XMr12pa r12s1 pa_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr12pb r12s2 pb_b3 r12s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr12pe r12sel wlen_b r12s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, nearest the output so wlen sees no inner node
XMr12na r12sel pa_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr12nb r12sel pb_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr12ne r12sel wlen_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the pulse, and on reads at the replica trip
XMr12mn r12wl_b r12sel vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout of about eight into the driver
XMr12mp r12wl_b r12sel vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lifts the driver input fast, which ends a read; only the selected row switches
XMr12dp wl12 r12wl_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.17 ns rise into 32 pass gates at ss_cold
XMr12dn wl12 r12wl_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ read ends on this edge, about 60 fF of pass gates and wire
Cwl12 wl12 vss 1f $ wire from the driver to bit 0; each column carries its own segment

* ROW 13
XMr13pa r13s1 pa_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr13pb r13s2 pb_b3 r13s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr13pe r13sel wlen_b r13s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, nearest the output so wlen sees no inner node
XMr13na r13sel pa_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr13nb r13sel pb_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr13ne r13sel wlen_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the pulse, and on reads at the replica trip
XMr13mn r13wl_b r13sel vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout of about eight into the driver
XMr13mp r13wl_b r13sel vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lifts the driver input fast, which ends a read; only the selected row switches
XMr13dp wl13 r13wl_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.17 ns rise into 32 pass gates at ss_cold
XMr13dn wl13 r13wl_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ read ends on this edge, about 60 fF of pass gates and wire
Cwl13 wl13 vss 1f $ wire from the driver to bit 0; each column carries its own segment

* ROW 14
XMr14pa r14s1 pa_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr14pb r14s2 pb_b3 r14s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr14pe r14sel wlen_b r14s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, nearest the output so wlen sees no inner node
XMr14na r14sel pa_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr14nb r14sel pb_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr14ne r14sel wlen_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the pulse, and on reads at the replica trip
XMr14mn r14wl_b r14sel vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout of about eight into the driver
XMr14mp r14wl_b r14sel vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lifts the driver input fast, which ends a read; only the selected row switches
XMr14dp wl14 r14wl_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.17 ns rise into 32 pass gates at ss_cold
XMr14dn wl14 r14wl_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ read ends on this edge, about 60 fF of pass gates and wire
Cwl14 wl14 vss 1f $ wire from the driver to bit 0; each column carries its own segment

* ROW 15
XMr15pa r15s1 pa_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr15pb r15s2 pb_b3 r15s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMr15pe r15sel wlen_b r15s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three, nearest the output so wlen sees no inner node
XMr15na r15sel pa_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr15nb r15sel pb_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, deselect only
XMr15ne r15sel wlen_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends the pulse, and on reads at the replica trip
XMr15mn r15wl_b r15sel vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout of about eight into the driver
XMr15mp r15wl_b r15sel vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lifts the driver input fast, which ends a read; only the selected row switches
XMr15dp wl15 r15wl_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.17 ns rise into 32 pass gates at ss_cold
XMr15dn wl15 r15wl_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ read ends on this edge, about 60 fF of pass gates and wire
Cwl15 wl15 vss 1f $ wire from the driver to bit 0; each column carries its own segment

.ends
