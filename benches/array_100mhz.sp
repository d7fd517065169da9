finassist array_100mhz: checkerboard and inverse written to every row and read back, 100 MHz
.param vdd=1.8
.include ../cells/sram16x16.sp
.include stimulus/array_100mhz.sp
.include macro_harness.sp
.csparam period=10e-9 first=10e-9 vhalf={vdd/2}

.tran 20p {stop_time} 0 1n

.include array_checks.sp
.end
