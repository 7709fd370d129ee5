* lewsc model agreement: the whole filter with one 25 kHz tone at 0.3 Vpp differential
.include ../spice/lewsc.spice
.include ../spice/lewsc_biquad.spice
.include fixture.inc

.param vdd=1.2
* The input waits at -amplitude through wake, then turns into -cos, so it stays continuous. The
* record from the tone's start holds settle plus one whole period, and model.py fits its steady
* state together with the two-pole transient, as the response bench does.
.param t_en=2u t_tone={t_en + 12u} settle=14u amplitude=0.15 frequency=25k
.param t_stop={t_tone + settle + 1/frequency}
.csparam t_tone={t_tone}
.csparam t_stop={t_stop}
.csparam amplitude={amplitude}
.csparam frequency={frequency}

bdiff diff 0 v = time < t_tone ? -amplitude : -amplitude*cos(2*pi*frequency*(time - t_tone))
esigp sigp 0 value = {0.6 + 0.5*v(diff)}
esign sign 0 value = {0.6 - 0.5*v(diff)}
ven en_drive 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
vtest test_drive 0 0
vpol pol_drive 0 0
vfsel fsel_drive 0 0

.save v(outp) v(outn)
.tran 10n {t_stop} 0 50n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_filter.txt v(outp) v(outn)
echo "clock_period = 1e-6" > model_filter.times
echo "sample_offset = -2e-9" >> model_filter.times
echo "tone_from = $&t_tone" >> model_filter.times
echo "tone_to = $&t_stop" >> model_filter.times
echo "tone_amplitude = $&amplitude" >> model_filter.times
echo "tone_freq = $&frequency" >> model_filter.times
rusage time
.endc
.end
