* lewsc OTA loop stability in the biquad configuration, both clock phases, both fs settings
.include ../build/xschem/lewsc_tgate.spice
.include ../build/xschem/lewsc_ota.spice
.include ../build/xschem/lewsc_bias.spice
.include ../build/xschem/lewsc_caps.spice

.param vdd=1.2
vdd vdd 0 {vdd}

* bench reference: kit NMOS mirror fed by an ideal current
vbench bench 0 {vdd}
iref0 bench rd 5u
xmr1 rd rd 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr2 iref rd 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* control levels, held for the phase under test
ven en 0 {vdd}
vpre pre 0 0
vpreb preb 0 {vdd}
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}
vtie tie 0 {vdd}
vtieb tieb 0 0
vfs fs 0 0
vfsb fsb 0 {vdd}

* references through the source impedance of the pins
vvocm vocm0 0 0.6
rvocm vocm0 vocm 1k
vsigp sigp0 0 0.6
rsigp sigp0 sigp 1k
vsign sign0 0 0.6
rsign sign0 sign 1k

xbias vdd 0 iref en pre preb vbp vbpc vbnc vbn vcmi fs fsb lewsc_bias

* amplifiers; outputs reach the network through the loop probes
xota1 vdd 0 i1p i1n o1pa o1na vocm vbp vbpc vbnc vbn cms1 cmg1 ph1 ph1b ph2 ph2b pre preb lewsc_ota
xota2 vdd 0 i2p i2n o2pa o2na vocm vbp vbpc vbnc vbn cms2 cmg2 ph1 ph1b ph2 ph2b pre preb lewsc_ota

* differential probes at the outputs
vd1p o1p o1pa dc 0 ac 0
id1p 0 o1p dc 0 ac 0
vd1n o1n o1na dc 0 ac 0
id1n 0 o1n dc 0 ac 0
vd2p o2p o2pa dc 0 ac 0
id2p 0 o2p dc 0 ac 0
vd2n o2n o2na dc 0 ac 0
id2n 0 o2n dc 0 ac 0

* common-mode probes between sense plate and control gate
vc1 cmg1 cms1 dc 0 ac 0
ic1 0 cmg1 dc 0 ac 0
vc2 cmg2 cms2 dc 0 ac 0
ic2 0 cmg2 dc 0 ac 0

* capacitor array: top plates on the virtual-ground side
xcaps ca1p o1p k1tp k1bp k4tp k4bp ca2p o2p k5tp k5bp k6tp k6bp cutp cubp
+ ca1n o1n k1tn k1bn k4tn k4bn ca2n o2n k5tn k5bn k6tn k6bn cutn cubn
+ r14p l1p r14p l4p r56p l5p r56p l6p r14n l1n r14n l4n r56n l5n r56n l6n lewsc_caps
vca1p ca1p i1n 0
vca1n ca1n i1p 0
vca2p ca2p i2n 0
vca2n ca2n i2p 0

