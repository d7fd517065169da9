.subckt column_wires bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b we boost iso sae din q vdd vss
* Wiring of the drawn column as Magic extracts it (capacitance only, devices excluded), so that
* bits 0 to 14 load the bitlines and the shared lines as bit 15 does.
Cbl bl vss 9.2f
Cblb blb vss 9.4f

Cwl0 wl0 vss 2.0f
Cwl1 wl1 vss 2.0f
Cwl2 wl2 vss 2.0f
Cwl3 wl3 vss 2.0f
Cwl4 wl4 vss 2.0f
Cwl5 wl5 vss 2.0f
Cwl6 wl6 vss 2.0f
Cwl7 wl7 vss 2.0f
Cwl8 wl8 vss 2.0f
Cwl9 wl9 vss 2.0f
Cwl10 wl10 vss 2.0f
Cwl11 wl11 vss 2.0f
Cwl12 wl12 vss 2.0f
Cwl13 wl13 vss 2.0f
Cwl14 wl14 vss 2.0f
Cwl15 wl15 vss 2.0f
Cpre pre_b vss 2.1f
Cwe we vss 4.4f
Cboost boost vss 4.4f
Ciso iso vss 2.1f
Csae sae vss 6.8f
Cdin din vss 3.9f
Cq q vss 2.2f
.ends column_wires
