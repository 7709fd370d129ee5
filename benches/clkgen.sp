* lewsc clock generator: phase gaps, delayed-phase skew, pre length, bank lines and supply current
.include ../build/xschem/lewsc_clkgen.spice
.include ../build/xschem/lewsc_tgate.spice

.param vdd=1.2

* supplies: each clock generator alone on its own vdd, the switches' wells on their own rail
vdd vdd 0 {vdd}
vdd2 vdd2 0 {vdd}
vdl vddl 0 {vdd}
vsw sw 0 0.45

* clock, enable and fsel through 1 kohm with 2 ns edges
* en rises while clk is high, so the clock gate opens mid-cycle, and falls in the middle of phase 1.
* fsel rises in phase 1, falls at a rising clock edge, rises at a falling one, falls in phase 1 and
* rises in phase 2, so the banks are on when en falls; then it falls and rises once in power-down.
vck ck_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rck ck_src clk 1k
ven en_src 0 pwl(0 0 2.7137u 0 2.7157u {vdd} 26.7431u {vdd} 26.7451u 0)
ren en_src en 1k
vfs fsel_src 0 pwl(0 0 11.75u 0 11.752u {vdd} 16.5u {vdd} 16.502u 0 19u 0 19.002u {vdd}
+ 21.75u {vdd} 21.752u 0 24.25u 0 24.252u {vdd} 28.25u {vdd} 28.252u 0 28.75u 0 28.752u {vdd})
rfs fsel_src fsel 1k

xdut vdd 0 clk en phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db pre preb fsel fs fsb
+ kphi1 kphi1b kphi1d kphi1db kphi2 kphi2b kpark kparkb
+ kphi2d kphi2db lewsc_clkgen

* a second clock generator with fsel high from the start and en rising with the clock
rck2 ck_src clk2 1k
ven2 en2_src 0 pwl(0 0 2.5u 0 2.502u {vdd})
ren2 en2_src en2 1k
rfs2 vdd2 fsel2 1k
xdut2 vdd2 0 clk2 en2 r_phi1 r_phi1b r_phi1d r_phi1db r_phi2 r_phi2b r_phi2d r_phi2db r_pre r_preb fsel2 r_fs r_fsb
+ r_kphi1 r_kphi1b r_kphi1d r_kphi1db r_kphi2 r_kphi2b r_kpark r_kparkb
+ r_kphi2d r_kphi2db lewsc_clkgen

* switch loads: the gates of each line pair in both half circuits
.subckt loads phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db pre preb fs fsb
+ kphi1 kphi1b kphi1d kphi1db kphi2 kphi2b kpark kparkb
+ kphi2d kphi2db sw vddl
x1 sw sw phi1 phi1b vddl 0 lewsc_tgate fingers=16
x1d sw sw phi1d phi1db vddl 0 lewsc_tgate fingers=16
x2 sw sw phi2 phi2b vddl 0 lewsc_tgate fingers=16
x2d sw sw phi2d phi2db vddl 0 lewsc_tgate fingers=16
xp sw sw pre preb vddl 0 lewsc_tgate fingers=16
xa1 sw sw kphi1 kphi1b vddl 0 lewsc_tgate fingers=22
xa1d sw sw kphi1d kphi1db vddl 0 lewsc_tgate fingers=24
xk2 sw sw kphi2 kphi2b vddl 0 lewsc_tgate fingers=22
xkp sw sw kpark kparkb vddl 0 lewsc_tgate fingers=2
xkd sw sw kphi2d kphi2db vddl 0 lewsc_tgate fingers=24
* fs and fsb into lewsc_bias
cfs fs 0 20f
cfsb fsb 0 20f
.ends loads
xl phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db pre preb fs fsb
+ kphi1 kphi1b kphi1d kphi1db kphi2 kphi2b kpark kparkb
+ kphi2d kphi2db sw vddl loads
xl2 r_phi1 r_phi1b r_phi1d r_phi1db r_phi2 r_phi2b r_phi2d r_phi2db r_pre r_preb r_fs r_fsb
+ r_kphi1 r_kphi1b r_kphi1d r_kphi1db r_kphi2 r_kphi2b r_kpark r_kparkb
+ r_kphi2d r_kphi2db sw vddl loads

