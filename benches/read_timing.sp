finassist read timing: wordline, SAE and the bit 15 split on the two reads of the access stimulus
.param vdd=1.4
.include ../cells/sram16x16.sp
.include stimulus/access.sp
.include macro_harness.sp
.csparam vhalf={vdd/2} v10={vdd/10} v90={0.9*vdd} read0={edge3} read1={edge4}

.tran 20p {stop_time} 0 50p

.control
save q15 xmem.pre_b xmem.wl0 xmem.wl15 xmem.iso xmem.sae xmem.bl15 xmem.blb15 xmem.xper.rwl xmem.xper.rbl xmem.xper.wlen
save i(vseq) i(vdec) i(vcol)
run

* EACH READ
foreach read 0 1
  if $read eq 0
    let start = read0
    let row = 0
  else
    let start = read1
    let row = 15
  end
  meas tran wl_on when v(xmem.wl$&row)=$&vhalf rise=1 td=$&start
  meas tran wl_off when v(xmem.wl$&row)=$&vhalf fall=1 td=$&start
  meas tran rwl_on when v(xmem.xper.rwl)=$&vhalf rise=1 td=$&start
  meas tran rbl_trip when v(xmem.xper.rbl)=$&vhalf fall=1 td=$&start
  meas tran wlen_off when v(xmem.xper.wlen)=$&vhalf fall=1 td=$&start
  meas tran pre_off when v(xmem.pre_b)=$&vhalf fall=1 td=$&start
  meas tran sae_on when v(xmem.sae)=$&vhalf rise=1 td=$&start
  meas tran sae_off when v(xmem.sae)=$&vhalf fall=1 td=$&start
  meas tran sae_edge trig v(xmem.sae) val=$&v10 rise=1 td=$&start targ v(xmem.sae) val=$&v90 rise=1 td=$&start
  meas tran sae_fall_edge trig v(xmem.sae) val=$&v90 fall=1 td=$&start targ v(xmem.sae) val=$&v10 fall=1 td=$&start
  meas tran iso_edge trig v(xmem.iso) val=$&v10 rise=1 td=$&start targ v(xmem.iso) val=$&v90 rise=1 td=$&start
  meas tran iso_fall_edge trig v(xmem.iso) val=$&v90 fall=1 td=$&start targ v(xmem.iso) val=$&v10 fall=1 td=$&start
  meas tran iso_up when v(xmem.iso)=$&v90 rise=1 td=$&start
  meas tran sae_leaves when v(xmem.sae)=$&v10 rise=1 td=$&start
  meas tran sae_down when v(xmem.sae)=$&v10 fall=1 td=$&start
  meas tran iso_leaves when v(xmem.iso)=$&v90 fall=1 td=$&start
  meas tran bl_at find v(xmem.bl15) at=$&sae_on
  meas tran rbl_at_close find v(xmem.xper.rbl) at=$&wl_off
  meas tran blb_at find v(xmem.blb15) at=$&sae_on
  meas tran bl_min min v(xmem.bl15) from=$&start to=$&sae_off
  meas tran blb_min min v(xmem.blb15) from=$&start to=$&sae_off
  meas tran q_at trig v(xmem.wl$&row) val=$&vhalf rise=1 td=$&start targ v(q15) val=$&vhalf cross=1 td=$&start
  let split = 1e3 * abs(bl_at - blb_at)
  let f = 1e9 * (rbl_trip - wl_on)
  echo "wl_to_rbl_half_ns_read$read = $&f"
* The replica bitline is the kill: its fall through VDD/2 ends the read wordline at the enable gate.
  let f = 1e9 * (wlen_off - rbl_trip)
  echo "kill_to_wlen_fall_ns_read$read = $&f"
  echo "rbl_at_wordline_off_v_read$read = $&rbl_at_close"
  let f = 1e9 * (pre_off - sae_off)
  echo "sae_off_to_precharge_ns_read$read = $&f"
  let f = 1e9 * (sae_on - wl_on)
  echo "wl_to_sae_ns_read$read = $&f"
  let f = 1e9 * (rwl_on - wl_on)
  echo "wl_to_rwl_ns_read$read = $&f"
  let f = 1e9 * (wl_off - sae_on)
  echo "sae_to_wl_off_ns_read$read = $&f"
  let f = 1e9 * (wl_off - wl_on)
  echo "wordline_ns_read$read = $&f"
  let f = 1e9 * sae_edge
  echo "sae_edge_ns_read$read = $&f"
  let f = 1e9 * iso_edge
  echo "iso_edge_ns_read$read = $&f"
  let f = 1e9 * sae_fall_edge
  echo "sae_fall_edge_ns_read$read = $&f"
  let f = 1e9 * iso_fall_edge
  echo "iso_fall_edge_ns_read$read = $&f"
* ISO at 90% ahead of SAE at 10%, on the way up and, reversed, on the way down
  let f = 1e9 * (sae_leaves - iso_up)
  echo "iso_lead_ns_read$read = $&f"
  let f = 1e9 * (iso_leaves - sae_down)
  echo "iso_lag_ns_read$read = $&f"
  let f = 1e9 * (sae_off - start)
  echo "clk_to_sae_off_ns_read$read = $&f"
  echo "split_mv_read$read = $&split"
  let f = min(bl_min, blb_min)
  echo "bitline_min_v_read$read = $&f"
  let f = 1e3 * (min(bl_at, blb_at) - f)
  echo "bitline_fall_after_sae_mv_read$read = $&f"
  let f = 1e9 * q_at
  echo "read_ns_read$read = $&f"
end

* SUPPLY CHARGE OVER THE TWO READS
meas tran qseq integ i(vseq) from=$&read0 to=$&read1
meas tran qdec integ i(vdec) from=$&read0 to=$&read1
meas tran qcol integ i(vcol) from=$&read0 to=$&read1
let f = -1e12 * qseq * vhalf * 2
echo "read_energy_seq_pj = $&f"
let f = -1e12 * qdec * vhalf * 2
echo "read_energy_dec_pj = $&f"
let f = -1e12 * qcol * vhalf * 2
echo "read_energy_col_pj = $&f"
.endc
.end
