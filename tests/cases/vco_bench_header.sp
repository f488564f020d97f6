* oscillator bench header stand-in
.param vdd=1.8