.control
save v(vdd) v(clk) v(phi1) v(phi1b) v(phi1d) v(phi1db) v(phi2) v(phi2b) v(phi2d) v(phi2db) v(pre) v(preb) i(vdd)
save v(fsel) v(fs) v(fsb) v(kphi1) v(kphi1b) v(kphi1d) v(kphi1db) v(kphi2) v(kphi2b) v(kpark) v(kparkb)
save v(kphi2d) v(kphi2db) v(xdut.fsel1)
save v(r_kphi1) v(r_kphi1b) v(r_kphi2) v(r_kphi2b) v(r_kpark) v(r_kparkb)
tran 0.5n 29.5u

* lines as a share of the supply
let supply = v(vdd)
let clkin = v(clk) / supply
let clk1 = v(phi1) / supply
let clk1b = v(phi1b) / supply
let clk1d = v(phi1d) / supply
let clk1db = v(phi1db) / supply
let clk2 = v(phi2) / supply
let clk2b = v(phi2b) / supply
let clk2d = v(phi2d) / supply
let clk2db = v(phi2db) / supply
let prel = v(pre) / supply
let prebl = v(preb) / supply

* phase 1 to 2 after the falling clock edge at 10 us, with fsel low
meas tran off1a when clk1=0.5 fall=1 from=9.9u
meas tran off1b when clk1b=0.5 rise=1 from=9.9u
meas tran off1c when clk1d=0.5 fall=1 from=9.9u
meas tran off1d when clk1db=0.5 rise=1 from=9.9u
meas tran on2a when clk2=0.5 rise=1 from=9.9u
meas tran on2b when clk2b=0.5 fall=1 from=9.9u
meas tran on2c when clk2d=0.5 rise=1 from=9.9u
meas tran on2d when clk2db=0.5 fall=1 from=9.9u

* phase 2 to 1 after the rising clock edge at 10.5 us
meas tran off2a when clk2=0.5 fall=1 from=10.4u
meas tran off2b when clk2b=0.5 rise=1 from=10.4u
meas tran off2c when clk2d=0.5 fall=1 from=10.4u
meas tran off2d when clk2db=0.5 rise=1 from=10.4u
meas tran on1a when clk1=0.5 rise=1 from=10.4u
meas tran on1b when clk1b=0.5 fall=1 from=10.4u
meas tran on1c when clk1d=0.5 rise=1 from=10.4u
meas tran on1d when clk1db=0.5 fall=1 from=10.4u

* gaps count complements too: a switch is on while its true line is high or its complement low
let gap12 = min(min(on2a, on2b), min(on2c, on2d)) - max(max(off1a, off1b), max(off1c, off1d))
let gap21 = min(min(on1a, on1b), min(on1c, on1d)) - max(max(off2a, off2b), max(off2c, off2d))
let nonoverlap_ns = min(gap12, gap21) / 1n
let delay_skew_ns = min(off1c - off1a, off2c - off2a) / 1n
print nonoverlap_ns delay_skew_ns

* time with any phase-1 line and any phase-2 line on together, over the whole run with both en edges
let on1 = (clk1 gt 0.5) + (clk1b lt 0.5) + (clk1d gt 0.5) + (clk1db lt 0.5)
let on2 = (clk2 gt 0.5) + (clk2b lt 0.5) + (clk2d gt 0.5) + (clk2db lt 0.5)
let both = (on1 gt 0) * (on2 gt 0)
meas tran overlap_time integ both from=0 to=29.5u
let overlap_ns = overlap_time / 1n
print overlap_ns

* pre against the clock period
meas tran pre_on when prel=0.5 rise=1
meas tran pre_off when prel=0.5 fall=1
meas tran clk_a when clkin=0.5 rise=5
meas tran clk_b when clkin=0.5 rise=9
let pre_cycles = 4 * (pre_off - pre_on) / (clk_b - clk_a)
print pre_cycles

