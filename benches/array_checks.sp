.control
save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
save xmem.wl0 xmem.wl1 xmem.wl2 xmem.wl3 xmem.wl4 xmem.wl5 xmem.wl6 xmem.wl7
save xmem.wl8 xmem.wl9 xmem.wl10 xmem.wl11 xmem.wl12 xmem.wl13 xmem.wl14 xmem.wl15
save xmem.sae xmem.iso xmem.pre_b xmem.bl15 xmem.blb15
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save xmem.xcol{$bit}.xcore.xcell{$row}.q
  end
end

* Bit 15 is the drawn column, simulated as its flat extracted netlist. Its cells' nodes are probed by
* their extracted names, because the probe names of a column inside the macro are not mapped.
save v(xmem.xcol15.xcore_xcell0_q)
save v(xmem.xcol15.xcore_xcell1_q)
save v(xmem.xcol15.xcore_xcell2_q)
save v(xmem.xcol15.xcore_xcell3_q)
save v(xmem.xcol15.xcore_xcell4_q)
save v(xmem.xcol15.xcore_xcell5_q)
save v(xmem.xcol15.xcore_xcell6_q)
save v(xmem.xcol15.xcore_xcell7_q)
save v(xmem.xcol15.xcore_xcell8_q)
save v(xmem.xcol15.xcore_xcell9_q)
save v(xmem.xcol15.xcore_xcell10_q)
save v(xmem.xcol15.xcore_xcell11_q)
save v(xmem.xcol15.xcore_xcell12_q)
save v(xmem.xcol15.xcore_xcell13_q)
save v(xmem.xcol15.xcore_xcell14_q)
save v(xmem.xcol15.xcore_xcell15_q)
run
let cell15_0 = v(xmem.xcol15.xcore_xcell0_q)
let cell15_1 = v(xmem.xcol15.xcore_xcell1_q)
let cell15_2 = v(xmem.xcol15.xcore_xcell2_q)
let cell15_3 = v(xmem.xcol15.xcore_xcell3_q)
let cell15_4 = v(xmem.xcol15.xcore_xcell4_q)
let cell15_5 = v(xmem.xcol15.xcore_xcell5_q)
let cell15_6 = v(xmem.xcol15.xcore_xcell6_q)
let cell15_7 = v(xmem.xcol15.xcore_xcell7_q)
let cell15_8 = v(xmem.xcol15.xcore_xcell8_q)
let cell15_9 = v(xmem.xcol15.xcore_xcell9_q)
let cell15_10 = v(xmem.xcol15.xcore_xcell10_q)
let cell15_11 = v(xmem.xcol15.xcore_xcell11_q)
let cell15_12 = v(xmem.xcol15.xcore_xcell12_q)
let cell15_13 = v(xmem.xcol15.xcore_xcell13_q)
let cell15_14 = v(xmem.xcol15.xcore_xcell14_q)
let cell15_15 = v(xmem.xcol15.xcore_xcell15_q)

* READ DATA
* Read access n of pass p is access 32p + 16 + n; Q is sampled late in that period.
let read_errors = 0
let stored_errors = 0
foreach pass 0 1
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let sample = first + ($pass * 32 + 16 + $row + 0.9) * period
    let written = first + ($pass * 32 + 16) * period - 0.5e-9
    foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let sum = $bit + $row + $pass
      let want = 1 - sum + 2 * floor(sum / 2)
      meas tran qread find v(q$bit) at=$&sample
      if (qread gt vhalf) ne want
        let read_errors = read_errors + 1
      end
      if $bit = 15
        meas tran qcell find cell15_$row at=$&written
      else
        meas tran qcell find v(xmem.xcol{$bit}.xcore.xcell{$row}.q) at=$&written
      end
      if (qcell gt vhalf) ne want
        let stored_errors = stored_errors + 1
      end
    end
  end
end

* WORDLINE PULSES
* Each row opens exactly four times: two writes and two reads. A wordline counts as open from 0.3 V,
* where its pass gates already start to leak a cell.
let extra_pulses = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let above = v(xmem.wl$row) gt 0.3
  let count = length(above)
  let rises = above[1,count-1] * (1 - above[0,count-2])
  let pulses = floor(mean(rises) * (count - 1) + 0.5)
  let extra_pulses = extra_pulses + abs(pulses - 4)
