* lewsc dcgain: DC gain from two settled levels of +-0.3 V differential
.include filter.inc
.include fixture.inc

.param vdd=1.2
* The input sits at +level from the start, so the first level grows out of the precharged state
* once pre ends (en at t_en, two synchroniser cycles, four of pre). Each level is extrapolated to
* its final value from its clock samples after fit_delay (post.py).
.param t_en=2u t_run={t_en + 6u} settle=36u level=0.3
.param t_high={t_run + settle}
.param t_low={t_high + settle}
.csparam t_run={t_run}
.csparam settle={settle}
.csparam t_high={t_high}
.csparam t_low={t_low}
.csparam level={level}

* Each step is split as 0.9452, then 0.0337 after 28 periods and the rest after 29, which cancels
* the ringing of the sampled poles pole_re +- j pole_im (fitted on 130 us levels at tt; half a ring
* period is 28.4 periods), so each level is within some tens of microvolts when the fit starts,
* after the last part. The first level grows from the end of pre, which the filter sees one period
* ahead of an input step at the same edge, so its later parts come at 27 and 28 periods.
.param pole_re=0.89901 pole_im=0.09982
.param shape1=0.94520 shape2=0.97887 fit_delay=30u
.param t_run2={t_run + 27u} t_run3={t_run + 28u} t_high2={t_high + 28u} t_high3={t_high + 29u}
.csparam fit_delay={fit_delay}
.csparam pole_re={pole_re}
.csparam pole_im={pole_im}
bdiff diff 0 v = time < t_run2 ? shape1*level : time < t_run3 ? shape2*level : time < t_high ? level :
+ time < t_high2 ? level*(1 - 2*shape1) : time < t_high3 ? level*(1 - 2*shape2) : -level
esigp sigp 0 value = {0.6 + 0.5*v(diff)}
esign sign 0 value = {0.6 - 0.5*v(diff)}
ven en_drive 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
vtest test_drive 0 0
vfsel fsel_drive 0 0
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
echo "fit_delay = $&fit_delay" >> dcgain.times
echo "pole_re = $&pole_re" >> dcgain.times
echo "pole_im = $&pole_im" >> dcgain.times

* analysis CPU time, which the CI summary adds up
rusage time
.endc
.end