* lines out of their power-down state, before enable and after it is removed
let pd_high_lines = 0
meas tran clk1_a find clk1 at=2.2u
meas tran clk1b_a find clk1b at=2.2u
meas tran clk1d_a find clk1d at=2.2u
meas tran clk1db_a find clk1db at=2.2u
meas tran clk2_a find clk2 at=2.2u
meas tran clk2b_a find clk2b at=2.2u
meas tran clk2d_a find clk2d at=2.2u
meas tran clk2db_a find clk2db at=2.2u
meas tran pre_a find prel at=2.2u
meas tran preb_a find prebl at=2.2u
meas tran clk1_b find clk1 at=27.8u
meas tran clk1b_b find clk1b at=27.8u
meas tran clk1d_b find clk1d at=27.8u
meas tran clk1db_b find clk1db at=27.8u
meas tran clk2_b find clk2 at=27.8u
meas tran clk2b_b find clk2b at=27.8u
meas tran clk2d_b find clk2d at=27.8u
meas tran clk2db_b find clk2db at=27.8u
meas tran pre_b find prel at=27.8u
meas tran preb_b find prebl at=27.8u
let pd_high_lines = (clk1_a gt 0.1) + (clk1b_a lt 0.9) + (clk1d_a gt 0.1) + (clk1db_a lt 0.9)
let pd_high_lines = pd_high_lines + (clk2_a gt 0.1) + (clk2b_a lt 0.9) + (clk2d_a gt 0.1) + (clk2db_a lt 0.9)
let pd_high_lines = pd_high_lines + (pre_a gt 0.1) + (preb_a lt 0.9)
let pd_high_lines = pd_high_lines + (clk1_b gt 0.1) + (clk1b_b lt 0.9) + (clk1d_b gt 0.1) + (clk1db_b lt 0.9)
let pd_high_lines = pd_high_lines + (clk2_b gt 0.1) + (clk2b_b lt 0.9) + (clk2d_b gt 0.1) + (clk2db_b lt 0.9)
let pd_high_lines = pd_high_lines + (pre_b gt 0.1) + (preb_b lt 0.9)
print pd_high_lines

* supply after pre over two whole cycles, and in power-down with the clock running, fsel low
meas tran irun avg i(vdd) from=9.5u to=11.5u
meas tran ipd avg i(vdd) from=0.5u to=2.5u
let run_uw = abs(irun) * supply[0] / 1u
let powerdown_ua = abs(ipd) / 1u
print run_uw powerdown_ua

* bank lines as a share of the supply
let fselin = v(fsel) / supply
let fsl = v(fs) / supply
let fsbl = v(fsb) / supply
let a1 = v(kphi1) / supply
let a1b = v(kphi1b) / supply
let a1d = v(kphi1d) / supply
let a1db = v(kphi1db) / supply
let k2 = v(kphi2) / supply
let k2b = v(kphi2b) / supply
let kp = v(kpark) / supply
let kpb = v(kparkb) / supply
let kd = v(kphi2d) / supply
let kdb = v(kphi2db) / supply
let sync1 = v(xdut.fsel1) / supply

* time with two lines on one plate both on, over the whole run
let on_a1 = ((a1 gt 0.5) + (a1b lt 0.5)) gt 0
let on_a1d = ((a1d gt 0.5) + (a1db lt 0.5)) gt 0
let on_k2 = ((k2 gt 0.5) + (k2b lt 0.5)) gt 0
let on_kp = ((kp gt 0.5) + (kpb lt 0.5)) gt 0
let on_kd = ((kd gt 0.5) + (kdb lt 0.5)) gt 0
let kboth = on_a1 * on_k2 + on_a1 * on_kp + on_k2 * on_kp + on_a1d * on_kd
meas tran k_overlap_time integ kboth from=0 to=29.5u
let k_overlap_ns = k_overlap_time / 1n
print k_overlap_ns

* gaps and bottom-plate skew of the bank lines with fsel high, phase 1 to 2 at 15 us and back at 15.5 us
meas tran a1off12_l when a1=0.5 fall=1 from=14.9u
meas tran a1off12_c when a1b=0.5 rise=1 from=14.9u
let a1off12 = max(a1off12_l, a1off12_c)
meas tran a1doff12_l when a1d=0.5 fall=1 from=14.9u
meas tran a1doff12_c when a1db=0.5 rise=1 from=14.9u
let a1doff12 = max(a1doff12_l, a1doff12_c)
meas tran k2on12_l when k2=0.5 rise=1 from=14.9u
meas tran k2on12_c when k2b=0.5 fall=1 from=14.9u
let k2on12 = min(k2on12_l, k2on12_c)
meas tran kdon12_l when kd=0.5 rise=1 from=14.9u
meas tran kdon12_c when kdb=0.5 fall=1 from=14.9u
let kdon12 = min(kdon12_l, kdon12_c)
meas tran k2off21_l when k2=0.5 fall=1 from=15.4u
meas tran k2off21_c when k2b=0.5 rise=1 from=15.4u
let k2off21 = max(k2off21_l, k2off21_c)
meas tran kdoff21_l when kd=0.5 fall=1 from=15.4u
meas tran kdoff21_c when kdb=0.5 rise=1 from=15.4u
let kdoff21 = max(kdoff21_l, kdoff21_c)
meas tran a1on21_l when a1=0.5 rise=1 from=15.4u
meas tran a1on21_c when a1b=0.5 fall=1 from=15.4u
let a1on21 = min(a1on21_l, a1on21_c)
meas tran a1don21_l when a1d=0.5 rise=1 from=15.4u
meas tran a1don21_c when a1db=0.5 fall=1 from=15.4u
let a1don21 = min(a1don21_l, a1don21_c)
let k1_gap_ns = min(k2on12 - a1off12, a1on21 - k2off21) / 1n
let kd_gap_ns = min(kdon12 - a1doff12, a1don21 - kdoff21) / 1n
let k_gap_ns = min(k1_gap_ns, kd_gap_ns)
print k1_gap_ns kd_gap_ns k_gap_ns

