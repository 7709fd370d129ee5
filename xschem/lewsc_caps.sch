v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Biquad capacitors, 10 x 10 um cap_cmim units, both sides} -200 -380 0 0 0.4 0.4 {}
T {Every unit is its own instance so that each draws its own mismatch. Top plates (c0) face the
virtual-ground side, bottom plates the driven side.} -200 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cca_p[35:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=lcatp lab=ca_top_p}
C {lab_pin.sym} 0 30 0 0 {name=lcabp lab=ca_bot_p}
T {36 units: CA, integrator 1} 30 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 120 0 0 {name=Ck1_p[3:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 90 0 0 {name=lk1tp lab=k1_top_p}
C {lab_pin.sym} 0 150 0 0 {name=lk1bp lab=k1_bot_p}
T {4 units: K1 = 4/36, input} 30 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=Ck4_p[3:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 210 0 0 {name=lk4tp lab=k4_top_p}
C {lab_pin.sym} 0 270 0 0 {name=lk4bp lab=k4_bot_p}
T {4 units: K4 = 4/36, feedback} 30 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 360 0 0 {name=Ccb_p[26:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 330 0 0 {name=lcbtp lab=cb_top_p}
C {lab_pin.sym} 0 390 0 0 {name=lcbbp lab=cb_bot_p}
T {27 units: CB, integrator 2} 30 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=Ck5_p[5:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=lk5tp lab=k5_top_p}
C {lab_pin.sym} 0 510 0 0 {name=lk5bp lab=k5_bot_p}
T {6 units: K5 = 6/27, coupling} 30 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=Ck6_p[5:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=lk6tp lab=k6_top_p}
C {lab_pin.sym} 0 630 0 0 {name=lk6bp lab=k6_bot_p}
T {6 units: K6 = 6/27, damping} 30 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 720 0 0 {name=Ccu_p model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=lcutp lab=cu_top_p}
C {lab_pin.sym} 0 750 0 0 {name=lcubp lab=cu_bot_p}
T {1 units: Cu, test injector} 30 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=Cca_n[35:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=lcatn lab=ca_top_n}
C {lab_pin.sym} 500 30 0 0 {name=lcabn lab=ca_bot_n}
T {36 units: CA, integrator 1} 530 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 120 0 0 {name=Ck1_n[3:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 90 0 0 {name=lk1tn lab=k1_top_n}
C {lab_pin.sym} 500 150 0 0 {name=lk1bn lab=k1_bot_n}
T {4 units: K1 = 4/36, input} 530 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 240 0 0 {name=Ck4_n[3:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 210 0 0 {name=lk4tn lab=k4_top_n}
C {lab_pin.sym} 500 270 0 0 {name=lk4bn lab=k4_bot_n}
T {4 units: K4 = 4/36, feedback} 530 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 360 0 0 {name=Ccb_n[26:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 330 0 0 {name=lcbtn lab=cb_top_n}
C {lab_pin.sym} 500 390 0 0 {name=lcbbn lab=cb_bot_n}
T {27 units: CB, integrator 2} 530 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 480 0 0 {name=Ck5_n[5:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 450 0 0 {name=lk5tn lab=k5_top_n}
C {lab_pin.sym} 500 510 0 0 {name=lk5bn lab=k5_bot_n}
T {6 units: K5 = 6/27, coupling} 530 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=Ck6_n[5:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=lk6tn lab=k6_top_n}
C {lab_pin.sym} 500 630 0 0 {name=lk6bn lab=k6_bot_n}
T {6 units: K6 = 6/27, damping} 530 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 720 0 0 {name=Ccu_n model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 690 0 0 {name=lcutn lab=cu_top_n}
C {lab_pin.sym} 500 750 0 0 {name=lcubn lab=cu_bot_n}
T {1 units: Cu, test injector} 530 710 0 0 0.2 0.2 {}
C {iopin.sym} -180 -300 0 0 {name=pcatopp lab=ca_top_p}
C {iopin.sym} -180 -280 0 0 {name=pcabotp lab=ca_bot_p}
C {iopin.sym} -180 -260 0 0 {name=pk1topp lab=k1_top_p}
C {iopin.sym} -180 -240 0 0 {name=pk1botp lab=k1_bot_p}
C {iopin.sym} -180 -220 0 0 {name=pk4topp lab=k4_top_p}
C {iopin.sym} -180 -200 0 0 {name=pk4botp lab=k4_bot_p}
C {iopin.sym} -180 -180 0 0 {name=pcbtopp lab=cb_top_p}
C {iopin.sym} -180 -160 0 0 {name=pcbbotp lab=cb_bot_p}
C {iopin.sym} -180 -140 0 0 {name=pk5topp lab=k5_top_p}
C {iopin.sym} -180 -120 0 0 {name=pk5botp lab=k5_bot_p}
C {iopin.sym} -180 -100 0 0 {name=pk6topp lab=k6_top_p}
C {iopin.sym} -180 -80 0 0 {name=pk6botp lab=k6_bot_p}
C {iopin.sym} -180 -60 0 0 {name=pcutopp lab=cu_top_p}
C {iopin.sym} -180 -40 0 0 {name=pcubotp lab=cu_bot_p}
C {iopin.sym} -180 -20 0 0 {name=pcatopn lab=ca_top_n}
C {iopin.sym} -180 0 0 0 {name=pcabotn lab=ca_bot_n}
C {iopin.sym} -180 20 0 0 {name=pk1topn lab=k1_top_n}
C {iopin.sym} -180 40 0 0 {name=pk1botn lab=k1_bot_n}
C {iopin.sym} -180 60 0 0 {name=pk4topn lab=k4_top_n}
C {iopin.sym} -180 80 0 0 {name=pk4botn lab=k4_bot_n}
C {iopin.sym} -180 100 0 0 {name=pcbtopn lab=cb_top_n}
C {iopin.sym} -180 120 0 0 {name=pcbbotn lab=cb_bot_n}
C {iopin.sym} -180 140 0 0 {name=pk5topn lab=k5_top_n}
C {iopin.sym} -180 160 0 0 {name=pk5botn lab=k5_bot_n}
C {iopin.sym} -180 180 0 0 {name=pk6topn lab=k6_top_n}
C {iopin.sym} -180 200 0 0 {name=pk6botn lab=k6_bot_n}
C {iopin.sym} -180 220 0 0 {name=pcutopn lab=cu_top_n}
C {iopin.sym} -180 240 0 0 {name=pcubotn lab=cu_bot_n}
T {Charger banks, in parallel with K1, K4, K5 and K6 when fsel is set. CA and CB are shared by both settings.} -200 820 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=Ck1bank_p[10:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=lk1banktopp lab=k1bank_top_p}
C {lab_pin.sym} 0 930 0 0 {name=lk1bankbotp lab=k1bank_bot_p}
T {11 units: K1 bank: K1 = 15/36 at fsel = 1} 30 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1020 0 0 {name=Ck4bank_p[10:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 990 0 0 {name=lk4banktopp lab=k4bank_top_p}
C {lab_pin.sym} 0 1050 0 0 {name=lk4bankbotp lab=k4bank_bot_p}
T {11 units: K4 bank: K4 = 15/36 at fsel = 1} 30 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1140 0 0 {name=Ck5bank_p[32:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1110 0 0 {name=lk5banktopp lab=k5bank_top_p}
C {lab_pin.sym} 0 1170 0 0 {name=lk5bankbotp lab=k5bank_bot_p}
T {33 units: K5 bank: K5 = 39/27 at fsel = 1} 30 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1260 0 0 {name=Ck6bank_p[32:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1230 0 0 {name=lk6banktopp lab=k6bank_top_p}
C {lab_pin.sym} 0 1290 0 0 {name=lk6bankbotp lab=k6bank_bot_p}
T {33 units: K6 bank: K6 = 39/27 at fsel = 1} 30 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 900 0 0 {name=Ck1bank_n[10:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 870 0 0 {name=lk1banktopn lab=k1bank_top_n}
C {lab_pin.sym} 500 930 0 0 {name=lk1bankbotn lab=k1bank_bot_n}
T {11 units: K1 bank: K1 = 15/36 at fsel = 1} 530 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1020 0 0 {name=Ck4bank_n[10:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 990 0 0 {name=lk4banktopn lab=k4bank_top_n}
C {lab_pin.sym} 500 1050 0 0 {name=lk4bankbotn lab=k4bank_bot_n}
T {11 units: K4 bank: K4 = 15/36 at fsel = 1} 530 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1140 0 0 {name=Ck5bank_n[32:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1110 0 0 {name=lk5banktopn lab=k5bank_top_n}
C {lab_pin.sym} 500 1170 0 0 {name=lk5bankbotn lab=k5bank_bot_n}
T {33 units: K5 bank: K5 = 39/27 at fsel = 1} 530 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1260 0 0 {name=Ck6bank_n[32:0] model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1230 0 0 {name=lk6banktopn lab=k6bank_top_n}
C {lab_pin.sym} 500 1290 0 0 {name=lk6bankbotn lab=k6bank_bot_n}
T {33 units: K6 bank: K6 = 39/27 at fsel = 1} 530 1250 0 0 0.2 0.2 {}
C {iopin.sym} -180 260 0 0 {name=pk1banktopp lab=k1bank_top_p}
C {iopin.sym} -180 280 0 0 {name=pk1bankbotp lab=k1bank_bot_p}
C {iopin.sym} -180 300 0 0 {name=pk4banktopp lab=k4bank_top_p}
C {iopin.sym} -180 320 0 0 {name=pk4bankbotp lab=k4bank_bot_p}
C {iopin.sym} -180 340 0 0 {name=pk5banktopp lab=k5bank_top_p}
C {iopin.sym} -180 360 0 0 {name=pk5bankbotp lab=k5bank_bot_p}
C {iopin.sym} -180 380 0 0 {name=pk6banktopp lab=k6bank_top_p}
C {iopin.sym} -180 400 0 0 {name=pk6bankbotp lab=k6bank_bot_p}
C {iopin.sym} -180 420 0 0 {name=pk1banktopn lab=k1bank_top_n}
C {iopin.sym} -180 440 0 0 {name=pk1bankbotn lab=k1bank_bot_n}
C {iopin.sym} -180 460 0 0 {name=pk4banktopn lab=k4bank_top_n}
C {iopin.sym} -180 480 0 0 {name=pk4bankbotn lab=k4bank_bot_n}
C {iopin.sym} -180 500 0 0 {name=pk5banktopn lab=k5bank_top_n}
C {iopin.sym} -180 520 0 0 {name=pk5bankbotn lab=k5bank_bot_n}
C {iopin.sym} -180 540 0 0 {name=pk6banktopn lab=k6bank_top_n}
C {iopin.sym} -180 560 0 0 {name=pk6bankbotn lab=k6bank_bot_n}
