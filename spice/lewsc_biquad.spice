* lewsc_biquad: Fleischer-Laker biquad, two OTAs, capacitor array and switches
*
* Each half circuit s (p, n) has integrator 1 on OTA1 (virtual ground g1s, output o1s, integrates
* on phi2) and integrator 2 on OTA2 (g2s, o2s, integrates on phi1). Right plates r1s and r2s are
* shared by the branch capacitors of each integrator. Left plates sample on the delayed phases.
* K4 and K5 take the opposite half's output, which gives the loop its sign; outp follows inp.

.subckt lewsc_biquad vdd vss inp inn outp outn vocm vcmi vbp vbpc vbnc vbn
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db pre preb injp injn
+ kphi1 kphi1b kphi1d kphi1db kphi2 kphi2b kpark kparkb
+ kphi2d kphi2db

* amplifiers
xota1 vdd vss g1n g1p o1p o1n vocm vbp vbpc vbnc vbn cm1 cm1 phi1 phi1b phi2 phi2b pre preb lewsc_ota
xota2 vdd vss g2n g2p outp outn vocm vbp vbpc vbnc vbn cm2 cm2 phi1 phi1b phi2 phi2b pre preb lewsc_ota

* capacitors
xcaps g1p o1p r1p l1p r1p l4p g2p outp r2p l5p r2p l6p r1p injp
+ g1n o1n r1n l1n r1n l4n g2n outn r2n l5n r2n l6n r1n injn
+ rf1p lf1p rf1p lf4p rf2p lf5p rf2p lf6p rf1n lf1n rf1n lf4n rf2n lf5n rf2n lf6n lewsc_caps

* integrator 1 right plates: vcmi on phi1, virtual ground on phi2
xs1ap r1p vcmi phi1 phi1b vdd vss lewsc_tgate
xs1bp r1p g1p phi2 phi2b vdd vss lewsc_tgate
xs1an r1n vcmi phi1 phi1b vdd vss lewsc_tgate
xs1bn r1n g1n phi2 phi2b vdd vss lewsc_tgate

* integrator 2 right plates: vcmi on phi2, virtual ground on phi1
xs2ap r2p vcmi phi2 phi2b vdd vss lewsc_tgate
xs2bp r2p g2p phi1 phi1b vdd vss lewsc_tgate
xs2an r2n vcmi phi2 phi2b vdd vss lewsc_tgate
xs2bn r2n g2n phi1 phi1b vdd vss lewsc_tgate

* K1 left plates: input on phi1d, vocm on phi2d
xl1ap l1p inp phi1d phi1db vdd vss lewsc_tgate
xl1bp l1p vocm phi2d phi2db vdd vss lewsc_tgate
xl1an l1n inn phi1d phi1db vdd vss lewsc_tgate
xl1bn l1n vocm phi2d phi2db vdd vss lewsc_tgate

* K4 left plates: opposite output of OTA2 on phi1d
xl4ap l4p outn phi1d phi1db vdd vss lewsc_tgate
xl4bp l4p vocm phi2d phi2db vdd vss lewsc_tgate
xl4an l4n outp phi1d phi1db vdd vss lewsc_tgate
xl4bn l4n vocm phi2d phi2db vdd vss lewsc_tgate

* K5 left plates: opposite output of OTA1 on phi1d
xl5ap l5p o1n phi1d phi1db vdd vss lewsc_tgate
xl5bp l5p vocm phi2d phi2db vdd vss lewsc_tgate
xl5an l5n o1p phi1d phi1db vdd vss lewsc_tgate
xl5bn l5n vocm phi2d phi2db vdd vss lewsc_tgate

* K6 left plates: own output of OTA2 on phi1d
xl6ap l6p outp phi1d phi1db vdd vss lewsc_tgate
xl6bp l6p vocm phi2d phi2db vdd vss lewsc_tgate
xl6an l6n outn phi1d phi1db vdd vss lewsc_tgate
xl6bn l6n vocm phi2d phi2db vdd vss lewsc_tgate

* Charger banks. Each bank plate keeps Ron Cs within 12 ns at slow (9.1 kohm a gate), so a plate
* takes gates in parallel, as fingers of one lewsc_tgate: two for an 11-unit left plate, four for a
* 33-unit one, three for the 22 units of rf1 and eight for the 66 units of rf2. An idle bank parks
* its left plates on vocm (kphi2d) and its right plate on vcmi (kpark, phase 2), which is the state
* that the reset phase leaves it in, so joining and leaving move no charge through vcmi or vocm and
* none reaches a virtual ground. All four banks therefore join and leave together, in the gap before
* phase 1 (lewsc_clkgen): the K1 and K4 banks sample first, the K5 and K6 banks transfer first
* from their parked (reset) state, and each leaves after its last transfer.