* the park line with fsel low, phase 2 to 1 at 10.5 us
meas tran kpoff21_l when kp=0.5 fall=1 from=10.4u
meas tran kpoff21_c when kpb=0.5 rise=1 from=10.4u
let kpoff21 = max(kpoff21_l, kpoff21_c)
meas tran kdoff21p_l when kd=0.5 fall=1 from=10.4u
meas tran kdoff21p_c when kdb=0.5 rise=1 from=10.4u
let kdoff21p = max(kdoff21p_l, kdoff21p_c)
meas tran kpon12_l when kp=0.5 rise=1 from=9.9u
meas tran kpon12_c when kpb=0.5 fall=1 from=9.9u
let kpon12 = min(kpon12_l, kpon12_c)
let kpark_gap_ns = min(kpon12 - max(off1a, off1b), min(on1a, on1b) - kpoff21) / 1n
print kpark_gap_ns

* right plate off before left plate: kphi1 before kphi1d, kphi2 and kpark before kphi2d
let k_delay_skew_ns = min(a1doff12 - a1off12, kdoff21 - k2off21)
let k_delay_skew_ns = min(k_delay_skew_ns, kdoff21p - kpoff21) / 1n
print k_delay_skew_ns

* fsel into fs. fsel1 is taken on the falling clock edge and fs on the next fall of phi2d; fs must
* change after phi2d has fallen and before phi1 rises, and setup is the time from fsel1 changing to
* that fall of phi2d (about half a period).
meas tran fsel_up when fselin=0.5 rise=1
meas tran fs_up when fsl=0.5 rise=1
let fs_latency_us = (fs_up - fsel_up) / 1u
meas tran fs_run find fsl at=15u
meas tran fsb_run find fsbl at=15u
print fs_latency_us fs_run fsb_run
let sel_after_ns = 1000
let sel_before_ns = 1000
let setup_ns = 1000
let copies = 0
let n = 1
while n le 5
  set n = $&n
  meas tran sync_t when sync1=0.5 cross=$n from=3u
  meas tran fs_t when fsl=0.5 cross=$n from=3u
  let from_a = fs_t - 100n
  meas tran edge_a when clk2d=0.5 fall=1 from=$&from_a
  meas tran next_a when clk1=0.5 rise=1 from=$&fs_t
  let sel_after_ns = min(sel_after_ns, (fs_t - edge_a) / 1n)
  let sel_before_ns = min(sel_before_ns, (next_a - fs_t) / 1n)
  let setup_ns = min(setup_ns, (edge_a - sync_t) / 1n)
  let copies = copies + 1
  let n = n + 1
end
print copies sel_after_ns sel_before_ns setup_ns

* bank lines and fs out of their power-down state: before enable, after it is removed, and the
* largest excursion while fsel toggles in power-down
let k_pd_high_lines = 0
foreach line a1 a1d k2 kp kd fsl
  meas tran at_a find $line at=2.2u
  meas tran at_b find $line at=29.4u
  meas tran pd_max max $line from=27.3u to=29.5u
  let k_pd_high_lines = k_pd_high_lines + (at_a gt 0.1) + (at_b gt 0.1) + (pd_max gt 0.1)
