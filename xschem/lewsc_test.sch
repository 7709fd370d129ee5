v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test block: input disconnect, charge injector drive, atest gate} -200 -560 0 0 0.4 0.4 {}
T {In test mode the input capacitors sample vocm and each injector plate swings between vref and vss,
in opposite phases on the two sides, so that the pair delivers +Cu*vref and -Cu*vref each cycle.
Polarity is latched while phi1 is high: a new sign then reaches the plates only while they sample,
never in the tail of phi2d while the right plate still sits on the virtual ground.} -200 -520 0 0 0.25 0.25 {}
T {input disconnect} 0 -380 0 0 0.3 0.3 {}
C {lewsc_tgate.sym} 40 -300 0 0 {name=XINP}
C {lab_pin.sym} 0 -300 0 0 {name=lXINPa lab=inp}
C {lab_pin.sym} 80 -300 0 1 {name=lXINPb lab=vinp}
C {lab_pin.sym} 40 -330 0 1 {name=lXINPc lab=test_enb}
C {lab_pin.sym} 40 -270 0 1 {name=lXINPd lab=test_en}
C {lab_pin.sym} 20 -340 0 0 {name=lXINPv lab=vdd}
C {lab_pin.sym} 60 -340 0 1 {name=lXINPg lab=vss}
C {lewsc_tgate.sym} 300 -300 0 0 {name=XVCP}
C {lab_pin.sym} 260 -300 0 0 {name=lXVCPa lab=vocm}
C {lab_pin.sym} 340 -300 0 1 {name=lXVCPb lab=vinp}
C {lab_pin.sym} 300 -330 0 1 {name=lXVCPc lab=test_en}
C {lab_pin.sym} 300 -270 0 1 {name=lXVCPd lab=test_enb}
C {lab_pin.sym} 280 -340 0 0 {name=lXVCPv lab=vdd}
C {lab_pin.sym} 320 -340 0 1 {name=lXVCPg lab=vss}
C {lewsc_tgate.sym} 40 -180 0 0 {name=XINN}
C {lab_pin.sym} 0 -180 0 0 {name=lXINNa lab=inn}
C {lab_pin.sym} 80 -180 0 1 {name=lXINNb lab=vinn}
C {lab_pin.sym} 40 -210 0 1 {name=lXINNc lab=test_enb}
C {lab_pin.sym} 40 -150 0 1 {name=lXINNd lab=test_en}
C {lab_pin.sym} 20 -220 0 0 {name=lXINNv lab=vdd}
C {lab_pin.sym} 60 -220 0 1 {name=lXINNg lab=vss}
C {lewsc_tgate.sym} 300 -180 0 0 {name=XVCN}
C {lab_pin.sym} 260 -180 0 0 {name=lXVCNa lab=vocm}
C {lab_pin.sym} 340 -180 0 1 {name=lXVCNb lab=vinn}
C {lab_pin.sym} 300 -210 0 1 {name=lXVCNc lab=test_en}
C {lab_pin.sym} 300 -150 0 1 {name=lXVCNd lab=test_enb}
C {lab_pin.sym} 280 -220 0 0 {name=lXVCNv lab=vdd}
C {lab_pin.sym} 320 -220 0 1 {name=lXVCNg lab=vss}
T {test pin} 600 -380 0 0 0.3 0.3 {}
C {lewsc_tgate.sym} 640 -300 0 0 {name=XATEST}
C {lab_pin.sym} 600 -300 0 0 {name=lXATESTa lab=outp}
C {lab_pin.sym} 680 -300 0 1 {name=lXATESTb lab=atest}
C {lab_pin.sym} 640 -330 0 1 {name=lXATESTc lab=test_en}
C {lab_pin.sym} 640 -270 0 1 {name=lXATESTd lab=test_enb}
C {lab_pin.sym} 620 -340 0 0 {name=lXATESTv lab=vdd}
C {lab_pin.sym} 660 -340 0 1 {name=lXATESTg lab=vss}
T {one lewsc_tgate: about 9 kohm into 10 pF settles in 1 us} 700 -290 0 0 0.2 0.2 {}
T {mode and polarity} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 40 0 0 0 {name=XTEN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 0 0 0 0 {name=lXTENa lab=test_en}
C {lab_pin.sym} 80 0 0 1 {name=lXTENy lab=test_enb}
C {sg13g2_stdcells/sg13g2_dlhrq_1.sym} 300 0 0 0 {name=XPOL VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 210 0 0 0 {name=lXPOLd lab=polarity}
C {lab_pin.sym} 210 -20 0 0 {name=lXPOLg lab=phi1}
C {lab_pin.sym} 210 20 0 0 {name=lXPOLr lab=test_en}
T {reset outside test mode, so power-down never holds the latch at its balance point} 200 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 390 -20 0 1 {name=lXPOLq lab=pol}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 0 0 0 {name=XPOLB VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 480 0 0 0 {name=lXPOLBa lab=pol}
C {lab_pin.sym} 560 0 0 1 {name=lXPOLBy lab=polb}
T {injector plate controls} 0 100 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 100 220 0 0 {name=XU VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 20 160 0 0 {name=lXUa1 lab=phi1d}
C {lab_pin.sym} 20 200 0 0 {name=lXUa2 lab=polb}
C {lab_pin.sym} 20 240 0 0 {name=lXUb1 lab=phi2d}
C {lab_pin.sym} 20 280 0 0 {name=lXUb2 lab=pol}
C {lab_pin.sym} 180 220 0 1 {name=lXUy lab=u}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 100 420 0 0 {name=XV VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 20 360 0 0 {name=lXVa1 lab=phi1d}
C {lab_pin.sym} 20 400 0 0 {name=lXVa2 lab=pol}
C {lab_pin.sym} 20 440 0 0 {name=lXVb1 lab=phi2d}
C {lab_pin.sym} 20 480 0 0 {name=lXVb2 lab=polb}
C {lab_pin.sym} 180 420 0 1 {name=lXVy lab=v}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 200 0 0 {name=XREFP VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340 180 0 0 {name=lXREFPa lab=u}
C {lab_pin.sym} 340 220 0 0 {name=lXREFPb lab=test_enb}
C {lab_pin.sym} 460 200 0 1 {name=lXREFPy lab=refp}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 280 0 0 {name=XVSSP VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340 260 0 0 {name=lXVSSPa lab=v}
C {lab_pin.sym} 340 300 0 0 {name=lXVSSPb lab=test_en}
C {lab_pin.sym} 460 280 0 1 {name=lXVSSPy lab=vssp}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 380 0 0 {name=XREFN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340 360 0 0 {name=lXREFNa lab=v}
C {lab_pin.sym} 340 400 0 0 {name=lXREFNb lab=test_enb}
C {lab_pin.sym} 460 380 0 1 {name=lXREFNy lab=refn}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 460 0 0 {name=XVSSN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340 440 0 0 {name=lXVSSNa lab=u}
C {lab_pin.sym} 340 480 0 0 {name=lXVSSNb lab=test_en}
C {lab_pin.sym} 460 460 0 1 {name=lXVSSNy lab=vssn}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 620 200 0 0 {name=XREFPB VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 580 200 0 0 {name=lXREFPBa lab=refp}
C {lab_pin.sym} 660 200 0 1 {name=lXREFPBy lab=refpb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 620 280 0 0 {name=XVSSPB VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 580 280 0 0 {name=lXVSSPBa lab=vssp}
C {lab_pin.sym} 660 280 0 1 {name=lXVSSPBy lab=vsspb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 620 380 0 0 {name=XREFNB VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 580 380 0 0 {name=lXREFNBa lab=refn}
C {lab_pin.sym} 660 380 0 1 {name=lXREFNBy lab=refnb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 620 460 0 0 {name=XVSSNB VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 580 460 0 0 {name=lXVSSNBa lab=vssn}
C {lab_pin.sym} 660 460 0 1 {name=lXVSSNBy lab=vssnb}
T {injector plates} 0 560 0 0 0.3 0.3 {}
C {lewsc_tgate.sym} 40 640 0 0 {name=XJRP}
C {lab_pin.sym} 0 640 0 0 {name=lXJRPa lab=vref}
C {lab_pin.sym} 80 640 0 1 {name=lXJRPb lab=injp}
C {lab_pin.sym} 40 610 0 1 {name=lXJRPc lab=refp}
C {lab_pin.sym} 40 670 0 1 {name=lXJRPd lab=refpb}
C {lab_pin.sym} 20 600 0 0 {name=lXJRPv lab=vdd}
C {lab_pin.sym} 60 600 0 1 {name=lXJRPg lab=vss}
C {lewsc_tgate.sym} 300 640 0 0 {name=XJSP}
C {lab_pin.sym} 260 640 0 0 {name=lXJSPa lab=vss}
C {lab_pin.sym} 340 640 0 1 {name=lXJSPb lab=injp}
C {lab_pin.sym} 300 610 0 1 {name=lXJSPc lab=vssp}
C {lab_pin.sym} 300 670 0 1 {name=lXJSPd lab=vsspb}
C {lab_pin.sym} 280 600 0 0 {name=lXJSPv lab=vdd}
C {lab_pin.sym} 320 600 0 1 {name=lXJSPg lab=vss}
C {lewsc_tgate.sym} 40 760 0 0 {name=XJRN}
C {lab_pin.sym} 0 760 0 0 {name=lXJRNa lab=vref}
C {lab_pin.sym} 80 760 0 1 {name=lXJRNb lab=injn}
C {lab_pin.sym} 40 730 0 1 {name=lXJRNc lab=refn}
C {lab_pin.sym} 40 790 0 1 {name=lXJRNd lab=refnb}
C {lab_pin.sym} 20 720 0 0 {name=lXJRNv lab=vdd}
C {lab_pin.sym} 60 720 0 1 {name=lXJRNg lab=vss}
C {lewsc_tgate.sym} 300 760 0 0 {name=XJSN}
C {lab_pin.sym} 260 760 0 0 {name=lXJSNa lab=vss}
C {lab_pin.sym} 340 760 0 1 {name=lXJSNb lab=injn}
C {lab_pin.sym} 300 730 0 1 {name=lXJSNc lab=vssn}
C {lab_pin.sym} 300 790 0 1 {name=lXJSNd lab=vssnb}
C {lab_pin.sym} 280 720 0 0 {name=lXJSNv lab=vdd}
C {lab_pin.sym} 320 720 0 1 {name=lXJSNg lab=vss}
C {iopin.sym} -180 -300 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -180 -280 0 0 {name=pvss lab=vss}
C {ipin.sym} -180 -260 0 0 {name=pinp lab=inp}
C {ipin.sym} -180 -240 0 0 {name=pinn lab=inn}
C {opin.sym} -180 -220 0 0 {name=pvinp lab=vinp}
C {opin.sym} -180 -200 0 0 {name=pvinn lab=vinn}
C {ipin.sym} -180 -180 0 0 {name=pvocm lab=vocm}
C {ipin.sym} -180 -160 0 0 {name=pvref lab=vref}
C {ipin.sym} -180 -140 0 0 {name=ptest_en lab=test_en}
C {ipin.sym} -180 -120 0 0 {name=ppolarity lab=polarity}
C {ipin.sym} -180 -100 0 0 {name=pphi1 lab=phi1}
C {ipin.sym} -180 -80 0 0 {name=pphi1d lab=phi1d}
C {ipin.sym} -180 -60 0 0 {name=pphi2d lab=phi2d}
C {opin.sym} -180 -40 0 0 {name=pinjp lab=injp}
C {opin.sym} -180 -20 0 0 {name=pinjn lab=injn}
C {ipin.sym} -180 0 0 0 {name=poutp lab=outp}
C {opin.sym} -180 20 0 0 {name=patest lab=atest}
