finassist column boost: the drawn column alone, writing 0 then 1 into cell 0 with the kick
.param vdd=1.4

* SUPPLY
Vdd vdd 0 {vdd}

* STIMULUS
* Three 20 ns writes from 10 ns: a 1 to set the cell, then the measured 0 and 1. In each access
* PRE_B and WE rise at the clock edge, the wordline a delay cell (0.7 ns plus the row driver)
* later and BOOST two cells after it; from the falling edge at T/2 the wordline, BOOST, WE and
* PRE_B fall a cell apart.
Vpre pre_src 0 pwl(0.0n 0 10.0n 0 10.1n {vdd} 22.1n {vdd} 22.2n 0 30.0n 0 30.1n {vdd} 42.1n {vdd} 42.2n 0 50.0n 0 50.1n {vdd} 62.1n {vdd} 62.2n 0)
Vwe we_src 0 pwl(0.0n 0 10.1n 0 10.2n {vdd} 21.4n {vdd} 21.5n 0 30.1n 0 30.2n {vdd} 41.4n {vdd} 41.5n 0 50.1n 0 50.2n {vdd} 61.4n {vdd} 61.5n 0)
Vwl wl_src 0 pwl(0.0n 0 11.0n 0 11.1n {vdd} 20.0n {vdd} 20.1n 0 31.0n 0 31.1n {vdd} 40.0n {vdd} 40.1n 0 51.0n 0 51.1n {vdd} 60.0n {vdd} 60.1n 0)
Vboost boost_src 0 pwl(0.0n 0 12.4n 0 12.5n {vdd} 20.7n {vdd} 20.8n 0 32.4n 0 32.5n {vdd} 40.7n {vdd} 40.8n 0 52.4n 0 52.5n {vdd} 60.7n {vdd} 60.8n 0)
Vdin din_src 0 pwl(0.0n 0 5.0n 0 5.1n {vdd} 25.0n {vdd} 25.1n 0 45.0n 0 45.1n {vdd})
Vlow low_src 0 0

* INPUT BUFFERS
Xbuf_pre pre_src 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_4
Xbuf_we we_src 0 0 vdd vdd we sky130_fd_sc_hd__buf_4
Xbuf_boost boost_src 0 0 vdd vdd boost sky130_fd_sc_hd__buf_4
Xbuf_din din_src 0 0 vdd vdd din sky130_fd_sc_hd__buf_2
Xbuf_iso low_src 0 0 vdd vdd iso sky130_fd_sc_hd__buf_2
Xbuf_sae low_src 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
Xbuf_wl0 wl_src 0 0 vdd vdd wl0 sky130_fd_sc_hd__buf_4
Xbuf_wl1 low_src 0 0 vdd vdd wl1 sky130_fd_sc_hd__buf_2
Xbuf_wl2 low_src 0 0 vdd vdd wl2 sky130_fd_sc_hd__buf_2
Xbuf_wl3 low_src 0 0 vdd vdd wl3 sky130_fd_sc_hd__buf_2
Xbuf_wl4 low_src 0 0 vdd vdd wl4 sky130_fd_sc_hd__buf_2
Xbuf_wl5 low_src 0 0 vdd vdd wl5 sky130_fd_sc_hd__buf_2
Xbuf_wl6 low_src 0 0 vdd vdd wl6 sky130_fd_sc_hd__buf_2
Xbuf_wl7 low_src 0 0 vdd vdd wl7 sky130_fd_sc_hd__buf_2
Xbuf_wl8 low_src 0 0 vdd vdd wl8 sky130_fd_sc_hd__buf_2
Xbuf_wl9 low_src 0 0 vdd vdd wl9 sky130_fd_sc_hd__buf_2
Xbuf_wl10 low_src 0 0 vdd vdd wl10 sky130_fd_sc_hd__buf_2
Xbuf_wl11 low_src 0 0 vdd vdd wl11 sky130_fd_sc_hd__buf_2
Xbuf_wl12 low_src 0 0 vdd vdd wl12 sky130_fd_sc_hd__buf_2
Xbuf_wl13 low_src 0 0 vdd vdd wl13 sky130_fd_sc_hd__buf_2
Xbuf_wl14 low_src 0 0 vdd vdd wl14 sky130_fd_sc_hd__buf_2
Xbuf_wl15 low_src 0 0 vdd vdd wl15 sky130_fd_sc_hd__buf_2

* COLUMN
Xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we boost iso sae din q vdd 0 column

* OUTPUT LOAD
Xload q 0 0 vdd vdd q_out sky130_fd_sc_hd__inv_1

.tran 20p 72n 0 50p

.control
save bl blb
run

* MINIMUM OF EACH KICK
meas tran bl_write0_min_v min v(bl) from=30n to=50n
meas tran blb_write1_min_v min v(blb) from=50n to=70n
.endc
.end
