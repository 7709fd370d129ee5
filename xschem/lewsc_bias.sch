v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias lines, vcmi, power-down and precharge of the OTAs} -200 -400 0 0 0.4 0.4 {}
T {Every branch is a mirror of the iref diode MBP and MBPS (1 uA per 3u/4u unit). During pre each line other than vbp
also sees a replica at ten times the current through its own switch. vbp needs none: iref discharges it
from vdd in about 0.1 us, and the replicas must not load the only reference.
With fs high, MBPS leaves the diode, so every mirror carries 5/3 of its current and vbn follows by its replica.
vbnc and vcmi then take their current from smaller sources, and vbpc gets a second diode.
Each fs-high source is off by its gate and by its drain gate, so the node between them floats
and its leakage does not reach a line at 100 C.} -200 -360 0 0 0.25 0.25 {}
C {iopin.sym} -200 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=iref}
C {ipin.sym} -200 -220 0 0 {name=p4 lab=en}
C {ipin.sym} -200 -200 0 0 {name=p5 lab=pre}
C {ipin.sym} -200 -180 0 0 {name=p6 lab=preb}
C {opin.sym} -200 -160 0 0 {name=p7 lab=vbp}
C {opin.sym} -200 -140 0 0 {name=p8 lab=vbpc}
C {opin.sym} -200 -120 0 0 {name=p9 lab=vbnc}
C {opin.sym} -200 -100 0 0 {name=p10 lab=vbn}
C {opin.sym} -200 -80 0 0 {name=p11 lab=vcmi}
C {ipin.sym} -200 -60 0 0 {name=p12 lab=fs}
C {ipin.sym} -200 -40 0 0 {name=p13 lab=fsb}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MIEN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 220 -330 0 1 {name=l12 lab=enb}
C {lab_pin.sym} 220 -270 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 180 -300 0 0 {name=l14 lab=en}
C {lab_pin.sym} 220 -300 0 1 {name=l15 lab=vss}
T {enable inverter} 260 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 0 {name=MIEP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 -210 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 220 -150 0 1 {name=l17 lab=enb}
C {lab_pin.sym} 180 -180 0 0 {name=l18 lab=en}
C {lab_pin.sym} 220 -180 0 1 {name=l19 lab=vdd}
T {enable inverter} 260 -190 0 0 0.2 0.2 {}
C {lewsc_tgate.sym} 200 -40 0 0 {name=XTEN}
C {lab_pin.sym} 160 -40 0 0 {name=l20 lab=iref}
C {lab_pin.sym} 240 -40 0 1 {name=l21 lab=vbp}
C {lab_pin.sym} 200 -70 0 1 {name=l22 lab=en}
C {lab_pin.sym} 200 -10 0 1 {name=l23 lab=enb}
C {lab_pin.sym} 180 -80 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 220 -80 0 1 {name=l25 lab=vss}
T {opens the iref path in power-down} 260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MBP l=4u w=9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.16p ad=2.16p ps=13.44u pd=13.44u}
C {lab_pin.sym} 220 70 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 220 130 0 1 {name=l27 lab=vbp}
C {lab_pin.sym} 180 100 0 0 {name=l28 lab=vbp}
C {lab_pin.sym} 220 100 0 1 {name=l29 lab=vdd}
T {3 of the 5 diode units, same unit as the OTA tail and sources} 260 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MPN l=4u w=6.375u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.1675p ad=1.2112p ps=14.11u pd=7.135u}
C {lab_pin.sym} 920 -330 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 920 -270 0 1 {name=l31 lab=vbn}
C {lab_pin.sym} 880 -300 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 920 -300 0 1 {name=l33 lab=vdd}
T {2.125 uA, one eighth of an OTA sink} 960 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -180 0 0 {name=MBNC l=0.5u w=4.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.445p ad=1.445p ps=9.18u pd=9.18u}
C {lab_pin.sym} 920 -210 0 1 {name=l34 lab=vbn}
C {lab_pin.sym} 920 -150 0 1 {name=l35 lab=xn}
C {lab_pin.sym} 880 -180 0 0 {name=l36 lab=vbnc}
C {lab_pin.sym} 920 -180 0 1 {name=l37 lab=vss}
T {cascode replica: the replica sink sees the fold voltage, so no CMFB offset} 960 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -60 0 0 {name=MBNS l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 920 -90 0 1 {name=l38 lab=xn}
C {lab_pin.sym} 920 -30 0 1 {name=l39 lab=rn}
C {lab_pin.sym} 880 -60 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 920 -60 0 1 {name=l41 lab=vss}
T {one finger of the OTA sink} 960 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 60 0 0 {name=RN w=1e-6 l=153.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 30 0 1 {name=l42 lab=rn}
C {lab_pin.sym} 900 90 0 1 {name=l43 lab=vss}
T {8 x the OTA degeneration (40 kohm)} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPNC l=4u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 920 170 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 920 230 0 1 {name=l45 lab=ncsrc}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 920 200 0 1 {name=l47 lab=vdd}
T {2 uA, through XTPNC while fs is low} 960 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 320 0 0 {name=MBNCD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 920 290 0 1 {name=l48 lab=vbnc}
C {lab_pin.sym} 920 350 0 1 {name=l49 lab=rnc}
C {lab_pin.sym} 880 320 0 0 {name=l50 lab=vbnc}
C {lab_pin.sym} 920 320 0 1 {name=l51 lab=vss}
T {0.5u/0.5u in strong inversion: Vgs above the cascode by a nearly corner-free 0.2 V} 960 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 440 0 0 {name=RNC w=0.5e-6 l=173.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 410 0 1 {name=l52 lab=rnc}
C {lab_pin.sym} 900 470 0 1 {name=l53 lab=vss}
T {89 kohm: lifts the fold nodes to about 0.29 V} 940 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MNPC l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 -330 0 1 {name=l54 lab=vbpc}
C {lab_pin.sym} 1620 -270 0 1 {name=l55 lab=snpc}
C {lab_pin.sym} 1580 -300 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 1620 -300 0 1 {name=l57 lab=vss}
T {one sink finger: 2.125 uA} 1660 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -180 0 0 {name=RNPC w=1e-6 l=153.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -210 0 1 {name=l58 lab=snpc}
C {lab_pin.sym} 1600 -150 0 1 {name=l59 lab=vss}
T {as RN} 1640 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -60 0 0 {name=MBPCD l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1620 -90 0 1 {name=l60 lab=rpc}
C {lab_pin.sym} 1620 -30 0 1 {name=l61 lab=vbpc}
C {lab_pin.sym} 1580 -60 0 0 {name=l62 lab=vbpc}
C {lab_pin.sym} 1620 -60 0 1 {name=l63 lab=vdd}
T {0.5u/1u: source drop grows from 0.24 V at slow to 0.27 V at fast with the Vdsat of MP1} 1660 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 60 0 0 {name=RPC w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 30 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1600 90 0 1 {name=l65 lab=rpc}
T {20 kohm} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPV l=4u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 1620 170 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1620 230 0 1 {name=l67 lab=vsrc}
C {lab_pin.sym} 1580 200 0 0 {name=l68 lab=vbp}
C {lab_pin.sym} 1620 200 0 1 {name=l69 lab=vdd}
T {2 uA, through XTPV while fs is low} 1660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 320 0 0 {name=RV w=0.5e-6 l=338.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 290 0 1 {name=l70 lab=vcmi}
C {lab_pin.sym} 1600 350 0 1 {name=l71 lab=vss}
T {174 kohm: vcmi = 0.35 V, rppd keeps it within 10% over corners} 1640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 460 0 0 {name=CDEC[39:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 430 0 1 {name=l72 lab=vcmi}
C {lab_pin.sym} 1600 490 0 1 {name=l73 lab=vss}
T {40 units, 6 pF: holds the switch kicks of the branch capacitors} 1640 450 0 0 0.2 0.2 {}
T {Power-down clamps} 2300 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -300 0 0 {name=MPD1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 -330 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 2320 -270 0 1 {name=l75 lab=vbp}
C {lab_pin.sym} 2280 -300 0 0 {name=l76 lab=en}
C {lab_pin.sym} 2320 -300 0 1 {name=l77 lab=vdd}
T {vbp to vdd} 2360 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -180 0 0 {name=MPD2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 -210 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 2320 -150 0 1 {name=l79 lab=vbpc}
C {lab_pin.sym} 2280 -180 0 0 {name=l80 lab=en}
C {lab_pin.sym} 2320 -180 0 1 {name=l81 lab=vdd}
T {vbpc to vdd} 2360 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -60 0 0 {name=MPD3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 -90 0 1 {name=l82 lab=vbn}
C {lab_pin.sym} 2320 -30 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2280 -60 0 0 {name=l84 lab=enb}
C {lab_pin.sym} 2320 -60 0 1 {name=l85 lab=vss}
T {vbn to vss} 2360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 60 0 0 {name=MPD4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 30 0 1 {name=l86 lab=vbnc}
C {lab_pin.sym} 2320 90 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2280 60 0 0 {name=l88 lab=enb}
C {lab_pin.sym} 2320 60 0 1 {name=l89 lab=vss}
T {vbnc to vss} 2360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 180 0 0 {name=MPD5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 150 0 1 {name=l90 lab=vcmi}
C {lab_pin.sym} 2320 210 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2280 180 0 0 {name=l92 lab=enb}
C {lab_pin.sym} 2320 180 0 1 {name=l93 lab=vss}
T {vcmi to vss} 2360 170 0 0 0.2 0.2 {}
T {Precharge replicas, 10 x current, switched in during pre} 3000 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=MXS1 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 3020 -330 0 1 {name=l94 lab=xs1}
C {lab_pin.sym} 3020 -270 0 1 {name=l95 lab=ybn}
C {lab_pin.sym} 2980 -300 0 0 {name=l96 lab=preb}
C {lab_pin.sym} 3020 -300 0 1 {name=l97 lab=vdd}
T {switch on the drain side, so the mirror keeps its Vsg} 3060 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -180 0 0 {name=MXN l=4u w=63.75u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.0687p ad=12.1125p ps=78.325u pd=71.35u}
C {lab_pin.sym} 3020 -210 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 3020 -150 0 1 {name=l99 lab=xs1}
C {lab_pin.sym} 2980 -180 0 0 {name=l100 lab=vbp}
C {lab_pin.sym} 3020 -180 0 1 {name=l101 lab=vdd}
T {10 x MPN} 3060 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -60 0 0 {name=MXNC l=0.5u w=42.5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.35p ad=8.075p ps=55.4u pd=46.3u}
C {lab_pin.sym} 3020 -90 0 1 {name=l102 lab=ybn}
C {lab_pin.sym} 3020 -30 0 1 {name=l103 lab=xnx}
C {lab_pin.sym} 2980 -60 0 0 {name=l104 lab=vbnc}
C {lab_pin.sym} 3020 -60 0 1 {name=l105 lab=vss}
T {10 x MBNC} 3060 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 60 0 0 {name=MXNS l=4u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=7.6p ps=52.4u pd=43.8u}
C {lab_pin.sym} 3020 30 0 1 {name=l106 lab=xnx}
C {lab_pin.sym} 3020 90 0 1 {name=l107 lab=rnx}
C {lab_pin.sym} 2980 60 0 0 {name=l108 lab=ybn}
C {lab_pin.sym} 3020 60 0 1 {name=l109 lab=vss}
T {10 x MBNS} 3060 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 180 0 0 {name=RXN w=1e-6 l=15.03e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 150 0 1 {name=l110 lab=rnx}
C {lab_pin.sym} 3000 210 0 1 {name=l111 lab=vss}
T {RN / 10} 3040 170 0 0 0.2 0.2 {}
C {lewsc_tgate.sym} 3000 300 0 0 {name=XTN}
C {lab_pin.sym} 2960 300 0 0 {name=l112 lab=ybn}
C {lab_pin.sym} 3040 300 0 1 {name=l113 lab=vbn}
C {lab_pin.sym} 3000 270 0 1 {name=l114 lab=pre}
C {lab_pin.sym} 3000 330 0 1 {name=l115 lab=preb}
C {lab_pin.sym} 2980 260 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 3020 260 0 1 {name=l117 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -300 0 0 {name=MXS2 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 3720 -330 0 1 {name=l118 lab=xs2}
C {lab_pin.sym} 3720 -270 0 1 {name=l119 lab=ybnc}
C {lab_pin.sym} 3680 -300 0 0 {name=l120 lab=preb}
C {lab_pin.sym} 3720 -300 0 1 {name=l121 lab=vdd}
T {drain-side switch} 3760 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -180 0 0 {name=MXNC2 l=4u w=45u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.0p ad=9.0p ps=54u pd=54u}
C {lab_pin.sym} 3720 -210 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 3720 -150 0 1 {name=l123 lab=xs2}
C {lab_pin.sym} 3680 -180 0 0 {name=l124 lab=vbp}
C {lab_pin.sym} 3720 -180 0 1 {name=l125 lab=vdd}
T {with MXNC2B, 10 x MPNC; alone, 10 x MPNC1 while fs is high} 3760 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -60 0 0 {name=MXNCD l=0.5u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.1p ad=0.95p ps=10.4u pd=8.8u}
C {lab_pin.sym} 3720 -90 0 1 {name=l126 lab=ybnc}
C {lab_pin.sym} 3720 -30 0 1 {name=l127 lab=rncx}
C {lab_pin.sym} 3680 -60 0 0 {name=l128 lab=ybnc}
C {lab_pin.sym} 3720 -60 0 1 {name=l129 lab=vss}
T {10 x MBNCD} 3760 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3700 60 0 0 {name=RXNC w=0.5e-6 l=17.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 30 0 1 {name=l130 lab=rncx}
C {lab_pin.sym} 3700 90 0 1 {name=l131 lab=vss}
T {RNC / 10} 3740 50 0 0 0.2 0.2 {}
C {lewsc_tgate.sym} 3700 180 0 0 {name=XTNC}
C {lab_pin.sym} 3660 180 0 0 {name=l132 lab=ybnc}
C {lab_pin.sym} 3740 180 0 1 {name=l133 lab=vbnc}
C {lab_pin.sym} 3700 150 0 1 {name=l134 lab=pre}
C {lab_pin.sym} 3700 210 0 1 {name=l135 lab=preb}
C {lab_pin.sym} 3680 140 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 3720 140 0 1 {name=l137 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -300 0 0 {name=MXS3 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 4420 -330 0 1 {name=l138 lab=ybpc}
C {lab_pin.sym} 4420 -270 0 1 {name=l139 lab=xd3}
C {lab_pin.sym} 4380 -300 0 0 {name=l140 lab=pre}
C {lab_pin.sym} 4420 -300 0 1 {name=l141 lab=vss}
T {drain-side switch} 4460 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -180 0 0 {name=MXPC l=4u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=7.6p ps=52.4u pd=43.8u}
C {lab_pin.sym} 4420 -210 0 1 {name=l142 lab=xd3}
C {lab_pin.sym} 4420 -150 0 1 {name=l143 lab=snpcx}
C {lab_pin.sym} 4380 -180 0 0 {name=l144 lab=vbn}
C {lab_pin.sym} 4420 -180 0 1 {name=l145 lab=vss}
T {10 x MNPC} 4460 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4400 -60 0 0 {name=RXPC w=1e-6 l=15.03e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4400 -90 0 1 {name=l146 lab=snpcx}
C {lab_pin.sym} 4400 -30 0 1 {name=l147 lab=vss}
T {RNPC / 10} 4440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 60 0 0 {name=MXPCD l=1u w=5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.1p ad=0.95p ps=10.4u pd=8.8u}
C {lab_pin.sym} 4420 30 0 1 {name=l148 lab=rpcx}
C {lab_pin.sym} 4420 90 0 1 {name=l149 lab=ybpc}
C {lab_pin.sym} 4380 60 0 0 {name=l150 lab=ybpc}
C {lab_pin.sym} 4420 60 0 1 {name=l151 lab=vdd}
T {10 x MBPCD} 4460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4400 180 0 0 {name=RXPCD w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4400 150 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 4400 210 0 1 {name=l153 lab=rpcx}
T {RPC / 10} 4440 170 0 0 0.2 0.2 {}
C {lewsc_tgate.sym} 4400 300 0 0 {name=XTPC}
C {lab_pin.sym} 4360 300 0 0 {name=l154 lab=ybpc}
C {lab_pin.sym} 4440 300 0 1 {name=l155 lab=vbpc}
C {lab_pin.sym} 4400 270 0 1 {name=l156 lab=pre}
C {lab_pin.sym} 4400 330 0 1 {name=l157 lab=preb}
C {lab_pin.sym} 4380 260 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 4420 260 0 1 {name=l159 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -300 0 0 {name=MXS4 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 5120 -330 0 1 {name=l160 lab=xs4}
C {lab_pin.sym} 5120 -270 0 1 {name=l161 lab=yv}
C {lab_pin.sym} 5080 -300 0 0 {name=l162 lab=preb}
C {lab_pin.sym} 5120 -300 0 1 {name=l163 lab=vdd}
T {drain-side switch} 5160 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -180 0 0 {name=MXV l=4u w=60u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.3p ad=11.4p ps=74.2u pd=67.6u}
C {lab_pin.sym} 5120 -210 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 5120 -150 0 1 {name=l165 lab=xs4}
C {lab_pin.sym} 5080 -180 0 0 {name=l166 lab=vbp}
C {lab_pin.sym} 5120 -180 0 1 {name=l167 lab=vdd}
T {10 x MPV} 5160 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5100 -60 0 0 {name=RXV w=0.5e-6 l=33.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5100 -90 0 1 {name=l168 lab=yv}
C {lab_pin.sym} 5100 -30 0 1 {name=l169 lab=vss}
T {RV / 10: 0.1 us with CDEC and the branch capacitors} 5140 -70 0 0 0.2 0.2 {}
C {lewsc_tgate.sym} 5100 60 0 0 {name=XTV}
C {lab_pin.sym} 5060 60 0 0 {name=l170 lab=yv}
C {lab_pin.sym} 5140 60 0 1 {name=l171 lab=vcmi}
C {lab_pin.sym} 5100 30 0 1 {name=l172 lab=pre}
C {lab_pin.sym} 5100 90 0 1 {name=l173 lab=preb}
C {lab_pin.sym} 5080 20 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 5120 20 0 1 {name=l175 lab=vss}
T {Estimated wire capacitance of the lines} 5800 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5800 -260 0 0 {name=CW1 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 5800 -290 0 1 {name=l176 lab=vbp}
C {lab_pin.sym} 5800 -230 0 1 {name=l177 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5880 -260 0 0 {name=CW2 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 5880 -290 0 1 {name=l178 lab=vbpc}
C {lab_pin.sym} 5880 -230 0 1 {name=l179 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5960 -260 0 0 {name=CW3 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 5960 -290 0 1 {name=l180 lab=vbnc}
C {lab_pin.sym} 5960 -230 0 1 {name=l181 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6040 -260 0 0 {name=CW4 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 6040 -290 0 1 {name=l182 lab=vbn}
C {lab_pin.sym} 6040 -230 0 1 {name=l183 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6120 -260 0 0 {name=CW5 model=cparasitic C=80f spiceprefix=X}
C {lab_pin.sym} 6120 -290 0 1 {name=l184 lab=vcmi}
C {lab_pin.sym} 6120 -230 0 1 {name=l185 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 0 0 {name=MBPS l=4u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 220 190 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 220 250 0 1 {name=l202 lab=bpsplit}
C {lab_pin.sym} 180 220 0 0 {name=l203 lab=vbp}
C {lab_pin.sym} 220 220 0 1 {name=l204 lab=vdd}
T {other 2 diode units, out of the diode while fs is high: 5/3 x every mirror} 260 210 0 0 0.2 0.2 {}
C {lewsc_tgate.sym} 200 340 0 0 {name=XTBP}
C {lab_pin.sym} 160 340 0 0 {name=l205 lab=bpsplit}
C {lab_pin.sym} 240 340 0 1 {name=l206 lab=vbp}
C {lab_pin.sym} 200 310 0 1 {name=l207 lab=fsb}
C {lab_pin.sym} 200 370 0 1 {name=l208 lab=fs}
C {lab_pin.sym} 180 300 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 220 300 0 1 {name=l210 lab=vss}
T {drain side: 2 uA through the gate moves vbp by microvolts} 260 360 0 0 0.2 0.2 {}
C {lewsc_tgate.sym} 900 560 0 0 {name=XTPNC}
C {lab_pin.sym} 860 560 0 0 {name=l211 lab=ncsrc}
C {lab_pin.sym} 940 560 0 1 {name=l212 lab=vbnc}
C {lab_pin.sym} 900 530 0 1 {name=l213 lab=fsb}
C {lab_pin.sym} 900 590 0 1 {name=l214 lab=fs}
C {lab_pin.sym} 880 520 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 920 520 0 1 {name=l216 lab=vss}
T {drain side, so MPNC keeps its current} 960 580 0 0 0.2 0.2 {}
C {lewsc_tgate.sym} 1600 560 0 0 {name=XTPV}
C {lab_pin.sym} 1560 560 0 0 {name=l217 lab=vsrc}
C {lab_pin.sym} 1640 560 0 1 {name=l218 lab=vcmi}
C {lab_pin.sym} 1600 530 0 1 {name=l219 lab=fsb}
C {lab_pin.sym} 1600 590 0 1 {name=l220 lab=fs}
C {lab_pin.sym} 1580 520 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 1620 520 0 1 {name=l222 lab=vss}
T {drain side} 1660 580 0 0 0.2 0.2 {}
T {Charger corner (fs high)} 6800 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 -260 0 0 {name=MPNC1 l=4u w=4.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.564p ad=1.564p ps=9.88u pd=9.88u}
C {lab_pin.sym} 6820 -290 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 6820 -230 0 1 {name=l224 lab=ncsrc1}
C {lab_pin.sym} 6780 -260 0 0 {name=l225 lab=ncgate}
C {lab_pin.sym} 6820 -260 0 1 {name=l226 lab=vdd}
T {2.5 uA at 5/3 per unit: the fold nodes rise by 40 mV, as the sinks at 5/3 current need} 6860 -270 0 0 0.2 0.2 {}
C {lewsc_tgate.sym} 6800 -140 0 0 {name=XTGNC}
C {lab_pin.sym} 6760 -140 0 0 {name=l227 lab=ncgate}
C {lab_pin.sym} 6840 -140 0 1 {name=l228 lab=vbp}
C {lab_pin.sym} 6800 -170 0 1 {name=l229 lab=fs}
C {lab_pin.sym} 6800 -110 0 1 {name=l230 lab=fsb}
C {lab_pin.sym} 6780 -180 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 6820 -180 0 1 {name=l232 lab=vss}
T {gate switch} 6860 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 -20 0 0 {name=MPUNC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 6820 -50 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 6820 10 0 1 {name=l234 lab=ncgate}
C {lab_pin.sym} 6780 -20 0 0 {name=l235 lab=fs}
C {lab_pin.sym} 6820 -20 0 1 {name=l236 lab=vdd}
T {holds MPNC1 off while fs is low} 6860 -30 0 0 0.2 0.2 {}
C {lewsc_tgate.sym} 6800 100 0 0 {name=XTDNC}
C {lab_pin.sym} 6760 100 0 0 {name=l237 lab=ncsrc1}
C {lab_pin.sym} 6840 100 0 1 {name=l238 lab=vbnc}
C {lab_pin.sym} 6800 70 0 1 {name=l239 lab=fs}
C {lab_pin.sym} 6800 130 0 1 {name=l240 lab=fsb}
C {lab_pin.sym} 6780 60 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 6820 60 0 1 {name=l242 lab=vss}
T {drain gate: with MPNC1 off, ncsrc1 floats near vbnc} 6860 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 240 0 0 {name=MPV1 l=4u w=3.665u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.246p ad=1.246p ps=8.01u pd=8.01u}
C {lab_pin.sym} 6820 210 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 6820 270 0 1 {name=l244 lab=vsrc1}
C {lab_pin.sym} 6780 240 0 0 {name=l245 lab=vgate}
C {lab_pin.sym} 6820 240 0 1 {name=l246 lab=vdd}
T {2 uA at 5/3 per unit, 1.2 units and 2% for the narrower finger} 6860 230 0 0 0.2 0.2 {}
C {lewsc_tgate.sym} 6800 360 0 0 {name=XTGV}
C {lab_pin.sym} 6760 360 0 0 {name=l247 lab=vgate}
C {lab_pin.sym} 6840 360 0 1 {name=l248 lab=vbp}
C {lab_pin.sym} 6800 330 0 1 {name=l249 lab=fs}
C {lab_pin.sym} 6800 390 0 1 {name=l250 lab=fsb}
C {lab_pin.sym} 6780 320 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 6820 320 0 1 {name=l252 lab=vss}
T {gate switch} 6860 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 480 0 0 {name=MPUV l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 6820 450 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 6820 510 0 1 {name=l254 lab=vgate}
C {lab_pin.sym} 6780 480 0 0 {name=l255 lab=fs}
C {lab_pin.sym} 6820 480 0 1 {name=l256 lab=vdd}
T {holds MPV1 off while fs is low} 6860 470 0 0 0.2 0.2 {}
C {lewsc_tgate.sym} 6800 600 0 0 {name=XTDV}
C {lab_pin.sym} 6760 600 0 0 {name=l257 lab=vsrc1}
C {lab_pin.sym} 6840 600 0 1 {name=l258 lab=vcmi}
C {lab_pin.sym} 6800 570 0 1 {name=l259 lab=fs}
C {lab_pin.sym} 6800 630 0 1 {name=l260 lab=fsb}
C {lab_pin.sym} 6780 560 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 6820 560 0 1 {name=l262 lab=vss}
T {drain gate: with MPV1 off, vsrc1 floats near vcmi} 6860 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 -260 0 0 {name=MBPCD2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 7620 -290 0 1 {name=l263 lab=rpc}
C {lab_pin.sym} 7620 -230 0 1 {name=l264 lab=vbpc}
C {lab_pin.sym} 7580 -260 0 0 {name=l265 lab=pcgate}
C {lab_pin.sym} 7620 -260 0 1 {name=l266 lab=vdd}
T {second MBPCD: its Vsg stays near the fs-low value, so MP1 keeps its Vds} 7660 -270 0 0 0.2 0.2 {}
C {lewsc_tgate.sym} 7600 -140 0 0 {name=XTPG}
C {lab_pin.sym} 7560 -140 0 0 {name=l267 lab=pcgate}
C {lab_pin.sym} 7640 -140 0 1 {name=l268 lab=vbpc}
C {lab_pin.sym} 7600 -170 0 1 {name=l269 lab=fs}
C {lab_pin.sym} 7600 -110 0 1 {name=l270 lab=fsb}
C {lab_pin.sym} 7580 -180 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 7620 -180 0 1 {name=l272 lab=vss}
T {gate switch, no DC current} 7660 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 -20 0 0 {name=MPG l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 7620 -50 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 7620 10 0 1 {name=l274 lab=pcgate}
C {lab_pin.sym} 7580 -20 0 0 {name=l275 lab=fs}
C {lab_pin.sym} 7620 -20 0 1 {name=l276 lab=vdd}
T {holds MBPCD2 off while fs is low} 7660 -30 0 0 0.2 0.2 {}
T {Precharge replicas with fs high} 8400 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 -260 0 0 {name=MXNC2B l=4u w=15u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.3p ad=3.3p ps=20.2u pd=20.2u}
C {lab_pin.sym} 8420 -290 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 8420 -230 0 1 {name=l278 lab=xs2b}
C {lab_pin.sym} 8380 -260 0 0 {name=l279 lab=vbp}
C {lab_pin.sym} 8420 -260 0 1 {name=l280 lab=vdd}
T {5 of the 20 units of MXNC2, out while fs is high} 8460 -270 0 0 0.2 0.2 {}
C {lewsc_tgate.sym} 8400 -140 0 0 {name=XTXNC}
C {lab_pin.sym} 8360 -140 0 0 {name=l281 lab=xs2b}
C {lab_pin.sym} 8440 -140 0 1 {name=l282 lab=xs2}
C {lab_pin.sym} 8400 -170 0 1 {name=l283 lab=fsb}
C {lab_pin.sym} 8400 -110 0 1 {name=l284 lab=fs}
C {lab_pin.sym} 8380 -180 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 8420 -180 0 1 {name=l286 lab=vss}
T {drain side} 8460 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 -20 0 0 {name=MXPCD2 l=1u w=5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.1p ad=0.95p ps=10.4u pd=8.8u}
C {lab_pin.sym} 8420 -50 0 1 {name=l287 lab=rpcx}
C {lab_pin.sym} 8420 10 0 1 {name=l288 lab=ybpc}
C {lab_pin.sym} 8380 -20 0 0 {name=l289 lab=pcgatex}
C {lab_pin.sym} 8420 -20 0 1 {name=l290 lab=vdd}
T {10 x MBPCD2} 8460 -30 0 0 0.2 0.2 {}
C {lewsc_tgate.sym} 8400 100 0 0 {name=XTPGX}
C {lab_pin.sym} 8360 100 0 0 {name=l291 lab=pcgatex}
C {lab_pin.sym} 8440 100 0 1 {name=l292 lab=ybpc}
C {lab_pin.sym} 8400 70 0 1 {name=l293 lab=fs}
C {lab_pin.sym} 8400 130 0 1 {name=l294 lab=fsb}
C {lab_pin.sym} 8380 60 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 8420 60 0 1 {name=l296 lab=vss}
T {gate switch} 8460 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 220 0 0 {name=MPGX l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 8420 190 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 8420 250 0 1 {name=l298 lab=pcgatex}
C {lab_pin.sym} 8380 220 0 0 {name=l299 lab=fs}
C {lab_pin.sym} 8420 220 0 1 {name=l300 lab=vdd}
T {holds MXPCD2 off} 8460 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 8400 340 0 0 {name=RXV2 w=0.5e-6 l=50.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8400 310 0 1 {name=l301 lab=yv}
C {lab_pin.sym} 8400 370 0 1 {name=l302 lab=rxvsw}
T {1.5 x RXV: 5/3 of the MXV current, 0.6 x the resistance, so the replica is stiffer for the 51 pF of vcmi with the banks} 8440 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 460 0 0 {name=MSXV l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} 8420 430 0 1 {name=l303 lab=rxvsw}
C {lab_pin.sym} 8420 490 0 1 {name=l304 lab=vss}
C {lab_pin.sym} 8380 460 0 0 {name=l305 lab=fs}
C {lab_pin.sym} 8420 460 0 1 {name=l306 lab=vss}
T {200 ohm; its leakage reaches only yv} 8460 450 0 0 0.2 0.2 {}
