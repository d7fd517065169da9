finassist read access: a word and its inverse read from rows 0 and 15, every bit timed
.param vdd=1.4
.include ../cells/sram16x16.sp
.include stimulus/access.sp
.include macro_harness.sp
.csparam vhalf={vdd/2} row0_read={edge3} row15_read={edge4}

.tran 20p {stop_time} 0 50p

.control
save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xmem.wl0 xmem.wl15
run

* WORDLINE TO Q
* Rows 0 and 15 hold a word and its inverse, so every Q toggles on both reads.
let read_ns = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran first trig v(xmem.wl0) val=$&vhalf rise=1 td=$&row0_read targ v(q$bit) val=$&vhalf cross=1 td=$&row0_read
  meas tran second trig v(xmem.wl15) val=$&vhalf rise=1 td=$&row15_read targ v(q$bit) val=$&vhalf cross=1 td=$&row15_read
  let slower = 1e9 * max(first, second)
  echo "read_ns_bit$bit = $&slower"
  let read_ns = max(read_ns, slower)
end
echo "read_ns = $&read_ns"
.endc
.end
