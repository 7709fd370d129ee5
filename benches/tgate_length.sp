* lewsc tgate_length: threshold against channel length of the switch devices
.param vdd=1.2 length=0.13u
vvdd vdd 0 {vdd}
vdn dn 0 50m
vgn gn 0 0
xn dn gn 0 0 sg13_lv_nmos w=1u l={length} ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vdp dp 0 {vdd - 50m}
vgp vdd gp 0
xp dp gp vdd vdd sg13_lv_pmos w=1u l={length} ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Constant-current threshold at 100 nA times W/L with 50 mV across the channel (PMOS: source-gate voltage)
.control
foreach size 130n 200n 300n 500n 1000n 2000n 4000n
  alterparam length = $size
  reset
  let current = 1e-7*1u/$size
  dc vgn 0 1 2m
  meas dc vthn_$size when i(vdn)=-current
  dc vgp 0 1 2m
  meas dc vthp_$size when i(vdp)=current
end

* analysis CPU time, which the CI summary adds up
rusage time
.endc
.end
