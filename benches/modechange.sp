* lewsc modechange: a 10 kHz tone through a change of fsel from 1 to 0, against a run at fsel = 0
.include filter.inc
.include fixture.inc

.param vdd=1.2
* The reference run moves the change into power-down, before en.
.param t_en=1.5u t_change=30u t_stop=90u amplitude=0.15 frequency=10k
.csparam t_change={t_change}
.csparam t_stop={t_stop}

bdiff diff 0 v = amplitude*sin(2*pi*frequency*time)
esigp sigp 0 value = {0.6 + 0.5*v(diff)}
esign sign 0 value = {0.6 - 0.5*v(diff)}
ven en_drive 0 pwl(0 0 {t_en - 1n} 0 {t_en + 1n} {vdd})
vtest test_drive 0 0
vpol pol_drive 0 0
vfsel fsel_drive 0 pwl(0 {vdd} {t_change} {vdd} {t_change + 2n} 0)

.save v(outp) v(outn)
.tran 10n {t_stop} 0 50n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata modechange.txt v(outp) v(outn)
echo "clock_period = 1e-6" > modechange.times
echo "sample_offset = -2e-9" >> modechange.times
echo "change = $&t_change" >> modechange.times

* analysis CPU time, which the CI summary adds up
rusage time
.endc
.end
