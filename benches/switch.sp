* lewsc switch: transmission-gate on-resistance over the signal swing
.include ../build/xschem/lewsc_tgate.spice

.param vdd=1.2
vvdd vdd 0 {vdd}
va a 0 0.6
vb b a 10m
xsw a b vdd 0 vdd 0 lewsc_tgate

.control
dc va 0.42 0.78 0.005
let ron_kohm = 10m / (-i(vb)) / 1k
meas dc ron_max_kohm max ron_kohm
meas dc ron_mid_kohm find ron_kohm at=0.6
dc va 0.3 0.4 0.01
let ron_kohm = 10m / (-i(vb)) / 1k
meas dc ron_vcmi_kohm find ron_kohm at=0.35

* analysis CPU time, which the CI summary adds up
rusage time
.endc
.end