* integrator 1 branches: transfer on phi2, sample on phi1
xs1 k1tp i1n ph2 ph2b vdd 0 lewsc_tgate
xs2 k1tp vcmi ph1 ph1b vdd 0 lewsc_tgate
xs3 k1bp sigp ph1 ph1b vdd 0 lewsc_tgate
xs4 k1bp vocm ph2 ph2b vdd 0 lewsc_tgate
xs5 k1tn i1p ph2 ph2b vdd 0 lewsc_tgate
xs6 k1tn vcmi ph1 ph1b vdd 0 lewsc_tgate
xs7 k1bn sign ph1 ph1b vdd 0 lewsc_tgate
xs8 k1bn vocm ph2 ph2b vdd 0 lewsc_tgate
xs9 k4tp i1n ph2 ph2b vdd 0 lewsc_tgate
xs10 k4tp vcmi ph1 ph1b vdd 0 lewsc_tgate
xs11 k4bp o2p ph1 ph1b vdd 0 lewsc_tgate
xs12 k4bp vocm ph2 ph2b vdd 0 lewsc_tgate
xs13 k4tn i1p ph2 ph2b vdd 0 lewsc_tgate
xs14 k4tn vcmi ph1 ph1b vdd 0 lewsc_tgate
xs15 k4bn o2n ph1 ph1b vdd 0 lewsc_tgate
xs16 k4bn vocm ph2 ph2b vdd 0 lewsc_tgate
xs17 cutp i1n ph2 ph2b vdd 0 lewsc_tgate
xs18 cutp vcmi ph1 ph1b vdd 0 lewsc_tgate
xs19 cubp 0 tie tieb vdd 0 lewsc_tgate
xs20 cutn i1p ph2 ph2b vdd 0 lewsc_tgate
xs21 cutn vcmi ph1 ph1b vdd 0 lewsc_tgate
xs22 cubn 0 tie tieb vdd 0 lewsc_tgate

* integrator 2 branches: transfer and damping on phi1, reset on phi2
xs23 k5tp i2n ph1 ph1b vdd 0 lewsc_tgate
xs24 k5tp vcmi ph2 ph2b vdd 0 lewsc_tgate
xs25 k5bp o1p ph1 ph1b vdd 0 lewsc_tgate
xs26 k5bp vocm ph2 ph2b vdd 0 lewsc_tgate
xs27 k5tn i2p ph1 ph1b vdd 0 lewsc_tgate
xs28 k5tn vcmi ph2 ph2b vdd 0 lewsc_tgate
xs29 k5bn o1n ph1 ph1b vdd 0 lewsc_tgate
xs30 k5bn vocm ph2 ph2b vdd 0 lewsc_tgate
xs31 k6tp i2n ph1 ph1b vdd 0 lewsc_tgate
xs32 k6tp vcmi ph2 ph2b vdd 0 lewsc_tgate
xs33 k6bp o2p ph1 ph1b vdd 0 lewsc_tgate
xs34 k6bp vocm ph2 ph2b vdd 0 lewsc_tgate
xs35 k6tn i2p ph1 ph1b vdd 0 lewsc_tgate
xs36 k6tn vcmi ph2 ph2b vdd 0 lewsc_tgate
xs37 k6bn o2n ph1 ph1b vdd 0 lewsc_tgate
xs38 k6bn vocm ph2 ph2b vdd 0 lewsc_tgate

* Charger banks, with gates of as many fingers as in the biquad. With fs low the left plates of every
* bank sit on vocm and the right plates on vcmi; with fs high they switch as the branches beside them.
bk1 k1 0 v = v(ph1)*v(fs)/{vdd}
bk1b k1b 0 v = {vdd} - v(k1)
bk2 k2 0 v = v(ph2)*v(fs)/{vdd}
bk2b k2b 0 v = {vdd} - v(k2)
bkl kl 0 v = {vdd} - v(k1)
bklb klb 0 v = v(k1)
bkp kp 0 v = v(fsb)
bkpb kpb 0 v = v(fs)

xbl1ap l1p sigp k1 k1b vdd 0 lewsc_tgate fingers=2
xbl1bp l1p vocm kl klb vdd 0 lewsc_tgate fingers=2
xbl4ap l4p o2p k1 k1b vdd 0 lewsc_tgate fingers=2
xbl4bp l4p vocm kl klb vdd 0 lewsc_tgate fingers=2
xbr1ap r14p vcmi k1 k1b vdd 0 lewsc_tgate fingers=3
xbr1bp r14p i1n k2 k2b vdd 0 lewsc_tgate fingers=3
xbr1cp r14p vcmi kp kpb vdd 0 lewsc_tgate
xbl5ap l5p o1p k1 k1b vdd 0 lewsc_tgate fingers=4
xbl5bp l5p vocm kl klb vdd 0 lewsc_tgate fingers=4
xbl6ap l6p o2p k1 k1b vdd 0 lewsc_tgate fingers=4
xbl6bp l6p vocm kl klb vdd 0 lewsc_tgate fingers=4
xbr2ap r56p i2n k1 k1b vdd 0 lewsc_tgate fingers=8
xbr2bp r56p vcmi k2 k2b vdd 0 lewsc_tgate fingers=8
xbr2cp r56p vcmi kp kpb vdd 0 lewsc_tgate

