v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transmission gate for every switch of the filter} -200 -260 0 0 0.4 0.4 {}
T {L = 0.5 um sits at the knee of the threshold against length at ss, 1.14 V, -20 C:
Vthn 0.35 V against 0.54 V at minimum length. Wp = 3 Wn balances the halves at mid-rail.
fingers = N is N gates in parallel (a bank plate), drawn as N abutted copies.} -200 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=\{fingers*1u\} ng=\{fingers\} m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=\{fingers*0.34p\} ad=\{fingers*0.34p\} ps=\{fingers*2.68u\} pd=\{fingers*2.68u\}}
T {1u a finger: Ron 9 kohm at mid-rail, ss cold} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M2 l=0.5u w=\{fingers*3u\} ng=\{fingers\} m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=\{fingers*1.02p\} ad=\{fingers*1.02p\} ps=\{fingers*6.68u\} pd=\{fingers*6.68u\}}
T {3u: mobility ratio} 40 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=ck}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=p5 lab=a}
C {lab_pin.sym} -20 120 0 0 {name=p6 lab=ckb}
C {lab_pin.sym} 20 150 0 1 {name=p7 lab=b}
C {lab_pin.sym} 20 120 0 1 {name=p8 lab=vdd}
C {iopin.sym} -180 -160 0 0 {name=p9 lab=a}
C {iopin.sym} -180 -140 0 0 {name=p10 lab=b}
C {ipin.sym} -180 -120 0 0 {name=p11 lab=ck}
C {ipin.sym} -180 -100 0 0 {name=p12 lab=ckb}
C {iopin.sym} -180 -80 0 0 {name=p13 lab=vdd}
C {iopin.sym} -180 -60 0 0 {name=p14 lab=vss}
