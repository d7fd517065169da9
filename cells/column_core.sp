.subckt column_core bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we boost iso sae din q vdd vss
* CELLS
Xcell0 bl blb wl0 vdd vss bitcell
Xcell1 bl blb wl1 vdd vss bitcell
Xcell2 bl blb wl2 vdd vss bitcell
Xcell3 bl blb wl3 vdd vss bitcell
Xcell4 bl blb wl4 vdd vss bitcell
Xcell5 bl blb wl5 vdd vss bitcell
Xcell6 bl blb wl6 vdd vss bitcell
Xcell7 bl blb wl7 vdd vss bitcell
Xcell8 bl blb wl8 vdd vss bitcell
Xcell9 bl blb wl9 vdd vss bitcell
Xcell10 bl blb wl10 vdd vss bitcell
Xcell11 bl blb wl11 vdd vss bitcell
Xcell12 bl blb wl12 vdd vss bitcell
Xcell13 bl blb wl13 vdd vss bitcell
Xcell14 bl blb wl14 vdd vss bitcell
Xcell15 bl blb wl15 vdd vss bitcell

* PERIPHERY
Xpre bl blb pre_b vdd precharge
Xwrite bl blb din we boost vdd vss write_driver
Xsense bl blb iso sae q vdd vss sense_amp
.ends column_core
