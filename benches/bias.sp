* lewsc_bias lines, vcmi ripple, power-down current, wake with pre, and both fs settings
.include ../build/xschem/lewsc_tgate.spice
.include ../build/xschem/lewsc_ota.spice
.include ../build/xschem/lewsc_bias.spice

.param vdd=1.2
vdd vdd 0 {vdd}
vbiasi vdd vdd_cells 0

* bench reference: kit NMOS mirror fed by an ideal current, always on
vbench bench 0 {vdd}
iref0 bench rd 5u
xmr1 rd rd 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr2 iref rd 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down until 10 us, pre from 12 us to 16 us, clock running from 12 us as in the clock generator;
* a second power-down from 96 us to 100 us, then a wake with fs high, whose pre runs from 102 us to 106 us
ven en0 0 pwl(0 0 10u 0 10.002u {vdd} 96u {vdd} 96.002u 0 100u 0 100.002u {vdd})
ren en0 en 1k
vpre pre0 0 pwl(0 0 12u 0 12.002u {vdd} 16u {vdd} 16.002u 0 102u 0 102.002u {vdd} 106u {vdd} 106.002u 0)
rpre pre0 pre 1k
vpreb preb0 0 pwl(0 {vdd} 12u {vdd} 12.002u 0 16u 0 16.002u {vdd} 102u {vdd} 102.002u 0 106u 0 106.002u {vdd})
rpreb preb0 preb 1k
vph1 ph10 0 pulse(0 {vdd} 12.010u 2n 2n 476n 1u)
rph1 ph10 ph1 1k
vph1b ph1b0 0 pulse({vdd} 0 12.010u 2n 2n 476n 1u)
rph1b ph1b0 ph1b 1k
vph2 ph20 0 pulse(0 {vdd} 12.510u 2n 2n 476n 1u)
rph2 ph20 ph2 1k
vph2b ph2b0 0 pulse({vdd} 0 12.510u 2n 2n 476n 1u)
rph2b ph2b0 ph2b 1k
vvocm vocm0 0 0.6
rvocm vocm0 vocm 1k

* fs low through power-down and wake, high from 41 us, low again from 71 us, high from the second pre
vfs fs0 0 pwl(0 0 41u 0 41.002u {vdd} 71u {vdd} 71.002u 0 102u 0 102.002u {vdd})
rfs fs0 fs 1k
vfsb fsb0 0 pwl(0 {vdd} 41u {vdd} 41.002u 0 71u 0 71.002u {vdd} 102u {vdd} 102.002u 0)
rfsb fsb0 fsb 1k

xbias vdd_cells 0 iref en pre preb vbp vbpc vbnc vbn vcmi fs fsb lewsc_bias

* two OTAs on the lines, outputs held near vocm by bench resistors
xota1 vdd_cells 0 vcmi vcmi o1p o1n vocm vbp vbpc vbnc vbn cm1 cm1 ph1 ph1b ph2 ph2b pre preb lewsc_ota
xota2 vdd_cells 0 vcmi vcmi o2p o2n vocm vbp vbpc vbnc vbn cm2 cm2 ph1 ph1b ph2 ph2b pre preb lewsc_ota
rl1p o1p vocm 100k
rl1n o1n vocm 100k
rl2p o2p vocm 100k
rl2n o2n vocm 100k

