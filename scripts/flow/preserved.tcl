set preserved_cells {
  u_cg_access u_cg_write u_ga
  u_dly1 u_dly2 u_dly3 u_g3n u_dly_we
  u_pre u_we u_wlen u_rden u_boost
  u_drv_pre u_drv_we u_drv_rden u_drv_boost u_drv_wlen
  g_al*.u_drv
}
set preserved_nets {
  gclk_a gclk_w gclk_w_late ga g1 g2 g3 g3_n
  pre_n we_n wlen_n rden_n boost_n
  pre_b we wlen boost rden
}