xbl1an l1n sign k1 k1b vdd 0 lewsc_tgate fingers=2
xbl1bn l1n vocm kl klb vdd 0 lewsc_tgate fingers=2
xbl4an l4n o2n k1 k1b vdd 0 lewsc_tgate fingers=2
xbl4bn l4n vocm kl klb vdd 0 lewsc_tgate fingers=2
xbr1an r14n vcmi k1 k1b vdd 0 lewsc_tgate fingers=3
xbr1bn r14n i1p k2 k2b vdd 0 lewsc_tgate fingers=3
xbr1cn r14n vcmi kp kpb vdd 0 lewsc_tgate
xbl5an l5n o1n k1 k1b vdd 0 lewsc_tgate fingers=4
xbl5bn l5n vocm kl klb vdd 0 lewsc_tgate fingers=4
xbl6an l6n o2n k1 k1b vdd 0 lewsc_tgate fingers=4
xbl6bn l6n vocm kl klb vdd 0 lewsc_tgate fingers=4
xbr2an r56n i2p k1 k1b vdd 0 lewsc_tgate fingers=8
xbr2bn r56n vcmi k2 k2b vdd 0 lewsc_tgate fingers=8
xbr2cn r56n vcmi kp kpb vdd 0 lewsc_tgate

* ADC input load, and the atest gate with the tester's 10 pF on outp, closed in test mode
cadcp o2p 0 2p
cadcn o2n 0 2p
vten ten 0 0
vtenb tenb 0 {vdd}
xatest o2p atest ten tenb vdd 0 lewsc_tgate
catest atest 0 10p

* DC servos through huge inductors: they set the operating point and are open at the loop frequencies
l1p i1p s1p 1e12
l1n i1n s1n 1e12
b1p s1p 0 v = v(vcmi) - 0.5*(v(o1p) - v(o1n))
b1n s1n 0 v = v(vcmi) + 0.5*(v(o1p) - v(o1n))
l2p i2p s2p 1e12
l2n i2n s2n 1e12
b2p s2p 0 v = v(vcmi) - 0.5*(v(o2p) - v(o2n))
b2n s2n 0 v = v(vcmi) + 0.5*(v(o2p) - v(o2n))
lc1 cmg1 sc1 1e12
bc1 sc1 0 v = max(0, min({vdd}, v(vbn) + 20*((v(o1p) + v(o1n))/2 - v(vocm))))
lc2 cmg2 sc2 1e12
bc2 sc2 0 v = max(0, min({vdd}, v(vbn) + 20*((v(o2p) + v(o2n))/2 - v(vocm))))

.control
set noaskquit
op
let supply = v(vdd)
set supply = $&supply
set dmmin = 1000
set cmmin = 1000
set dmtest = 1000
set cmtest = 1000
set dmfs = 1000
set cmfs = 1000

* Pass 0: normal mode for both amplifiers. Pass 1: test mode, where outp also drives the closed
* atest gate and 10 pF, for OTA2 alone. Pass 2: fs high in normal mode. The fs-high loops start their sweep at
* 10 kHz, where every loop gain is still far above unity, to save run time.
foreach pass 0 1 2
if $pass = 1
  alter vten dc = $supply
  alter vtenb dc = 0
  set amps = 2
  set mode = test
  set start = 1e3
end
if $pass = 0
  set amps = ( 1 2 )
  set mode = normal
  set start = 1e3
