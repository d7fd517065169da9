* INPUT BUFFERS
Xbuf_clk clk_src vss vss vdd_stim vdd_stim clk sky130_fd_sc_hd__buf_2
Xbuf_rst rst_src vss vss vdd_stim vdd_stim rst_n sky130_fd_sc_hd__buf_2
Xbuf_cen cen_src vss vss vdd_stim vdd_stim cen sky130_fd_sc_hd__buf_2
Xbuf_wen wen_src vss vss vdd_stim vdd_stim wen sky130_fd_sc_hd__buf_2
Xbuf_assist assist_src vss vss vdd_stim vdd_stim assist sky130_fd_sc_hd__buf_2
Xbuf_a0 a0_src vss vss vdd_stim vdd_stim a0 sky130_fd_sc_hd__buf_2
Xbuf_a1 a1_src vss vss vdd_stim vdd_stim a1 sky130_fd_sc_hd__buf_2
Xbuf_a2 a2_src vss vss vdd_stim vdd_stim a2 sky130_fd_sc_hd__buf_2
Xbuf_a3 a3_src vss vss vdd_stim vdd_stim a3 sky130_fd_sc_hd__buf_2
Xbuf_d0 d0_src vss vss vdd_stim vdd_stim d0 sky130_fd_sc_hd__buf_2
Xbuf_d1 d1_src vss vss vdd_stim vdd_stim d1 sky130_fd_sc_hd__buf_2
Xbuf_d2 d2_src vss vss vdd_stim vdd_stim d2 sky130_fd_sc_hd__buf_2
Xbuf_d3 d3_src vss vss vdd_stim vdd_stim d3 sky130_fd_sc_hd__buf_2
Xbuf_d4 d4_src vss vss vdd_stim vdd_stim d4 sky130_fd_sc_hd__buf_2
Xbuf_d5 d5_src vss vss vdd_stim vdd_stim d5 sky130_fd_sc_hd__buf_2
Xbuf_d6 d6_src vss vss vdd_stim vdd_stim d6 sky130_fd_sc_hd__buf_2
Xbuf_d7 d7_src vss vss vdd_stim vdd_stim d7 sky130_fd_sc_hd__buf_2
Xbuf_d8 d8_src vss vss vdd_stim vdd_stim d8 sky130_fd_sc_hd__buf_2
Xbuf_d9 d9_src vss vss vdd_stim vdd_stim d9 sky130_fd_sc_hd__buf_2
Xbuf_d10 d10_src vss vss vdd_stim vdd_stim d10 sky130_fd_sc_hd__buf_2
Xbuf_d11 d11_src vss vss vdd_stim vdd_stim d11 sky130_fd_sc_hd__buf_2
Xbuf_d12 d12_src vss vss vdd_stim vdd_stim d12 sky130_fd_sc_hd__buf_2
Xbuf_d13 d13_src vss vss vdd_stim vdd_stim d13 sky130_fd_sc_hd__buf_2
Xbuf_d14 d14_src vss vss vdd_stim vdd_stim d14 sky130_fd_sc_hd__buf_2
Xbuf_d15 d15_src vss vss vdd_stim vdd_stim d15 sky130_fd_sc_hd__buf_2

* PERIPHERY
Xper clk rst_n cen wen assist a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 pre_b we boost iso sae wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 vdd_seq vdd_dec vss periphery

* COLUMN
* Bit 15 of the macro, with its own data line and output.
Xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we boost iso sae dl15 q vdd_col vss column

* OTHER FIFTEEN COLUMNS
* Gate loads of bits 0 to 14, each kit device multiplied by its count over the fifteen columns.
* On a kit device m= multiplies the gate charge exactly (checked against
* fifteen repeated instances). Each NMOS load inverts when its gate is high and each PMOS load when
* its gate is low, as the gates they stand for do. Their wiring follows below.
Xload_pre pre_b vdd_col vdd_col vdd_col sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=45  $ two precharge and one equalizer PMOS
Xload_we_n vss we vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=30  $ write driver hold NAND2s
Xload_we_p vdd_col we vdd_col vdd_col sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=30
Xload_boost_n vss boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=30  $ clamp and kick inverters
Xload_boost_p vdd_col boost vdd_col vdd_col sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=15
Xload_boost_p_small vdd_col boost vdd_col vdd_col sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
Xload_sae_n vss sae vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=15  $ StrongARM tail
Xload_sae_p vdd_col sae vdd_col vdd_col sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=60  $ StrongARM reset
Xload_iso vdd_col iso vdd_col vdd_col sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=30  $ isolation pairs, bitlines near VDD

