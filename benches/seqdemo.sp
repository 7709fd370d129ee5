* lewsc test sequencer in d_cosim: polarity period for a given n
.include sequencer.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param dvdd=1.2
.param ncycles=3

vdvdd dvdd 0 {dvdd}

* 1 MHz clock and controls through 1 kohm with 2 ns edges
vck ck_src 0 pulse(0 {dvdd} 0.5u 2n 2n 498n 1u)
rck ck_src clk 1k
vrst rst_src 0 pwl(0 0 1.2137u 0 1.2157u {dvdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 2.1371u 0 2.1391u {dvdd})
ren en_src en 1k
vtest test_src 0 pwl(0 0 3.7413u 0 3.7433u {dvdd})
rtest test_src test_en 1k

* n pins from the binary digits of ncycles
vn7 n7 0 {dvdd * (floor(ncycles / 128) - 2 * floor(ncycles / 256))}
vn6 n6 0 {dvdd * (floor(ncycles / 64) - 2 * floor(ncycles / 128))}
vn5 n5 0 {dvdd * (floor(ncycles / 32) - 2 * floor(ncycles / 64))}
vn4 n4 0 {dvdd * (floor(ncycles / 16) - 2 * floor(ncycles / 32))}
vn3 n3 0 {dvdd * (floor(ncycles / 8) - 2 * floor(ncycles / 16))}
vn2 n2 0 {dvdd * (floor(ncycles / 4) - 2 * floor(ncycles / 8))}
vn1 n1 0 {dvdd * (floor(ncycles / 2) - 2 * floor(ncycles / 4))}
vn0 n0 0 {dvdd * (ncycles - 2 * floor(ncycles / 2))}

xsequencer clk rst_n en test_en n7 n6 n5 n4 n3 n2 n1 n0 polarity dvdd 0 lewsc_sequencer

* the polarity line into the test block, about 50 fF of gates and wire
cpolarity polarity 0 50f

.control
save v(clk) v(polarity) v(dvdd)
tran 10n 320u
let level = v(polarity) / v(dvdd)
let clkin = v(clk) / v(dvdd)

* polarity level after reset (share of dvdd), then its toggles on rising clock edges
meas tran polarity_reset_level find level at=3u
meas tran toggle1 when level=0.5 cross=1
meas tran toggle2 when level=0.5 cross=2
meas tran toggle3 when level=0.5 cross=3
meas tran clk_a when clkin=0.5 rise=10
meas tran clk_b when clkin=0.5 rise=11
let period = clk_b - clk_a
let toggle_period_cycles = (toggle3 - toggle1) / (2 * period)
let toggle_spread_cycles = abs((toggle3 - toggle2) - (toggle2 - toggle1)) / period
print polarity_reset_level toggle_period_cycles toggle_spread_cycles

* analysis CPU time, which the CI summary adds up
rusage time
.endc
.end
