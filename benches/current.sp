finassist supply current: alternating write and read at 100 MHz, each block on its own supply
.param vdd=1.8
.include ../cells/sram16x16.sp
.include stimulus/current.sp
.include macro_harness.sp

.tran 20p {stop_time} 0 50p

* AVERAGE OVER TEN ACCESSES
* The first two accesses leave reset and are not counted.
.meas tran seq_a avg i(Vseq) from={edge2} to={edge2 + 100n}
.meas tran dec_a avg i(Vdec) from={edge2} to={edge2 + 100n}
.meas tran col_a avg i(Vcol) from={edge2} to={edge2 + 100n}
.meas tran idd_seq_ma param='-1e3 * seq_a'
.meas tran idd_dec_ma param='-1e3 * dec_a'
.meas tran idd_col_ma param='-1e3 * col_a'
.meas tran idd_ma param='idd_seq_ma + idd_dec_ma + idd_col_ma'
.end
