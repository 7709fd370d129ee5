* lewsc bench fixture: supplies, clock, references, the iref mirror and the loads
*
* Expects the nodes sigp and sign (input drives), en_drive, test_drive, pol_drive and fsel_drive from
* the deck.
* Every drive reaches its pin through 1 kohm; logic drives have 2 ns edges.

* solver: KLU for these long transients only, since it breaks .noise. Without the 1 Tohm shunts, the
* 10 pA current tolerance and a 50 ns step limit (in each deck's .tran), Newton stalled at a clock edge
* in about half of the mismatch samples ('timestep too small' at clk or vocm).
.option klu rshunt=1e12 abstol=1e-11

* supplies
vvdd vdd 0 {vdd}

* clock: the rising edge begins phi1, so outputs are sampled just before it
vclk clk_drive 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk clk_drive clk 1k

* references
vvocm vocm_drive 0 0.6
rvocm vocm_drive vocm 1k
.param vref_level=0.3
vvref vref_drive 0 {vref_level}
rvref vref_drive vref 1k

* iref: the chip's reference sinks 5 uA through a kit NMOS mirror that stays on in power-down.
* A 10 um length keeps its output within 1% of 5 uA over the pin's range.
iref0 0 nref 5u
xmref1 nref nref 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmref2 iref nref 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pins
rinp sigp inp 1k
rinn sign inn 1k
ren en_drive en 1k
rtest test_drive test_en 1k
rpol pol_drive polarity 1k
rfsel fsel_drive fsel 1k

xdut vdd 0 inp inn outp outn vocm clk en iref test_en polarity vref atest fsel lewsc

* loads: ADC sampling capacitance per side, tester on atest
cloadp outp 0 2p
cloadn outn 0 2p
catest atest 0 10p