end
foreach line a1b a1db k2b kpb kdb fsbl
  meas tran at_a find $line at=2.2u
  meas tran at_b find $line at=29.4u
  meas tran pd_min min $line from=27.3u to=29.5u
  let k_pd_high_lines = k_pd_high_lines + (at_a lt 0.9) + (at_b lt 0.9) + (pd_min lt 0.9)
end
print k_pd_high_lines

* supply with the banks on, and in power-down after en falls with fsel high
meas tran irun_fsel avg i(vdd) from=14.5u to=16.5u
meas tran ipd_fsel avg i(vdd) from=27u to=28u
let run_fsel_uw = abs(irun_fsel) * supply[0] / 1u
let powerdown_fsel_ua = abs(ipd_fsel) / 1u
print run_fsel_uw powerdown_fsel_ua

* runt pulses on the bank lines from 3 us to 26.3 us, before the phase 1 that en cuts short at
* 26.74 us (a designed cut, as on the phase lines), on a 0.5 ns grid. An
* excursion that crosses 10% of the supply and not 90% counts once, and a pulse shorter than 400 ns
* adds its length: a point is in one when the line is on there and off both 200 ns before and after.
linearize a1 a1b a1d a1db k2 k2b kp kpb kd kdb
let first = 6000
let last = 52600
let next = first + 1
let before_last = last - 1
let left_first = first - 400
let left_last = last - 400
let right_first = first + 400
let right_last = last + 400
let points = last - first
let k_runt_pulses = 0
let k_short_pulse_ns = 0
foreach line a1 a1d k2 kp kd
  let weak = $line gt 0.1
  let full = $line gt 0.9
  let state = $line gt 0.5
  let weak_edges = mean(abs(weak[$&next, $&last] - weak[$&first, $&before_last])) * points
  let full_edges = mean(abs(full[$&next, $&last] - full[$&first, $&before_last])) * points
  let k_runt_pulses = k_runt_pulses + (weak_edges - full_edges) / 2
  let alone = state[$&first, $&last] * (1 - state[$&left_first, $&left_last]) * (1 - state[$&right_first, $&right_last])
  let k_short_pulse_ns = k_short_pulse_ns + mean(alone) * (points + 1) * 0.5
end
foreach line a1b a1db k2b kpb kdb
  let weak = $line lt 0.9
  let full = $line lt 0.1
  let state = $line lt 0.5
  let weak_edges = mean(abs(weak[$&next, $&last] - weak[$&first, $&before_last])) * points
  let full_edges = mean(abs(full[$&next, $&last] - full[$&first, $&before_last])) * points
  let k_runt_pulses = k_runt_pulses + (weak_edges - full_edges) / 2
  let alone = state[$&first, $&last] * (1 - state[$&left_first, $&left_last]) * (1 - state[$&right_first, $&right_last])
  let k_short_pulse_ns = k_short_pulse_ns + mean(alone) * (points + 1) * 0.5
end
print k_runt_pulses k_short_pulse_ns

* the second generator, fsel high from the start: bank pulses from 10 us to 20 us and plate overlap
setplot tran1
let r_supply = v(vdd)
let r_a1 = v(r_kphi1) / r_supply
let r_a1b = v(r_kphi1b) / r_supply
let r_k2 = v(r_kphi2) / r_supply
let r_k2b = v(r_kphi2b) / r_supply
let r_kp = v(r_kpark) / r_supply
let r_kpb = v(r_kparkb) / r_supply
let r_on_a1 = ((r_a1 gt 0.5) + (r_a1b lt 0.5)) gt 0
let r_on_k2 = ((r_k2 gt 0.5) + (r_k2b lt 0.5)) gt 0
let r_on_kp = ((r_kp gt 0.5) + (r_kpb lt 0.5)) gt 0
let r_both = r_on_a1 * r_on_k2 + r_on_a1 * r_on_kp + r_on_k2 * r_on_kp
meas tran r_overlap_time integ r_both from=0 to=29.5u
meas tran r_a1_first when r_a1=0.5 rise=1
meas tran r_a1_10 when r_a1=0.5 rise=1 from=10u
meas tran r_a1_20 when r_a1=0.5 rise=1 from=20u
let start_fsel_cycles = (r_a1_20 - r_a1_10) / 1u
let start_fsel_overlap_ns = r_overlap_time / 1n
let start_fsel_first_us = r_a1_first / 1u
print start_fsel_cycles start_fsel_overlap_ns start_fsel_first_us

* analysis CPU time, which the CI summary adds up
rusage time
.endc
.end
