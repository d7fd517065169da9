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

* MACRO
Xmem clk rst_n cen wen assist a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd_seq vdd_dec vdd_col vss sram16x16

* OUTPUT LOADS
Xload0 q0 vss vss vdd_stim vdd_stim qo0 sky130_fd_sc_hd__inv_1
Cq0 q0 vss 10f
Xload1 q1 vss vss vdd_stim vdd_stim qo1 sky130_fd_sc_hd__inv_1
Cq1 q1 vss 10f
Xload2 q2 vss vss vdd_stim vdd_stim qo2 sky130_fd_sc_hd__inv_1
Cq2 q2 vss 10f
Xload3 q3 vss vss vdd_stim vdd_stim qo3 sky130_fd_sc_hd__inv_1
Cq3 q3 vss 10f
Xload4 q4 vss vss vdd_stim vdd_stim qo4 sky130_fd_sc_hd__inv_1
Cq4 q4 vss 10f
Xload5 q5 vss vss vdd_stim vdd_stim qo5 sky130_fd_sc_hd__inv_1
Cq5 q5 vss 10f
Xload6 q6 vss vss vdd_stim vdd_stim qo6 sky130_fd_sc_hd__inv_1
Cq6 q6 vss 10f
Xload7 q7 vss vss vdd_stim vdd_stim qo7 sky130_fd_sc_hd__inv_1
Cq7 q7 vss 10f
Xload8 q8 vss vss vdd_stim vdd_stim qo8 sky130_fd_sc_hd__inv_1
Cq8 q8 vss 10f
Xload9 q9 vss vss vdd_stim vdd_stim qo9 sky130_fd_sc_hd__inv_1
Cq9 q9 vss 10f
Xload10 q10 vss vss vdd_stim vdd_stim qo10 sky130_fd_sc_hd__inv_1
Cq10 q10 vss 10f
Xload11 q11 vss vss vdd_stim vdd_stim qo11 sky130_fd_sc_hd__inv_1
Cq11 q11 vss 10f
Xload12 q12 vss vss vdd_stim vdd_stim qo12 sky130_fd_sc_hd__inv_1
Cq12 q12 vss 10f
Xload13 q13 vss vss vdd_stim vdd_stim qo13 sky130_fd_sc_hd__inv_1
Cq13 q13 vss 10f
Xload14 q14 vss vss vdd_stim vdd_stim qo14 sky130_fd_sc_hd__inv_1
Cq14 q14 vss 10f
Xload15 q15 vss vss vdd_stim vdd_stim qo15 sky130_fd_sc_hd__inv_1
Cq15 q15 vss 10f

* SUPPLIES
Vseq vdd_seq 0 {vdd}
Vdec vdd_dec 0 {vdd}
Vcol vdd_col 0 {vdd}
Vstim vdd_stim 0 {vdd}
Vss vss 0 0
