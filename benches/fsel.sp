* lewsc fsel: the 100 kHz corner from the precharge, DC levels, mode toggles and tones
.include filter.inc
.include fixture.inc

.param vdd=1.2

* Two levels, -level from the end of pre and then +level, then a held level of level/2 with four fsel
* toggles, then the two tones from -amplitude*cos. The held level follows +level, so the filter
* moves by only level/2 into it and has settled before the first toggle. Each toggle starts its own
* window of the held level.
.param t_en=1.5u t_run=8u
.param level=0.3 amplitude=0.15 f1=100k f2=400k
.param settle_level=11u settle_hold=18u window0=8u window1=5u
.param settle_tone1=6u periods1=1 settle_tone2=5u periods2=4
.param t_low={t_run} t_high={t_low + settle_level} t_hold={t_high + settle_level}
.param t_toggle1={t_hold + settle_hold}
.param t_toggle2={t_toggle1 + window0 + 0.25u}
.param t_toggle3={t_toggle2 + window1 + 0.5u}
.param t_toggle4={t_toggle3 + window0 - 0.25u}
.param t_tone1={t_toggle4 + window1 - 0.5u}
.param t_tone2={t_tone1 + settle_tone1 + periods1/f1}
.param t_stop={t_tone2 + settle_tone2 + periods2/f2}
.csparam vdd={vdd}
.csparam t_run={t_run}
.csparam t_high={t_high}
.csparam t_low={t_low}
.csparam t_hold={t_hold}
.csparam t_toggle1={t_toggle1}
.csparam t_toggle2={t_toggle2}
.csparam t_toggle3={t_toggle3}
.csparam t_toggle4={t_toggle4}
.csparam t_tone1={t_tone1}
.csparam t_tone2={t_tone2}
.csparam t_stop={t_stop}
.csparam level={level}
.csparam amplitude={amplitude}
.csparam f1={f1}
.csparam f2={f2}

* Toggles: 1 to 0 on a rising clock edge, 0 to 1 in the middle of phase 1, 1 to 0 in the middle of
* phase 2, 0 to 1 on a falling clock edge.
vfsel fsel_drive 0 pwl(0 {vdd} {t_toggle1} {vdd} {t_toggle1 + 2n} 0 {t_toggle2} 0 {t_toggle2 + 2n} {vdd}
+ {t_toggle3} {vdd} {t_toggle3 + 2n} 0 {t_toggle4} 0 {t_toggle4 + 2n} {vdd})

bdiff diff 0 v = time < t_high ? -level : time < t_hold ? level : time < t_tone1 ? level/2 :
+ time < t_tone2 ? -amplitude*cos(2*pi*f1*(time - t_tone1)) : -amplitude*cos(2*pi*f2*(time - t_tone2))
esigp sigp 0 value = {0.6 + 0.5*v(diff)}
esign sign 0 value = {0.6 - 0.5*v(diff)}
ven en_drive 0 pwl(0 0 {t_en - 1n} 0 {t_en + 1n} {vdd})
vtest test_drive 0 0
vpol pol_drive 0 0

.save v(outp) v(outn) i(vvdd)
.tran 10n {t_stop} 0 50n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
let i_supply = -i(vvdd)
wrdata fsel.txt v(outp) v(outn) i_supply

* segments for the post script
let dc_step = 2*level
echo "clock_period = 1e-6" > fsel.times
echo "sample_offset = -2e-9" >> fsel.times
echo "supply = $&vdd" >> fsel.times
echo "dc_low_from = $&t_low" >> fsel.times
echo "dc_low_to = $&t_high" >> fsel.times
echo "dc_high_from = $&t_high" >> fsel.times
echo "dc_high_to = $&t_hold" >> fsel.times
echo "dc_step = $&dc_step" >> fsel.times
echo "hold_from = $&t_hold" >> fsel.times
echo "toggle1 = $&t_toggle1" >> fsel.times
echo "toggle2 = $&t_toggle2" >> fsel.times
echo "toggle3 = $&t_toggle3" >> fsel.times
echo "toggle4 = $&t_toggle4" >> fsel.times
echo "hold_to = $&t_tone1" >> fsel.times
echo "tone_amplitude = $&amplitude" >> fsel.times
echo "tone1_freq = $&f1" >> fsel.times
echo "tone1_from = $&t_tone1" >> fsel.times
echo "tone1_to = $&t_tone2" >> fsel.times
echo "tone2_freq = $&f2" >> fsel.times
echo "tone2_from = $&t_tone2" >> fsel.times
echo "tone2_to = $&t_stop" >> fsel.times

* analysis CPU time, which the CI summary adds up
rusage time
.endc
.end
