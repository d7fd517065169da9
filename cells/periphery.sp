.include row_decoder.sp
.include read_timer.sp

.subckt periphery clk rst_n cen wen assist a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 pre_b we boost iso sae wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 vdd_seq vdd_dec vss
Xseq clk rst_n cen wen assist a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 pre_b wlen we boost rden al0 al1 al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 vdd_seq vss sequencer
Xdec al0 al1 al2 al3 wlen rden rbl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd_dec vss row_decoder

* The read timer sits on the decoder's supply with the replica row that drives it.
Xtimer rwl rden pre_b iso sae rbl vdd_dec vss read_timer
Crden rden vss 5f $ wire from the sequencer
.ends periphery
