* lewsc wake: power-down with clock and input running, then enable
.include filter.inc
.include ../build/flow/lewsc_sequencer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include fixture.inc

.param vdd=1.2 dvdd=1.2
.param t_en=10u t_stop=40u final=5u amplitude=0.15 f1=25k
.csparam vdd={vdd}
.csparam t_en={t_en}
.csparam t_stop={t_stop}
.csparam final={final}
.csparam amplitude={amplitude}

* input running through power-down and wake
bdiff diff 0 v = amplitude*sin(2*pi*f1*time)
esigp sigp 0 value = {0.6 + 0.5*v(diff)}
esign sign 0 value = {0.6 - 0.5*v(diff)}
ven en_drive 0 pwl(0 0 {t_en - 1n} 0 {t_en + 1n} {vdd})
vtest test_drive 0 0
vfsel fsel_drive 0 0

* The routed sequencer (make flow) on the kit's cells on dvdd, with clk running and held in reset,
* so its leakage and its clock gate's current count in powerdown_ua.
vdvdd dvdd 0 {dvdd}
vrst rst_drive 0 0
rrst rst_drive rst_n 1k
rseqen en_drive seq_en 1k
rseqtest test_drive seq_test 1k
vn n_drive 0 0
rn n_drive n_pins 1k
xseq clk rst_n seq_en seq_test n_pins n_pins n_pins n_pins n_pins n_pins n_pins n_pins
+ pol_drive dvdd 0 lewsc_sequencer

* Bias currents: every MOS that draws from vdd in each OTA and in lewsc_bias, found by its nets in
* this run's netlist, since an extracted OTA has other device names (ngspice's .probe reaches
* only top-level instances).
.save v(outp) v(outn) v(vocm) v(xdut.vcmi) v(xdut.pre) i(vvdd) i(vdvdd)
.tran 10n {t_stop} 0 50n

.control
set ota1 = ( `python3 $ROOT/benches/roles.py supply run.sp xdut.xbq.xota1 vdd` )
set ota2 = ( `python3 $ROOT/benches/roles.py supply run.sp xdut.xbq.xota2 vdd` )
set bias = ( `python3 $ROOT/benches/roles.py supply run.sp xdut.xbias vdd` )
foreach device $ota1 $ota2 $bias
  save @{$device}[ids]
end
run
let i_vdd = -i(vvdd)
let i_dvdd = -i(vdvdd)
let i_ota1 = 0
foreach device $ota1
  let i_ota1 = i_ota1 + abs(@{$device}[ids])
end
let i_ota2 = 0
foreach device $ota2
  let i_ota2 = i_ota2 + abs(@{$device}[ids])
end
let i_bias = 0
foreach device $bias
  let i_bias = i_bias + abs(@{$device}[ids])
end
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake.txt v(outp) v(outn) v(vocm) v(xdut.vcmi) v(xdut.pre) i_vdd i_dvdd i_ota1 i_ota2 i_bias

* measurement windows for the post script: power-down and active averages over whole periods
let pd_from = 1u
let pd_to = t_en - 1u
let active_from = t_stop - final
let input_pp = 2*amplitude
echo "clock_period = 1e-6" > wake.times
echo "sample_offset = -2e-9" >> wake.times
echo "en_rise = $&t_en" >> wake.times
echo "supply = $&vdd" >> wake.times
echo "pd_from = $&pd_from" >> wake.times
echo "pd_to = $&pd_to" >> wake.times
echo "active_from = $&active_from" >> wake.times
echo "active_to = $&t_stop" >> wake.times
echo "final_from = $&active_from" >> wake.times
echo "input_pp = $&input_pp" >> wake.times

* analysis CPU time, which the CI summary adds up
rusage time
.endc
.end