end

* READ SPLIT
* BL15 - BLB15 at each SAE rise through VDD/2. A read whose SAE edge is missing counts as no split.
let split_min = 10
let read = 1
while read le 32
  let sae_at = -1
  meas tran sae_at when v(xmem.sae)=$&vhalf rise=$&read
  if sae_at gt 0
    meas tran bl_at find v(xmem.bl15) at=$&sae_at
    meas tran blb_at find v(xmem.blb15) at=$&sae_at
    let split = 1e3 * abs(bl_at - blb_at)
  else
    let split = 0
  end
  echo "read_split_mv_$&read = $&split"
  let split_min = min(split_min * 1e3, split) / 1e3
  let read = read + 1
end
let read_split_mv = split_min * 1e3

* ISOLATION
* On each read, ISO at 90% of VDD ahead of SAE at 10%, and the fall of the high bitline of bit 15
* from the SAE rise to the start of the precharge. A read whose SAE or ISO edge is missing, or whose
* ISO is below 90% when SAE starts, counts as no lead. The precharge starts as PRE_B leaves 90% of
* VDD: by its 50% point the equaliser already pulls the high bitline towards the low one, by up to
* 30 mV at ff_hot with a 300 mV split.
let level_90 = 0.9 * 2 * vhalf
let sae_low = 0.1 * 2 * vhalf
let iso_lead_min = 1
let droop_max = 0
let read = 1
while read le 32
  let sae_start = -1
  let sae_at = -1
  let iso_at = -1
  let pre_at = -1
  meas tran sae_start when v(xmem.sae)=$&sae_low rise=$&read
  meas tran sae_at when v(xmem.sae)=$&vhalf rise=$&read
  if sae_start gt 0
    let window = sae_start - 5e-9
    meas tran iso_at when v(xmem.iso)=$&level_90 rise=last from=$&window to=$&sae_start
    meas tran iso_then find v(xmem.iso) at=$&sae_start
    if iso_at gt 0 and iso_then ge level_90
      let lead = sae_start - iso_at
    else
      let lead = -1e-9
    end
  else
    let lead = -1e-9
  end
  let iso_lead_min = min(iso_lead_min * 1e9, lead * 1e9) / 1e9
  if sae_at gt 0
    meas tran pre_at when v(xmem.pre_b)=$&level_90 fall=1 from=$&sae_at
  end
  if pre_at gt 0
    meas tran bl_at find v(xmem.bl15) at=$&sae_at
    meas tran blb_at find v(xmem.blb15) at=$&sae_at
    if bl_at gt blb_at
      meas tran high_least min v(xmem.bl15) from=$&sae_at to=$&pre_at
      let droop = bl_at - high_least
    else
      meas tran high_least min v(xmem.blb15) from=$&sae_at to=$&pre_at
      let droop = blb_at - high_least
    end
  else
    let droop = 2 * vhalf
  end
  let lead_ns = lead * 1e9
  let droop_mv = droop * 1e3
  echo "iso_lead_ns_$&read = $&lead_ns"
  echo "bitline_droop_mv_$&read = $&droop_mv"
  let droop_max = max(droop_max * 1e3, droop * 1e3) / 1e3
  let read = read + 1
end
let iso_lead_ns = iso_lead_min * 1e9
let bitline_droop_mv = droop_max * 1e3

* SAE PULSES
* SAE rises exactly once on each of the 32 reads and never on a write.
let above = v(xmem.sae) gt vhalf
let count = length(above)
let sae_pulses = floor(mean(above[1,count-1] * (1 - above[0,count-2])) * (count - 1) + 0.5)
let sae_extra_pulses = abs(sae_pulses - 32)

let bit_errors = read_errors + stored_errors
echo "read_errors = $&read_errors"
echo "stored_errors = $&stored_errors"
echo "wordline_extra_pulses = $&extra_pulses"
echo "bit_errors = $&bit_errors"
echo "read_split_mv = $&read_split_mv"
echo "sae_extra_pulses = $&sae_extra_pulses"
echo "iso_lead_ns = $&iso_lead_ns"
echo "bitline_droop_mv = $&bitline_droop_mv"
.endc
