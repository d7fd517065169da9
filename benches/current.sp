finassist supply current: alternating write and read at 100 MHz, each block on its own supply
.param vdd=1.8
.include ../cells/sram16x16.sp
.include stimulus/current.sp
.include macro_harness.sp
.csparam vhalf={vdd/2} period=10e-9 assisted={edge2} unassisted={edge12} unassisted_end={edge21 + 10e-9}

.tran 20p {stop_time} 0 50p

.control
save i(vseq) i(vdec) i(vcol) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
run

* AVERAGE OVER TEN ACCESSES
* Accesses 0 and 1 leave reset and are not counted. Accesses 2 to 11 are assisted, 12 to 21 not.
meas tran seq_a avg i(vseq) from=$&assisted to=$&unassisted
meas tran dec_a avg i(vdec) from=$&assisted to=$&unassisted
meas tran col_a avg i(vcol) from=$&assisted to=$&unassisted
meas tran seq_u avg i(vseq) from=$&unassisted to=$&unassisted_end
meas tran dec_u avg i(vdec) from=$&unassisted to=$&unassisted_end
meas tran col_u avg i(vcol) from=$&unassisted to=$&unassisted_end
let idd_seq_ma = -1e3 * seq_a
let idd_dec_ma = -1e3 * dec_a
let idd_col_ma = -1e3 * col_a
let idd_ma = idd_seq_ma + idd_dec_ma + idd_col_ma
let idd_unassisted_ma = -1e3 * (seq_u + dec_u + col_u)
let idd_unassisted_col_ma = -1e3 * col_u
echo "idd_seq_ma = $&idd_seq_ma"
echo "idd_dec_ma = $&idd_dec_ma"
echo "idd_col_ma = $&idd_col_ma"
echo "idd_ma = $&idd_ma"
echo "idd_unassisted_ma = $&idd_unassisted_ma"
echo "idd_unassisted_col_ma = $&idd_unassisted_col_ma"

* READ DATA
* Each odd access reads the word that the access before it wrote: A5A5 for the first pair, then
* inverted from one pair to the next. Q is sampled late in the read period.
compose word values 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1
let read_errors = 0
foreach read 1 3 5 7 9 11 13 15 17 19 21
  let sample = 10e-9 + ($read + 0.9) * period
  let inverted = floor(($read - 1) / 2) - 2 * floor(($read - 1) / 4)
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let want = abs(word[$bit] - inverted)
    meas tran qread find v(q$bit) at=$&sample
    if (qread gt vhalf) ne want
      let read_errors = read_errors + 1
    end
  end
end
echo "read_errors = $&read_errors"
.endc
.end
