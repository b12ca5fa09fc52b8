* stand-in for signoff's model header
.temp 25
.param vdd=1.8
