* lewsc: switched-capacitor low-pass filter, top level

.subckt lewsc vdd vss inp inn outp outn vocm clk en iref test_en polarity vref atest fsel
xclk vdd vss clk en phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db pre preb fsel fs fsb
+ kphi1 kphi1b kphi1d kphi1db kphi2 kphi2b kpark kparkb
+ kphi2d kphi2db lewsc_clkgen
xbias vdd vss iref en pre preb vbp vbpc vbnc vbn vcmi fs fsb lewsc_bias
xtest vdd vss inp inn vinp vinn vocm vref test_en polarity phi1 phi1d phi2d injp injn outp atest lewsc_test
xbq vdd vss vinp vinn outp outn vocm vcmi vbp vbpc vbnc vbn
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db pre preb injp injn
+ kphi1 kphi1b kphi1d kphi1db kphi2 kphi2b kpark kparkb
+ kphi2d kphi2db lewsc_biquad

* estimated wiring of the logic pins from their pads, which also keeps the 1 kohm bench drives
* from seeing a bare gate
xwclk clk vss cparasitic c=50f
xwen en vss cparasitic c=50f
xwtest test_en vss cparasitic c=50f
xwpol polarity vss cparasitic c=50f
xwfsel fsel vss cparasitic c=50f
.ends lewsc