* virtual-ground-side branch load on vcmi: right plates on vcmi while the left plates sample
* a differential signal, then on the amplifier inputs (a bench node near vcmi)
* the amplifier inputs follow vcmi on average, as their common mode does in the filter
evg vgcopy 0 vcmi 0 1
rvg vgcopy vg 100k
cvg vg 0 10p
vsp sp0 0 0.75
rsp sp0 sp 1k
vsn sn0 0 0.45
rsn sn0 sn 1k
.subckt branch top bot vcmi vg sig vocm ck ckb tk tkb vdd vss units=4
xtop1 top vcmi ck ckb vdd vss lewsc_tgate
xtop2 top vg tk tkb vdd vss lewsc_tgate
xbot1 bot sig ck ckb vdd vss lewsc_tgate
xbot2 bot vocm tk tkb vdd vss lewsc_tgate
c1 top bot {units*150f}
.ends
* integrator 1 branches sample on phi1, integrator 2 branches on phi2
xk1p t1 b1 vcmi vg sp vocm ph1 ph1b ph2 ph2b vdd_cells 0 branch units=4
xk1n t2 b2 vcmi vg sn vocm ph1 ph1b ph2 ph2b vdd_cells 0 branch units=4
xk4p t3 b3 vcmi vg sn vocm ph1 ph1b ph2 ph2b vdd_cells 0 branch units=4
xk4n t4 b4 vcmi vg sp vocm ph1 ph1b ph2 ph2b vdd_cells 0 branch units=4
xcup t5 b5 vcmi vg vocm vocm ph1 ph1b ph2 ph2b vdd_cells 0 branch units=1
xcun t6 b6 vcmi vg vocm vocm ph1 ph1b ph2 ph2b vdd_cells 0 branch units=1
xk5p t7 b7 vcmi vg sp vocm ph2 ph2b ph1 ph1b vdd_cells 0 branch units=6
xk5n t8 b8 vcmi vg sn vocm ph2 ph2b ph1 ph1b vdd_cells 0 branch units=6
xk6p t9 b9 vcmi vg sn vocm ph2 ph2b ph1 ph1b vdd_cells 0 branch units=6
xk6n t10 b10 vcmi vg sp vocm ph2 ph2b ph1 ph1b vdd_cells 0 branch units=6

* Charger banks, whose right plates add 26 pF to vcmi while fs is high. Their gates take the phases
* only while fs is high; with fs low both plates are parked on vocm, as in the filter, so each bank
* brings its parked charge to vcmi when fs rises.
.subckt bank top bot vcmi vg sig vocm ck ckb tk tkb park parkb vdd vss units=11
xbranch top bot vcmi vg sig vocm ck ckb tk tkb vdd vss branch units={units}
xtop top vocm park parkb vdd vss lewsc_tgate
xbot bot vocm park parkb vdd vss lewsc_tgate
.ends
bph1f ph1f 0 v = v(ph1)*v(fs)/{vdd}
bph1fb ph1fb 0 v = {vdd} - v(ph1f)
bph2f ph2f 0 v = v(ph2)*v(fs)/{vdd}
bph2fb ph2fb 0 v = {vdd} - v(ph2f)
xb1p t11 b11 vcmi vg sp vocm ph1f ph1fb ph2f ph2fb fsb fs vdd_cells 0 bank units=11
xb1n t12 b12 vcmi vg sn vocm ph1f ph1fb ph2f ph2fb fsb fs vdd_cells 0 bank units=11
xb4p t13 b13 vcmi vg sn vocm ph1f ph1fb ph2f ph2fb fsb fs vdd_cells 0 bank units=11
xb4n t14 b14 vcmi vg sp vocm ph1f ph1fb ph2f ph2fb fsb fs vdd_cells 0 bank units=11
xb5p t15 b15 vcmi vg sp vocm ph2f ph2fb ph1f ph1fb fsb fs vdd_cells 0 bank units=33
xb5n t16 b16 vcmi vg sn vocm ph2f ph2fb ph1f ph1fb fsb fs vdd_cells 0 bank units=33
xb6p t17 b17 vcmi vg sn vocm ph2f ph2fb ph1f ph1fb fsb fs vdd_cells 0 bank units=33
xb6n t18 b18 vcmi vg sp vocm ph2f ph2fb ph1f ph1fb fsb fs vdd_cells 0 bank units=33

.control
set noaskquit
save vdd vcmi vbp vbpc vbnc vbn iref vbiasi#branch
save @n.xbias.xmpn.nsg13_lv_pmos[ids]
tran 5n 125u
let isupply = i(vbiasi)

* power-down current, averaged over the last 4 us of power-down
meas tran pd_a avg isupply from=5u to=9u
let powerdown_ua = pd_a*1e6
echo "powerdown_ua = $&powerdown_ua"
meas tran iref_pd find v(iref) at=9u
echo "iref_pd_v = $&iref_pd"

