* lewsc teststep: one test-mode step at atest into 10 pF, sequencer in d_cosim
.include filter.inc
.include sequencer.inc
.include fixture.inc

.param vdd=1.2 dvdd=1.2
* The sequencer starts two cycles after en and toggles every ncycles clocks, so the first three
* half-periods end near t_en + (k ncycles + 3) us. The first carries the wake transient of the
* common mode, which atest sees. post.py extrapolates the settled level of the second and third
* from their clock samples and takes the one step between them, where the common-mode disturbance
* of each toggle cancels.
.param t_en=2u ncycles=40
.param t_stop={t_en + (3*ncycles + 5)*1u}
.param settle_from={t_en + 6u}
.csparam t_stop={t_stop}
.csparam settle_from={settle_from}
.csparam ncycles={ncycles}
.csparam vref_level={vref_level}

* test mode from the start: the input sits at its common mode
vsigp sigp 0 0.6
vsign sign 0 0.6
ven en_drive 0 pwl(0 0 {t_en - 1n} 0 {t_en + 1n} {vdd})
vtest test_drive 0 {vdd}

* sequencer: reset released at 1 us, n pins from the binary digits of ncycles
vdvdd dvdd 0 {dvdd}
vrst rst_drive 0 pwl(0 0 999n 0 1001n {dvdd})
rrst rst_drive rst_n 1k
rseqen en_drive seq_en 1k
rseqtest test_drive seq_test 1k
vn7 n7_drive 0 {dvdd * (floor(ncycles / 128) - 2 * floor(ncycles / 256))}
vn6 n6_drive 0 {dvdd * (floor(ncycles / 64) - 2 * floor(ncycles / 128))}
vn5 n5_drive 0 {dvdd * (floor(ncycles / 32) - 2 * floor(ncycles / 64))}
vn4 n4_drive 0 {dvdd * (floor(ncycles / 16) - 2 * floor(ncycles / 32))}
vn3 n3_drive 0 {dvdd * (floor(ncycles / 8) - 2 * floor(ncycles / 16))}
vn2 n2_drive 0 {dvdd * (floor(ncycles / 4) - 2 * floor(ncycles / 8))}
vn1 n1_drive 0 {dvdd * (floor(ncycles / 2) - 2 * floor(ncycles / 4))}
vn0 n0_drive 0 {dvdd * (ncycles - 2 * floor(ncycles / 2))}
rn7 n7_drive n7 1k
rn6 n6_drive n6 1k
rn5 n5_drive n5 1k
rn4 n4_drive n4 1k
rn3 n3_drive n3 1k
rn2 n2_drive n2 1k
rn1 n1_drive n1 1k
rn0 n0_drive n0 1k
xseq clk rst_n seq_en seq_test n7 n6 n5 n4 n3 n2 n1 n0 pol_drive dvdd 0 lewsc_sequencer

.save v(atest) v(polarity)
.tran 10n {t_stop} 0 50n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata teststep.txt v(atest) v(polarity)
echo "clock_period = 1e-6" > teststep.times
echo "sample_offset = -2e-9" >> teststep.times
echo "vref = $&vref_level" >> teststep.times
echo "cu_units = 1" >> teststep.times
echo "k4_units = 4" >> teststep.times
echo "settle_from = $&settle_from" >> teststep.times
echo "ncycles = $&ncycles" >> teststep.times

* analysis CPU time, which the CI summary adds up
rusage time
.endc
.end
