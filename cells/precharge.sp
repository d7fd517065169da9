.subckt precharge bl blb pre_b vdd
XMpre_bl bl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, restores -0.40 V well inside the low phase
XMpre_blb blb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, restores -0.40 V well inside the low phase
XMeq bl pre_b blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, shares charge from the high bitline
.ends
