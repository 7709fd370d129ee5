* lewsc_ota noise at 10 kHz, biased by lewsc_bias, with per-device shares
.include ../build/xschem/lewsc_tgate.spice
.include ../build/xschem/lewsc_ota.spice
.include ../build/xschem/lewsc_bias.spice

.param vdd=1.2
vdd vdd 0 {vdd}
vota vdd vdd_ota 0
vbiasi vdd vdd_bias 0

* bench reference: kit NMOS mirror fed by an ideal current from its own supply
vbench bench 0 {vdd}
iref0 bench rd 5u
xmr1 rd rd 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr2 iref rd 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* running, no precharge, CMFB in its phi1 state
ven en 0 {vdd}
vpre pre 0 0
vpreb preb 0 {vdd}
vph1 phi1 0 {vdd}
vph1b phi1b 0 0
vph2 phi2 0 0
vph2b phi2b 0 {vdd}
vvocm vocm0 0 0.6
rvocm vocm0 vocm 1k

xbias vdd_bias 0 iref en pre preb vbp vbpc vbnc vbn vcmi 0 vdd_bias lewsc_bias
xdut vdd_ota 0 inp inn outp outn vocm vbp vbpc vbnc vbn cm cm phi1 phi1b phi2 phi2b pre preb lewsc_ota

* input on inp against vcmi; inn is held at vcmi for AC and servoed at DC through a huge inductor,
* so the output offset is nulled while the loop stays open at 10 kHz
vin inp vcmi dc 0 ac 1
linn inn servo 1e12
cinn inn vcmi 1
bservo servo 0 v = v(vcmi) + (v(outp) - v(outn))

* common mode: cms and cmg tied as in the filter, DC servo through a huge inductor
lcm cm cmservo 1e12
bcm cmservo 0 v = max(0, min({vdd}, v(vbn) + 20*((v(outp) + v(outn))/2 - v(vocm))))

.control
set noaskquit
set pair = ( `python3 $ROOT/benches/roles.py gate run.sp xdut inp` )
op
let gm_us = 0
foreach device $pair
  let gm_us = gm_us + @{$device}[gm]*1e6
end
let ota_power_uw = i(vota)*v(vdd)*1e6
let bias_power_uw = i(vbiasi)*v(vdd)*1e6
echo "gm_us = $&gm_us"
echo "ota_power_uw = $&ota_power_uw"
echo "bias_power_uw = $&bias_power_uw"
echo "vcmi_v = $&v(vcmi)"

* The servo holds the output at zero, so the input it needs is the input-referred offset.
let offset_mv = (v(inp) - v(inn))*1e3
echo "offset_mv = $&offset_mv"

* every device's noise at 10 kHz, for post.py to group by role
noise v(outp,outn) vin lin 1 10k 10k 1
setplot noise1
let inoise_nv = inoise_spectrum*1e9
echo "inoise_nv = $&inoise_nv"
set noisy = ( `python3 $ROOT/benches/roles.py noisy run.sp xdut` `python3 $ROOT/benches/roles.py noisy run.sp xbias` )
echo "onoise_spectrum = $&onoise_spectrum" > otanoise.noise
foreach vector $noisy n.xmr1.nsg13_lv_nmos n.xmr2.nsg13_lv_nmos rvocm
  let density = onoise_{$vector}
  echo "onoise_$vector = $&density" >> otanoise.noise
end

* analysis CPU time, which the CI summary adds up
rusage time
.endc
.end
