v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {moltia_drive} -400 -520 0 0 0.5 0.5 {}
T {ports} -420 -440 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=S2}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=OUT}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=IBN}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=IPR}
T {mirror input with cascode bias} -120 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -330 0 0 {name=RB
w=0.5e-6
l=86e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -360 2 0 {name=l1 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 0 -300 2 0 {name=l2 sig_type=std_logic lab=REF}
T {45k, IBN drop sets M9 gate} 90 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -200 0 0 {name=M0C
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 0 -230 2 0 {name=l3 sig_type=std_logic lab=REF}
C {lab_pin.sym} -40 -200 0 0 {name=l4 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 0 -170 2 0 {name=l5 sig_type=std_logic lab=D0}
C {lab_pin.sym} 0 -200 2 0 {name=l6 sig_type=std_logic lab=VSS}
T {M9 / 28, puts M0 VDS at M8's} 90 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -100 0 0 {name=M0
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 0 -130 2 0 {name=l7 sig_type=std_logic lab=D0}
C {lab_pin.sym} -40 -100 0 0 {name=l8 sig_type=std_logic lab=REF}
C {lab_pin.sym} 0 -70 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -100 2 0 {name=l10 sig_type=std_logic lab=VSS}
T {unit of M8, 10 uA} 90 -130 0 0 0.2 0.2 {}
T {gate bias of M8} 260 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -330 0 0 {name=MR
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -360 2 0 {name=l11 sig_type=std_logic lab=IPR}
C {lab_pin.sym} 260 -330 0 0 {name=l12 sig_type=std_logic lab=IPR}
C {lab_pin.sym} 300 -300 2 0 {name=l13 sig_type=std_logic lab=REF}
C {lab_pin.sym} 300 -330 2 0 {name=l14 sig_type=std_logic lab=VSS}
T {replica, 1 nA makes VGR} 390 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -210 0 0 {name=MPA
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -240 2 0 {name=l15 sig_type=std_logic lab=REF}
C {lab_pin.sym} 260 -210 0 0 {name=l16 sig_type=std_logic lab=IPR}
C {lab_pin.sym} 300 -180 2 0 {name=l17 sig_type=std_logic lab=G8}
C {lab_pin.sym} 300 -210 2 0 {name=l18 sig_type=std_logic lab=VSS}
T {same size as MR for about 15 MOhm} 390 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -100 0 0 {name=MPB
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -130 2 0 {name=l19 sig_type=std_logic lab=G8}
C {lab_pin.sym} 260 -100 0 0 {name=l20 sig_type=std_logic lab=IPR}
C {lab_pin.sym} 300 -70 2 0 {name=l21 sig_type=std_logic lab=REF}
C {lab_pin.sym} 300 -100 2 0 {name=l22 sig_type=std_logic lab=VSS}
T {reversed copy of MPA} 390 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 -20 0 0 {name=CWG model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 -50 2 0 {name=l23 sig_type=std_logic lab=G8}
C {lab_pin.sym} 420 10 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {G8 wire estimate} 510 -40 0 0 0.2 0.2 {}
T {signal path} 700 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 620 -150 0 0 {name=C3
model=cap_cmim
w=39e-6
l=39e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 620 -180 2 0 {name=l25 sig_type=std_logic lab=G8}
C {lab_pin.sym} 620 -120 2 0 {name=l26 sig_type=std_logic lab=S2}
T {2.3 pF, over 4x Cin8 at cap_bcs, top plate on G8} 540 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 860 -350 0 0 {name=RL
w=2e-6
l=32.8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 860 -380 2 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -320 2 0 {name=l28 sig_type=std_logic lab=OUT}
T {4.3k, 1.2 V drop at 280 uA} 950 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -220 0 0 {name=M9
l=0.5u
w=56u
ng=14
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -250 2 0 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 -220 0 0 {name=l30 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 860 -190 2 0 {name=l31 sig_type=std_logic lab=D8}
C {lab_pin.sym} 860 -220 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {28 x M0C, narrow for low OUT load} 950 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -110 0 0 {name=M8
l=0.5u
w=224u
ng=28
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -140 2 0 {name=l33 sig_type=std_logic lab=D8}
C {lab_pin.sym} 820 -110 0 0 {name=l34 sig_type=std_logic lab=G8}
C {lab_pin.sym} 860 -80 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 -110 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {28 x M0, gm/Id 15 at 280 uA} 950 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1060 -290 0 0 {name=CWO model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1060 -320 2 0 {name=l37 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1060 -260 2 0 {name=l38 sig_type=std_logic lab=VSS}
T {OUT wire estimate} 1150 -310 0 0 0.2 0.2 {}
