v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS-input folded-cascode OTA with switched-capacitor common-mode feedback} -200 -400 0 0 0.4 0.4 {}
T {outp - outn = +A (inp - inn). The sink pairs are split: half on vbn, half on cmg, so the CMFB
corrects only mismatch between the PMOS and NMOS mirrors and its loop gain stays moderate.} -200 -360 0 0 0.25 0.25 {}
C {iopin.sym} -200 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -220 0 0 {name=p4 lab=inn}
C {opin.sym} -200 -200 0 0 {name=p5 lab=outp}
C {opin.sym} -200 -180 0 0 {name=p6 lab=outn}
C {ipin.sym} -200 -160 0 0 {name=p7 lab=vocm}
C {ipin.sym} -200 -140 0 0 {name=p8 lab=vbp}
C {ipin.sym} -200 -120 0 0 {name=p9 lab=vbpc}
C {ipin.sym} -200 -100 0 0 {name=p10 lab=vbnc}
C {ipin.sym} -200 -80 0 0 {name=p11 lab=vbn}
C {iopin.sym} -200 -60 0 0 {name=p12 lab=cms}
C {iopin.sym} -200 -40 0 0 {name=p13 lab=cmg}
C {ipin.sym} -200 -20 0 0 {name=p14 lab=phi1}
C {ipin.sym} -200 0 0 0 {name=p15 lab=phi1b}
C {ipin.sym} -200 20 0 0 {name=p16 lab=phi2}
C {ipin.sym} -200 40 0 0 {name=p17 lab=phi2b}
C {ipin.sym} -200 60 0 0 {name=p18 lab=pre}
C {ipin.sym} -200 80 0 0 {name=p19 lab=preb}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MT l=4u w=78u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.72p ad=14.82p ps=94.48u pd=87.88u}
C {lab_pin.sym} 220 -330 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 220 -270 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 180 -300 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 220 -300 0 1 {name=l23 lab=vdd}
T {26 units of the vbp mirror: 26 uA. L = 4u for output resistance; Vsd margin 0.2 V at slow} 260 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -140 0 0 {name=M1 l=1u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=33.4p ad=30.4p ps=186.68u pd=166.08u}
C {lab_pin.sym} 220 -170 0 1 {name=l24 lab=tail}
C {lab_pin.sym} 220 -110 0 1 {name=l25 lab=foldn}
C {lab_pin.sym} 180 -140 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 220 -140 0 1 {name=l27 lab=tail}
T {160u/1u in 10u fingers: weak inversion, gm 320 uS at 13 uA; W*L sets flicker, so the pair holds 85% of the noise} 260 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 20 0 0 {name=M2 l=1u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=33.4p ad=30.4p ps=186.68u pd=166.08u}
C {lab_pin.sym} 220 -10 0 1 {name=l28 lab=tail}
C {lab_pin.sym} 220 50 0 1 {name=l29 lab=foldp}
C {lab_pin.sym} 180 20 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 220 20 0 1 {name=l31 lab=tail}
T {same as M1} 260 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MS1A l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 920 -330 0 1 {name=l32 lab=foldn}
C {lab_pin.sym} 920 -270 0 1 {name=l33 lab=sn}
C {lab_pin.sym} 880 -300 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 920 -300 0 1 {name=l35 lab=vss}
T {sink half on vbn, 8.5 uA. L = 4u and W/L = 4: low gm/Id, large area against noise} 960 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -180 0 0 {name=MS1B l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 920 -210 0 1 {name=l36 lab=foldn}
C {lab_pin.sym} 920 -150 0 1 {name=l37 lab=sn}
C {lab_pin.sym} 880 -180 0 0 {name=l38 lab=cmg}
C {lab_pin.sym} 920 -180 0 1 {name=l39 lab=vss}
T {sink half on cmg (CMFB)} 960 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -60 0 0 {name=R1 w=1e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -90 0 1 {name=l40 lab=sn}
C {lab_pin.sym} 900 -30 0 1 {name=l41 lab=vss}
T {5 kohm: 85 mV of degeneration, cuts the sink noise by (1 + gm R)^2} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=MS2A l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 920 30 0 1 {name=l42 lab=foldp}
C {lab_pin.sym} 920 90 0 1 {name=l43 lab=sp}
C {lab_pin.sym} 880 60 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 920 60 0 1 {name=l45 lab=vss}
T {same as MS1A} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 180 0 0 {name=MS2B l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 920 150 0 1 {name=l46 lab=foldp}
C {lab_pin.sym} 920 210 0 1 {name=l47 lab=sp}
C {lab_pin.sym} 880 180 0 0 {name=l48 lab=cmg}
C {lab_pin.sym} 920 180 0 1 {name=l49 lab=vss}
T {same as MS1B} 960 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=R2 w=1e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 1 {name=l50 lab=sp}
C {lab_pin.sym} 900 330 0 1 {name=l51 lab=vss}
T {same as R1} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNC1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 220 170 0 1 {name=l52 lab=outn}
C {lab_pin.sym} 220 230 0 1 {name=l53 lab=foldn}
C {lab_pin.sym} 180 200 0 0 {name=l54 lab=vbnc}
C {lab_pin.sym} 220 200 0 1 {name=l55 lab=vss}
T {4 uA in weak inversion: Vdsat 0.1 V, so outn reaches 0.45 V saturated at slow} 260 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=MNC2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 220 290 0 1 {name=l56 lab=outp}
C {lab_pin.sym} 220 350 0 1 {name=l57 lab=foldp}
C {lab_pin.sym} 180 320 0 0 {name=l58 lab=vbnc}
C {lab_pin.sym} 220 320 0 1 {name=l59 lab=vss}
T {same as MNC1} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 440 0 0 {name=MPC1 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 220 410 0 1 {name=l60 lab=srcn}
C {lab_pin.sym} 220 470 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 180 440 0 0 {name=l62 lab=vbpc}
C {lab_pin.sym} 220 440 0 1 {name=l63 lab=vdd}
T {weak inversion for headroom up to 0.75 V at slow} 260 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 560 0 0 {name=MPC2 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 220 530 0 1 {name=l64 lab=srcp}
C {lab_pin.sym} 220 590 0 1 {name=l65 lab=outp}
C {lab_pin.sym} 180 560 0 0 {name=l66 lab=vbpc}
C {lab_pin.sym} 220 560 0 1 {name=l67 lab=vdd}
T {same as MPC1} 260 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 440 0 0 {name=MP1 l=4u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {lab_pin.sym} 920 410 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 920 470 0 1 {name=l69 lab=srcn}
C {lab_pin.sym} 880 440 0 0 {name=l70 lab=vbp}
C {lab_pin.sym} 920 440 0 1 {name=l71 lab=vdd}
T {4 units of the vbp mirror: 4 uA = 0.3 Id. L = 4u keeps its flicker at 4% of the total} 960 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 560 0 0 {name=MP2 l=4u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {lab_pin.sym} 920 530 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 920 590 0 1 {name=l73 lab=srcp}
C {lab_pin.sym} 880 560 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 920 560 0 1 {name=l75 lab=vdd}
T {same as MP1} 960 550 0 0 0.2 0.2 {}
T {Common-mode feedback: sense 2 units per side, refresh 1 unit per side. Refresh capacitors sit across
the outputs and cms on phi1 and take vocm - vbn on phi2. During pre the outputs go to vocm and cms to vbn,
so the sense capacitors start with their operating charge.} 1500 20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 160 0 0 {name=CSP[1:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 130 0 1 {name=l92 lab=cms}
C {lab_pin.sym} 1500 190 0 1 {name=l93 lab=outp}
T {sense, outp} 1540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 160 0 0 {name=CSN[1:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 130 0 1 {name=l94 lab=cms}
C {lab_pin.sym} 1700 190 0 1 {name=l95 lab=outn}
T {sense, outn} 1740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=CRP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l96 lab=crpb}
C {lab_pin.sym} 1500 330 0 1 {name=l97 lab=crpa}
T {refresh, p} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 300 0 0 {name=CRN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 270 0 1 {name=l98 lab=crnb}
C {lab_pin.sym} 1700 330 0 1 {name=l99 lab=crna}
T {refresh, n} 1740 290 0 0 0.2 0.2 {}
C {lewsc_tgate.sym} 1500 460 0 0 {name=XT1}
C {lab_pin.sym} 1460 460 0 0 {name=l100 lab=outp}
C {lab_pin.sym} 1540 460 0 1 {name=l101 lab=crpa}
C {lab_pin.sym} 1500 430 0 1 {name=l102 lab=phi1}
C {lab_pin.sym} 1500 490 0 1 {name=l103 lab=phi1b}
C {lab_pin.sym} 1480 420 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 1520 420 0 1 {name=l105 lab=vss}
C {lewsc_tgate.sym} 1700 460 0 0 {name=XT2}
C {lab_pin.sym} 1660 460 0 0 {name=l106 lab=cms}
C {lab_pin.sym} 1740 460 0 1 {name=l107 lab=crpb}
C {lab_pin.sym} 1700 430 0 1 {name=l108 lab=phi1}
C {lab_pin.sym} 1700 490 0 1 {name=l109 lab=phi1b}
C {lab_pin.sym} 1680 420 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 1720 420 0 1 {name=l111 lab=vss}
C {lewsc_tgate.sym} 1900 460 0 0 {name=XT3}
C {lab_pin.sym} 1860 460 0 0 {name=l112 lab=vocm}
C {lab_pin.sym} 1940 460 0 1 {name=l113 lab=crpa}
C {lab_pin.sym} 1900 430 0 1 {name=l114 lab=phi2}
C {lab_pin.sym} 1900 490 0 1 {name=l115 lab=phi2b}
C {lab_pin.sym} 1880 420 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 1920 420 0 1 {name=l117 lab=vss}
C {lewsc_tgate.sym} 2100 460 0 0 {name=XT4}
C {lab_pin.sym} 2060 460 0 0 {name=l118 lab=vbn}
C {lab_pin.sym} 2140 460 0 1 {name=l119 lab=crpb}
C {lab_pin.sym} 2100 430 0 1 {name=l120 lab=phi2}
C {lab_pin.sym} 2100 490 0 1 {name=l121 lab=phi2b}
C {lab_pin.sym} 2080 420 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 2120 420 0 1 {name=l123 lab=vss}
C {lewsc_tgate.sym} 1500 580 0 0 {name=XT5}
C {lab_pin.sym} 1460 580 0 0 {name=l124 lab=outn}
C {lab_pin.sym} 1540 580 0 1 {name=l125 lab=crna}
C {lab_pin.sym} 1500 550 0 1 {name=l126 lab=phi1}
C {lab_pin.sym} 1500 610 0 1 {name=l127 lab=phi1b}
C {lab_pin.sym} 1480 540 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 1520 540 0 1 {name=l129 lab=vss}
C {lewsc_tgate.sym} 1700 580 0 0 {name=XT6}
C {lab_pin.sym} 1660 580 0 0 {name=l130 lab=cms}
C {lab_pin.sym} 1740 580 0 1 {name=l131 lab=crnb}
C {lab_pin.sym} 1700 550 0 1 {name=l132 lab=phi1}
C {lab_pin.sym} 1700 610 0 1 {name=l133 lab=phi1b}
C {lab_pin.sym} 1680 540 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 1720 540 0 1 {name=l135 lab=vss}
C {lewsc_tgate.sym} 1900 580 0 0 {name=XT7}
C {lab_pin.sym} 1860 580 0 0 {name=l136 lab=vocm}
C {lab_pin.sym} 1940 580 0 1 {name=l137 lab=crna}
C {lab_pin.sym} 1900 550 0 1 {name=l138 lab=phi2}
C {lab_pin.sym} 1900 610 0 1 {name=l139 lab=phi2b}
C {lab_pin.sym} 1880 540 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 1920 540 0 1 {name=l141 lab=vss}
C {lewsc_tgate.sym} 2100 580 0 0 {name=XT8}
C {lab_pin.sym} 2060 580 0 0 {name=l142 lab=vbn}
C {lab_pin.sym} 2140 580 0 1 {name=l143 lab=crnb}
C {lab_pin.sym} 2100 550 0 1 {name=l144 lab=phi2}
C {lab_pin.sym} 2100 610 0 1 {name=l145 lab=phi2b}
C {lab_pin.sym} 2080 540 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 2120 540 0 1 {name=l147 lab=vss}
C {lewsc_tgate.sym} 1500 700 0 0 {name=XT9}
C {lab_pin.sym} 1460 700 0 0 {name=l148 lab=outp}
C {lab_pin.sym} 1540 700 0 1 {name=l149 lab=vocm}
C {lab_pin.sym} 1500 670 0 1 {name=l150 lab=pre}
C {lab_pin.sym} 1500 730 0 1 {name=l151 lab=preb}
C {lab_pin.sym} 1480 660 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} 1520 660 0 1 {name=l153 lab=vss}
C {lewsc_tgate.sym} 1700 700 0 0 {name=XT10}
C {lab_pin.sym} 1660 700 0 0 {name=l154 lab=outn}
C {lab_pin.sym} 1740 700 0 1 {name=l155 lab=vocm}
C {lab_pin.sym} 1700 670 0 1 {name=l156 lab=pre}
C {lab_pin.sym} 1700 730 0 1 {name=l157 lab=preb}
C {lab_pin.sym} 1680 660 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 1720 660 0 1 {name=l159 lab=vss}
C {lewsc_tgate.sym} 1900 700 0 0 {name=XT11}
C {lab_pin.sym} 1860 700 0 0 {name=l160 lab=cms}
C {lab_pin.sym} 1940 700 0 1 {name=l161 lab=vbn}
C {lab_pin.sym} 1900 670 0 1 {name=l162 lab=pre}
C {lab_pin.sym} 1900 730 0 1 {name=l163 lab=preb}
C {lab_pin.sym} 1880 660 0 0 {name=l164 lab=vdd}
C {lab_pin.sym} 1920 660 0 1 {name=l165 lab=vss}
T {precharge} 1500 780 0 0 0.2 0.2 {}
