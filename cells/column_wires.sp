.subckt column_wires bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we boost iso sae din q vdd vss
* Wiring of the drawn column as Magic extracts it (capacitance only, devices excluded), so that
* bits 0 to 14 load the bitlines and the shared lines as bit 15 does.
Cbl bl vss 17.9f
Cblb blb vss 17.1f

Cwl0 wl0 vss 1.8f
Cwl1 wl1 vss 1.8f
Cwl2 wl2 vss 1.8f
Cwl3 wl3 vss 1.8f
Cwl4 wl4 vss 1.8f
Cwl5 wl5 vss 1.8f
Cwl6 wl6 vss 1.8f
Cwl7 wl7 vss 1.8f
Cwl8 wl8 vss 1.8f
Cwl9 wl9 vss 1.8f
Cwl10 wl10 vss 1.8f
Cwl11 wl11 vss 1.8f
Cwl12 wl12 vss 1.8f
Cwl13 wl13 vss 1.8f
Cwl14 wl14 vss 1.8f
Cwl15 wl15 vss 1.8f
Cpre pre_b vss 1.8f
Cwe we vss 6.7f
Cboost boost vss 4.1f
Ciso iso vss 8.9f $ estimate until the column is redrawn: a line like SAE
Csae sae vss 8.9f
Cdin din vss 5.8f
Cq q vss 4.4f
.ends column_wires