* Two pass gates a cell, fifteen cells a row. A write pulls one terminal of each pass gate low,
* so both are loaded as conducting.
Xload_wl0 vss wl0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=30
Xload_wl1 vss wl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=30
Xload_wl2 vss wl2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=30
Xload_wl3 vss wl3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=30
Xload_wl4 vss wl4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=30
Xload_wl5 vss wl5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=30
Xload_wl6 vss wl6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=30
Xload_wl7 vss wl7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=30
Xload_wl8 vss wl8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=30
Xload_wl9 vss wl9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=30
Xload_wl10 vss wl10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=30
Xload_wl11 vss wl11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=30
Xload_wl12 vss wl12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=30
Xload_wl13 vss wl13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=30
Xload_wl14 vss wl14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=30
Xload_wl15 vss wl15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=30

* Data inputs of the write drivers
Xload_dl0_n vss dl0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl0_p vdd_col dl0 vdd_col vdd_col sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl1_n vss dl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl1_p vdd_col dl1 vdd_col vdd_col sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl2_n vss dl2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl2_p vdd_col dl2 vdd_col vdd_col sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl3_n vss dl3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl3_p vdd_col dl3 vdd_col vdd_col sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl4_n vss dl4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl4_p vdd_col dl4 vdd_col vdd_col sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl5_n vss dl5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl5_p vdd_col dl5 vdd_col vdd_col sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl6_n vss dl6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl6_p vdd_col dl6 vdd_col vdd_col sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl7_n vss dl7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl7_p vdd_col dl7 vdd_col vdd_col sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl8_n vss dl8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl8_p vdd_col dl8 vdd_col vdd_col sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl9_n vss dl9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl9_p vdd_col dl9 vdd_col vdd_col sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl10_n vss dl10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl10_p vdd_col dl10 vdd_col vdd_col sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl11_n vss dl11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl11_p vdd_col dl11 vdd_col vdd_col sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl12_n vss dl12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl12_p vdd_col dl12 vdd_col vdd_col sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl13_n vss dl13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl13_p vdd_col dl13 vdd_col vdd_col sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl14_n vss dl14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xload_dl14_p vdd_col dl14 vdd_col vdd_col sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2

* Wiring of bits 0 to 14, as extracted from the drawn column. Their bitlines and outputs are not
* simulated, so those ends of the wire model are grounded.
.include ../cells/column_wires.sp
Xwires0 vss vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we boost iso sae dl0 vss vdd_col vss column_wires
Xwires1 vss vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we boost iso sae dl1 vss vdd_col vss column_wires
Xwires2 vss vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we boost iso sae dl2 vss vdd_col vss column_wires
Xwires3 vss vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we boost iso sae dl3 vss vdd_col vss column_wires
Xwires4 vss vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we boost iso sae dl4 vss vdd_col vss column_wires
Xwires5 vss vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we boost iso sae dl5 vss vdd_col vss column_wires
Xwires6 vss vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we boost iso sae dl6 vss vdd_col vss column_wires
Xwires7 vss vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we boost iso sae dl7 vss vdd_col vss column_wires
Xwires8 vss vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we boost iso sae dl8 vss vdd_col vss column_wires
Xwires9 vss vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we boost iso sae dl9 vss vdd_col vss column_wires
Xwires10 vss vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we boost iso sae dl10 vss vdd_col vss column_wires
Xwires11 vss vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we boost iso sae dl11 vss vdd_col vss column_wires
Xwires12 vss vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we boost iso sae dl12 vss vdd_col vss column_wires
Xwires13 vss vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we boost iso sae dl13 vss vdd_col vss column_wires
Xwires14 vss vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we boost iso sae dl14 vss vdd_col vss column_wires

* OUTPUT LOAD
Xload_q q vss vss vdd_stim vdd_stim q_out sky130_fd_sc_hd__inv_1
Cq q vss 10f

* SUPPLIES
Vseq vdd_seq 0 {vdd}
Vdec vdd_dec 0 {vdd}
Vcol vdd_col 0 {vdd}
Vstim vdd_stim 0 {vdd}
Vss vss 0 0
