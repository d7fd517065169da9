finassist array: checkerboard and inverse written to every row and read back, 50 MHz
.param vdd=1.8
.include ../cells/sram16x16.sp
.include stimulus/array.sp
.include macro_harness.sp
.csparam period=20e-9 first=10e-9 vhalf={vdd/2}

* A 1 ns maximum step gave the same counts and a read split within 3 mV of a 100 ps step at
* ss_cold 1.4 V, in 18 minutes against 21.
.tran 20p {stop_time} 0 1n

.include array_checks.sp
.end
