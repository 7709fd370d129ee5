* lewsc clock generator: phase gaps, delayed-phase skew, pre length and supply current
.include ../build/xschem/lewsc_clkgen.spice
.include ../build/xschem/lewsc_tgate.spice

.param vdd=1.2

* supplies: the clock generator alone on vdd, the switches' wells on their own rail
vdd vdd 0 {vdd}
vdl vddl 0 {vdd}
vsw sw 0 0.45

* clock and enable through 1 kohm with 2 ns edges
* en rises while clk is high, so the clock gate opens mid-cycle, and falls in the middle of phase 1
vck ck_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rck ck_src clk 1k
ven en_src 0 pwl(0 0 2.7137u 0 2.7157u {vdd} 12.7431u {vdd} 12.7451u 0)
ren en_src en 1k

xdut vdd 0 clk en phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db pre preb lewsc_clkgen

* switch loads: 16 transmission gates on every line pair
.subckt gates16 ck ckb sw vddl vss
x1 sw sw ck ckb vddl vss lewsc_tgate
x2 sw sw ck ckb vddl vss lewsc_tgate
x3 sw sw ck ckb vddl vss lewsc_tgate
x4 sw sw ck ckb vddl vss lewsc_tgate
x5 sw sw ck ckb vddl vss lewsc_tgate
x6 sw sw ck ckb vddl vss lewsc_tgate
x7 sw sw ck ckb vddl vss lewsc_tgate
x8 sw sw ck ckb vddl vss lewsc_tgate
x9 sw sw ck ckb vddl vss lewsc_tgate
x10 sw sw ck ckb vddl vss lewsc_tgate
x11 sw sw ck ckb vddl vss lewsc_tgate
x12 sw sw ck ckb vddl vss lewsc_tgate
x13 sw sw ck ckb vddl vss lewsc_tgate
x14 sw sw ck ckb vddl vss lewsc_tgate
x15 sw sw ck ckb vddl vss lewsc_tgate
x16 sw sw ck ckb vddl vss lewsc_tgate
.ends gates16
xg1 phi1 phi1b sw vddl 0 gates16
xg1d phi1d phi1db sw vddl 0 gates16
xg2 phi2 phi2b sw vddl 0 gates16
xg2d phi2d phi2db sw vddl 0 gates16
xgp pre preb sw vddl 0 gates16

.control
save v(vdd) v(clk) v(phi1) v(phi1b) v(phi1d) v(phi1db) v(phi2) v(phi2b) v(phi2d) v(phi2db) v(pre) v(preb) i(vdd)
tran 0.5n 14u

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

* phase 1 to 2 after the falling clock edge at 10 us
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
meas tran overlap_time integ both from=0 to=14u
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
meas tran clk1_b find clk1 at=13.8u
meas tran clk1b_b find clk1b at=13.8u
meas tran clk1d_b find clk1d at=13.8u
meas tran clk1db_b find clk1db at=13.8u
meas tran clk2_b find clk2 at=13.8u
meas tran clk2b_b find clk2b at=13.8u
meas tran clk2d_b find clk2d at=13.8u
meas tran clk2db_b find clk2db at=13.8u
meas tran pre_b find prel at=13.8u
meas tran preb_b find prebl at=13.8u
let pd_high_lines = (clk1_a gt 0.1) + (clk1b_a lt 0.9) + (clk1d_a gt 0.1) + (clk1db_a lt 0.9)
let pd_high_lines = pd_high_lines + (clk2_a gt 0.1) + (clk2b_a lt 0.9) + (clk2d_a gt 0.1) + (clk2db_a lt 0.9)
let pd_high_lines = pd_high_lines + (pre_a gt 0.1) + (preb_a lt 0.9)
let pd_high_lines = pd_high_lines + (clk1_b gt 0.1) + (clk1b_b lt 0.9) + (clk1d_b gt 0.1) + (clk1db_b lt 0.9)
let pd_high_lines = pd_high_lines + (clk2_b gt 0.1) + (clk2b_b lt 0.9) + (clk2d_b gt 0.1) + (clk2db_b lt 0.9)
let pd_high_lines = pd_high_lines + (pre_b gt 0.1) + (preb_b lt 0.9)
print pd_high_lines

* supply after pre over two whole cycles, and in power-down with the clock running
meas tran irun avg i(vdd) from=9.5u to=11.5u
meas tran ipd avg i(vdd) from=0.5u to=2.5u
let run_uw = abs(irun) * supply[0] / 1u
let powerdown_ua = abs(ipd) / 1u
print run_uw powerdown_ua

* analysis CPU time, which the CI summary adds up
rusage time
.endc
.end
