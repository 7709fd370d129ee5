* lewsc dcgain: DC gain from two settled levels of +-0.3 V differential
.include filter.inc
.include fixture.inc

.param vdd=1.2
* The input sits at +level from the start, so the first level grows out of the precharged state
* once pre ends (en at t_en, two synchroniser cycles, four of pre). Each level is extrapolated to
* its final value from its clock samples (post.py), so settle only needs to hold enough of the
* decaying transient for the fit.
.param t_en=2u t_run={t_en + 6u} settle=20u level=0.3
.param t_high={t_run + settle}
.param t_low={t_high + settle}
.csparam t_run={t_run}
.csparam settle={settle}
.csparam t_high={t_high}
.csparam t_low={t_low}
.csparam level={level}

bdiff diff 0 v = time < t_high ? level : -level
esigp sigp 0 value = {0.6 + 0.5*v(diff)}
esign sign 0 value = {0.6 - 0.5*v(diff)}
ven en_drive 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
vtest test_drive 0 0
vpol pol_drive 0 0

.save v(outp) v(outn)
.tran 10n {t_low} 0 50n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata dcgain.txt v(outp) v(outn)

* levels for the post script
let step = 2*level
echo "clock_period = 1e-6" > dcgain.times
echo "sample_offset = -2e-9" >> dcgain.times
echo "high_from = $&t_run" >> dcgain.times
echo "high_to = $&t_high" >> dcgain.times
echo "low_from = $&t_high" >> dcgain.times
echo "low_to = $&t_low" >> dcgain.times
echo "step = $&step" >> dcgain.times
.endc
.end