end
if $pass = 2
  alter vten dc = 0
  alter vtenb dc = $supply
  alter vfs dc = $supply
  alter vfsb dc = 0
  set amps = ( 1 2 )
  set mode = fs-high
  set start = 1e4
end

* phase 1: phi1 high, OTA2 integrates; phase 2: phi2 high, OTA1 integrates
foreach phase 1 2
  if $phase = 1
    alter vph1 dc = $supply
    alter vph1b dc = 0
    alter vph2 dc = 0
    alter vph2b dc = $supply
  else
    alter vph1 dc = 0
    alter vph1b dc = $supply
    alter vph2 dc = $supply
    alter vph2b dc = 0
  end
  foreach amp $amps

    * differential loop, injected in antiphase on the two outputs
    alter vd{$amp}p acmag = 1
    alter vd{$amp}n acmag = 1
    alter vd{$amp}n acphase = 180
    ac dec 20 $start 1e9
    set first = $curplot
    let v1 = (v(o{$amp}p) - v(o{$amp}n))/2
    let i1 = (i(vd{$amp}p) - i(vd{$amp}n))/2
    alter vd{$amp}p acmag = 0
    alter vd{$amp}n acmag = 0
    alter id{$amp}p acmag = 1
    alter id{$amp}n acmag = 1
    alter id{$amp}n acphase = 180
    ac dec 20 $start 1e9
    let v2 = (v(o{$amp}p) - v(o{$amp}n))/2
    let i2 = (i(vd{$amp}p) - i(vd{$amp}n))/2
    alter id{$amp}p acmag = 0
    alter id{$amp}n acmag = 0
    let t = -1/(1 - 1/(2*({$first}.i1*v2 - {$first}.v1*i2) + {$first}.v1 + i2))
    let tdb = db(t)
    let tph = 180 + 180/pi*cph(t)
    meas ac fu when tdb = 0 fall = 1
    meas ac pm find tph at = fu
    echo "$mode mode, phase $phase ota $amp differential: unity gain $&fu Hz, margin $&pm deg"
    if $pass = 2
      if pm < $dmfs
        set dmfs = $&pm
      end
    else
      if pm < $dmmin
        set dmmin = $&pm
      end
    end
    if $pass = 1
      if pm < $dmtest
        set dmtest = $&pm
      end
    end

    * common-mode loop, broken between cms and cmg
    alter vc{$amp} acmag = 1
    ac dec 20 $start 1e9
    set first = $curplot
    let v1 = v(cmg{$amp})
    let i1 = i(vc{$amp})
    alter vc{$amp} acmag = 0
    alter ic{$amp} acmag = 1
    ac dec 20 $start 1e9
    let v2 = v(cmg{$amp})
    let i2 = i(vc{$amp})
    alter ic{$amp} acmag = 0
    let t = -1/(1 - 1/(2*({$first}.i1*v2 - {$first}.v1*i2) + {$first}.v1 + i2))
    let tdb = db(t)
    let tph = 180 + 180/pi*cph(t)
    meas ac fu when tdb = 0 fall = 1
    meas ac pm find tph at = fu
    echo "$mode mode, phase $phase ota $amp common mode: unity gain $&fu Hz, margin $&pm deg"
    if $pass = 2
      if pm < $cmfs
        set cmfs = $&pm
      end
    else
      if pm < $cmmin
        set cmmin = $&pm
      end
    end
    if $pass = 1
      if pm < $cmtest
        set cmtest = $&pm
      end
    end
  end
end
end

echo "pm_dm_deg = $dmmin"
echo "pm_cm_deg = $cmmin"
echo "pm_dm_test_deg = $dmtest"
echo "pm_cm_test_deg = $cmtest"
echo "pm_dm_fsel_deg = $dmfs"
echo "pm_cm_fsel_deg = $cmfs"

* analysis CPU time, which the CI summary adds up
rusage time
.endc
.end
