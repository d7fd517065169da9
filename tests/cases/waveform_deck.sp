bench deck as run, with the corner's definitions last
.param vdd=1.8
.temp 27
.tran 20p 10n
.param vdd=1.4
.temp -40
.end