* active supply of bias and both OTAs over whole clock periods, fs low then high
meas tran act_a avg isupply from=30.01u to=40.01u
let active_uw = act_a*v(vdd)[0]*1e6
echo "active_uw = $&active_uw"
meas tran act_fs_a avg isupply from=60.01u to=70.01u
let active_fs_uw = act_fs_a*v(vdd)[0]*1e6
echo "active_fs_uw = $&active_fs_uw"

* lines at the end of pre against their settled values
foreach line vbp vbpc vbnc vbn vcmi
  meas tran pre_end find v($line) at=15.99u
  meas tran settled avg v($line) from=36u to=40u
  let error_mv = 1000*(pre_end - settled)
  echo "$line = $&settled V, error at end of pre $&error_mv mV"
end
meas tran vcmi_final avg v(vcmi) from=36u to=40u
echo "vcmi_v = $&vcmi_final"
meas tran vcmi_high max v(vcmi) from=36u to=40u
meas tran vcmi_low min v(vcmi) from=36u to=40u
let ripple_mv = 1000*(vcmi_high - vcmi_low)
echo "vcmi_ripple_mv = $&ripple_mv"

* Lines with fs high, and the time each takes after fs rises (41 us) and falls (71 us) until every
* clock-period average that follows is within 1 mV of the settled value. Periods start 10 ns after
* each rising clock edge, so the time has a resolution of 1 us.
foreach line vbp vbpc vbnc vbn vcmi
  meas tran low avg v($line) from=36u to=40u
  meas tran high avg v($line) from=66.01u to=70.01u
  meas tran back avg v($line) from=91.01u to=95.01u
  let shift_mv = 1000*(high - low)
  let return_mv = 1000*(back - low)
  echo "$line fs high = $&high V, shift $&shift_mv mV, back within $&return_mv mV"
  set rise = 0
  set fall = 0
  foreach period 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
    let start = 41.01e-6 + $period*1e-6
    let stop = start + 1e-6
    meas tran part avg v($line) from=$&start to=$&stop
    if abs(part - high) > 1e-3
      let rise = $period + 1.01
      set rise = $&rise
    end
    let start = 71.01e-6 + $period*1e-6
    let stop = start + 1e-6
    meas tran part avg v($line) from=$&start to=$&stop
    if abs(part - back) > 1e-3
      let fall = $period + 1.01
      set fall = $&fall
    end
  end
  echo "$line settles in $rise us after fs rises, $fall us after fs falls"
end

* wake with fs high: lines at the end of the second pre against their settled values
foreach line vbp vbpc vbnc vbn vcmi
  meas tran pre_end find v($line) at=105.99u
  meas tran settled avg v($line) from=121.01u to=125u
  let error_mv = 1000*(pre_end - settled)
  echo "$line wake with fs high: $&settled V, error at end of pre $&error_mv mV"
end
meas tran pd_fs_a avg isupply from=97u to=99u
let powerdown_after_fs_ua = pd_fs_a*1e6
echo "powerdown_after_fs_ua = $&powerdown_after_fs_ua"

* OTA currents from the replica MPN (2.125 units, always on): an output branch is 4 units, a sink side 8 times MPN
meas tran mpn_low avg @n.xbias.xmpn.nsg13_lv_pmos[ids] from=36u to=40u
meas tran mpn_high avg @n.xbias.xmpn.nsg13_lv_pmos[ids] from=66u to=70u
let branch_ua = 1e6*mpn_low*4/2.125
let sink_ua = 8e6*mpn_low
let branch_fs_ua = 1e6*mpn_high*4/2.125
let sink_fs_ua = 8e6*mpn_high
echo "branch_ua = $&branch_ua"
echo "sink_ua = $&sink_ua"
echo "branch_fs_ua = $&branch_fs_ua"
echo "sink_fs_ua = $&sink_fs_ua"

* analysis CPU time, which the CI summary adds up
rusage time
.endc
.end
