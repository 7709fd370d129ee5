* lewsc model parameters: OTA at both bias settings, switch resistance, unit capacitor
* benches/model.py puts the corner's models and cells ahead of this deck.

vdd vdd 0 {vdd}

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

* bias at fsel = 0 until the last block runs
vfs fs 0 0
vfsb fsb 0 {vdd}
xbias vdd 0 iref en pre preb vbp vbpc vbnc vbn vcmi fs fsb lewsc_bias
xdut vdd 0 inp inn outp outn vocm vbp vbpc vbnc vbn cm cm phi1 phi1b phi2 phi2b pre preb lewsc_ota

* The inductor servo holds the differential output at target at DC, so a sweep of target gives
* the input that each output needs. AC and noise see an open loop.
vin inp vcmi dc 0 ac 1
linn inn servo 1e12
cinn inn inn_ac 1
vinn inn_ac vcmi dc 0 ac 0
vtarget target 0 0
bservo servo 0 v = v(vcmi) + (v(outp) - v(outn)) - v(target)
* output shorts for the input capacitance, open until then
coutp outp 0 1e-18
coutn outn 0 1e-18
lcm cm cmservo 1e12
bcm cmservo 0 v = max(0, min({vdd}, v(vbn) + 20*(1 - v(force))*((v(outp) + v(outn))/2 - v(vocm))))

* Current limits: force = 1 ties each output to vocm through 1 kohm and holds the CMFB gate at vbn,
* so an overdriven input shows the largest current that each output sources and sinks. At force = 0
* both terms vanish.
vforce force 0 0
bforcep outp 0 i = v(force)*(v(outp) - v(vocm))/1k
bforcen outn 0 i = v(force)*(v(outn) - v(vocm))/1k

* output drive for the output capacitance
iacp 0 outp dc 0 ac 0
iacn 0 outn dc 0 ac 0

* one unit capacitor, and a transmission gate held on
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=10e-6 l=10e-6
vswitch swa 0 0.6
vswitchb swb swa 10m
xswitch swa swb vdd 0 vdd 0 lewsc_tgate

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=9

* OTA input against its differential output
dc vtarget -0.45 0.45 0.005
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let vcm = (v(outp) + v(outn))/2
wrdata model_ota_dc.txt vod vid vcm

* input-referred noise density
op
echo "vcmi = $&v(vcmi)" > model_blocks.values
noise v(outp,outn) vin dec 20 10 10meg 1
setplot noise1
wrdata model_ota_noise.txt inoise_spectrum
setplot op1

* Input capacitance of each side, driven in antiphase with the outputs shorted for AC, since in
* the filter they hold and the inputs move. Open, the output would reach the input through the
* coupling capacitance multiplied by the open-loop gain.
alter coutp = 1
alter coutn = 1
alter vinn acmag = 1
alter vinn acphase = 180
ac lin 1 100k 100k
let input_f = imag(-i(vin))/(2*pi*100k)
let unit_f = imag(-i(vunit))/(2*pi*100k)
echo "input_f = $&input_f" >> model_blocks.values
echo "unit_f = $&unit_f" >> model_blocks.values

* switch on-resistance over the swing
dc vswitch 0.2 1.0 0.01
let ron_ohm = 10m / (-i(vswitchb))
wrdata model_switch.txt ron_ohm

* Transconductance from the same drive with the outputs shorted, as a differential current for a
* differential input of 2 V
ac lin 1 100k 100k
let gm_s = mag(v(outp) - v(outn))*2*pi*100k/2
echo "gm_fs0 = $&gm_s" >> model_blocks.values

* output capacitance per side, driven in antiphase with the inputs held
alter coutp = 1e-18
alter coutn = 1e-18
alter vin acmag = 0
alter vinn acmag = 0
alter vinn acphase = 0
alter iacp acmag = 1
alter iacn acmag = 1
alter iacn acphase = 180
ac lin 1 100k 100k
let output_f = imag(1/v(outp))/(2*pi*100k)
echo "output_f_fs0 = $&output_f" >> model_blocks.values
alter iacp acmag = 0
alter iacn acmag = 0
alter iacn acphase = 0
alter vin acmag = 1

* current limits, with the input overdriven both ways
alter vforce dc = 1
alter vin dc = 0.25
op
let outp_a = (v(outp) - v(vocm))/1k
let outn_a = (v(outn) - v(vocm))/1k
echo "rising_p_fs0 = $&outp_a" >> model_blocks.values
echo "rising_n_fs0 = $&outn_a" >> model_blocks.values
alter vin dc = -0.25
op
let outp_a = (v(outp) - v(vocm))/1k
let outn_a = (v(outn) - v(vocm))/1k
echo "falling_p_fs0 = $&outp_a" >> model_blocks.values
echo "falling_n_fs0 = $&outn_a" >> model_blocks.values
alter vforce dc = 0
alter vin dc = 0

* The same at fsel = 1, where lewsc_bias raises the OTA's currents
let supply = v(vdd)
alter vfs dc = $&supply
alter vfsb dc = 0
dc vtarget -0.45 0.45 0.005
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let vcm = (v(outp) + v(outn))/2
wrdata model_ota_dc_fs1.txt vod vid vcm

op
echo "vcmi_fs1 = $&v(vcmi)" >> model_blocks.values
noise v(outp,outn) vin dec 20 10 10meg 1
setplot previous
wrdata model_ota_noise_fs1.txt inoise_spectrum

alter coutp = 1
alter coutn = 1
alter vinn acmag = 1
alter vinn acphase = 180
ac lin 1 100k 100k
let input_f = imag(-i(vin))/(2*pi*100k)
let gm_s = mag(v(outp) - v(outn))*2*pi*100k/2
echo "input_f_fs1 = $&input_f" >> model_blocks.values
echo "gm_fs1 = $&gm_s" >> model_blocks.values

alter coutp = 1e-18
alter coutn = 1e-18
alter vin acmag = 0
alter vinn acmag = 0
alter vinn acphase = 0
alter iacp acmag = 1
alter iacn acmag = 1
alter iacn acphase = 180
ac lin 1 100k 100k
let output_f = imag(1/v(outp))/(2*pi*100k)
echo "output_f_fs1 = $&output_f" >> model_blocks.values

alter vforce dc = 1
alter vin dc = 0.25
op
let outp_a = (v(outp) - v(vocm))/1k
let outn_a = (v(outn) - v(vocm))/1k
echo "rising_p_fs1 = $&outp_a" >> model_blocks.values
echo "rising_n_fs1 = $&outn_a" >> model_blocks.values
alter vin dc = -0.25
op
let outp_a = (v(outp) - v(vocm))/1k
let outn_a = (v(outn) - v(vocm))/1k
echo "falling_p_fs1 = $&outp_a" >> model_blocks.values
echo "falling_n_fs1 = $&outn_a" >> model_blocks.values

rusage time
.endc
.end