* banks of K1 and K4, half circuit p: sample on phi1, transfer on phi2
xbl1ap lf1p inp kphi1d kphi1db vdd vss lewsc_tgate fingers=2
xbl1bp lf1p vocm kphi2d kphi2db vdd vss lewsc_tgate fingers=2
xbl4ap lf4p outn kphi1d kphi1db vdd vss lewsc_tgate fingers=2
xbl4bp lf4p vocm kphi2d kphi2db vdd vss lewsc_tgate fingers=2
xbr1ap rf1p vcmi kphi1 kphi1b vdd vss lewsc_tgate fingers=3
xbr1bp rf1p g1p kphi2 kphi2b vdd vss lewsc_tgate fingers=3
xbr1cp rf1p vcmi kpark kparkb vdd vss lewsc_tgate

* banks of K5 and K6, half circuit p: transfer on phi1, empty on phi2
xbl5ap lf5p o1n kphi1d kphi1db vdd vss lewsc_tgate fingers=4
xbl5bp lf5p vocm kphi2d kphi2db vdd vss lewsc_tgate fingers=4
xbl6ap lf6p outp kphi1d kphi1db vdd vss lewsc_tgate fingers=4
xbl6bp lf6p vocm kphi2d kphi2db vdd vss lewsc_tgate fingers=4
xbr2ap rf2p vcmi kphi2 kphi2b vdd vss lewsc_tgate fingers=8
xbr2bp rf2p g2p kphi1 kphi1b vdd vss lewsc_tgate fingers=8
xbr2cp rf2p vcmi kpark kparkb vdd vss lewsc_tgate

* banks of K1 and K4, half circuit n: sample on phi1, transfer on phi2
xbl1an lf1n inn kphi1d kphi1db vdd vss lewsc_tgate fingers=2
xbl1bn lf1n vocm kphi2d kphi2db vdd vss lewsc_tgate fingers=2
xbl4an lf4n outp kphi1d kphi1db vdd vss lewsc_tgate fingers=2
xbl4bn lf4n vocm kphi2d kphi2db vdd vss lewsc_tgate fingers=2
xbr1an rf1n vcmi kphi1 kphi1b vdd vss lewsc_tgate fingers=3
xbr1bn rf1n g1n kphi2 kphi2b vdd vss lewsc_tgate fingers=3
xbr1cn rf1n vcmi kpark kparkb vdd vss lewsc_tgate

* banks of K5 and K6, half circuit n: transfer on phi1, empty on phi2
xbl5an lf5n o1p kphi1d kphi1db vdd vss lewsc_tgate fingers=4
xbl5bn lf5n vocm kphi2d kphi2db vdd vss lewsc_tgate fingers=4
xbl6an lf6n outn kphi1d kphi1db vdd vss lewsc_tgate fingers=4
xbl6bn lf6n vocm kphi2d kphi2db vdd vss lewsc_tgate fingers=4
xbr2an rf2n vcmi kphi2 kphi2b vdd vss lewsc_tgate fingers=8
xbr2bn rf2n g2n kphi1 kphi1b vdd vss lewsc_tgate fingers=8
xbr2cn rf2n vcmi kpark kparkb vdd vss lewsc_tgate

* precharge: outputs to vocm and virtual grounds to vcmi, so both integrators start empty
xpo1p o1p vocm pre preb vdd vss lewsc_tgate
xpo1n o1n vocm pre preb vdd vss lewsc_tgate
xpo2p outp vocm pre preb vdd vss lewsc_tgate
xpo2n outn vocm pre preb vdd vss lewsc_tgate
xpg1p g1p vcmi pre preb vdd vss lewsc_tgate
xpg1n g1n vcmi pre preb vdd vss lewsc_tgate
xpg2p g2p vcmi pre preb vdd vss lewsc_tgate
xpg2n g2n vcmi pre preb vdd vss lewsc_tgate

* estimated wiring: virtual grounds 20 fF, OTA outputs and right plates 40 fF, bank right plates
* 60 and 100 fF across the array, shared lines 200 fF
xwg1p g1p vss cparasitic c=20f
xwg1n g1n vss cparasitic c=20f
xwg2p g2p vss cparasitic c=20f
xwg2n g2n vss cparasitic c=20f
xwr1p r1p vss cparasitic c=40f
xwr1n r1n vss cparasitic c=40f
xwr2p r2p vss cparasitic c=40f
xwr2n r2n vss cparasitic c=40f
xwrf1p rf1p vss cparasitic c=60f
xwrf1n rf1n vss cparasitic c=60f
xwrf2p rf2p vss cparasitic c=100f
xwrf2n rf2n vss cparasitic c=100f
xwo1p o1p vss cparasitic c=40f
xwo1n o1n vss cparasitic c=40f
xwo2p outp vss cparasitic c=40f
xwo2n outn vss cparasitic c=40f
xwvocm vocm vss cparasitic c=200f
xwvcmi vcmi vss cparasitic c=200f
.ends lewsc_biquad
