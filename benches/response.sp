* lewsc response: DC gain, then 25 kHz and 100 kHz tones at 0.3 Vpp differential
.include filter.inc
.include fixture.inc

.param vdd=1.2
* Two DC levels from the precharged state, then the two tones. Each tone starts as -cos, so the
* input stays continuous at the -amplitude level, and lasts settle plus whole periods. post.py
* extrapolates the levels and fits each tone's steady state over its whole segment.
.param t_en=2u t_run={t_en + 6u} settle=14u
.param amplitude=0.15 f1=25k f2=100k periods1=1 periods2=2
.param t_high={t_run + settle}
.param t_low={t_high + settle}
.param t_tone1={t_low + settle + periods1/f1}
.param t_tone2={t_tone1 + settle + periods2/f2}
.csparam t_run={t_run}
.csparam settle={settle}
.csparam t_high={t_high}
.csparam t_low={t_low}
.csparam t_tone1={t_tone1}
.csparam t_tone2={t_tone2}
.csparam amplitude={amplitude}
.csparam f1={f1}
.csparam f2={f2}

bdiff diff 0 v = time < t_high ? amplitude : time < t_low ? -amplitude :
+ time < t_tone1 ? -amplitude*cos(2*pi*f1*(time - t_low)) : -amplitude*cos(2*pi*f2*(time - t_tone1))
esigp sigp 0 value = {0.6 + 0.5*v(diff)}
esign sign 0 value = {0.6 - 0.5*v(diff)}
ven en_drive 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
vtest test_drive 0 0
vfsel fsel_drive 0 0
vpol pol_drive 0 0

.save v(outp) v(outn)
.tran 10n {t_tone2} 0 50n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata response.txt v(outp) v(outn)

* segments for the post script
let dc_step = 2*amplitude
echo "clock_period = 1e-6" > response.times
echo "sample_offset = -2e-9" >> response.times
echo "dc_high_from = $&t_run" >> response.times
echo "dc_high_to = $&t_high" >> response.times
echo "dc_low_from = $&t_high" >> response.times
echo "dc_low_to = $&t_low" >> response.times
echo "dc_step = $&dc_step" >> response.times
echo "tone_amplitude = $&amplitude" >> response.times
echo "tone1_freq = $&f1" >> response.times
echo "tone1_from = $&t_low" >> response.times
echo "tone1_to = $&t_tone1" >> response.times
echo "tone2_freq = $&f2" >> response.times
echo "tone2_from = $&t_tone1" >> response.times
echo "tone2_to = $&t_tone2" >> response.times

* analysis CPU time, which the CI summary adds up
rusage time
.endc
.end
