.subckt column_wires bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we boost sae din q vdd vss
* Bitlines run 16 cell pitches of metal 2 plus the periphery, about 45 um at 0.2 fF/um.
Cbl bl vss 9f
Cblb blb vss 9f

* Wordline and control segments cross one column pitch, about 2.5 um.
Cwl0 wl0 vss 0.6f
Cwl1 wl1 vss 0.6f
Cwl2 wl2 vss 0.6f
Cwl3 wl3 vss 0.6f
Cwl4 wl4 vss 0.6f
Cwl5 wl5 vss 0.6f
Cwl6 wl6 vss 0.6f
Cwl7 wl7 vss 0.6f
Cwl8 wl8 vss 0.6f
Cwl9 wl9 vss 0.6f
Cwl10 wl10 vss 0.6f
Cwl11 wl11 vss 0.6f
Cwl12 wl12 vss 0.6f
Cwl13 wl13 vss 0.6f
Cwl14 wl14 vss 0.6f
Cwl15 wl15 vss 0.6f
Cpre pre_b vss 0.5f
Cwe we vss 0.5f
Cboost boost vss 0.5f
Csae sae vss 0.5f
Cdin din vss 1f
Cq q vss 1f
.ends column_wires
