v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -840 900 -840 {lab=VDD}
N 900 -840 900 -670 {lab=VDD}
N -400 -300 -60 -300 {lab=VSS}
N -60 -300 40 -300 {lab=VSS}
N 40 -300 500 -300 {lab=VSS}
N 500 -300 900 -300 {lab=VSS}
N 900 -300 960 -300 {lab=VSS}
N -400 -680 40 -680 {lab=IBN}
N 40 -620 40 -590 {lab=REF}
N 40 -590 40 -550 {lab=REF}
N 40 -590 120 -590 {lab=REF}
N 120 -590 160 -590 {lab=REF}
N 160 -590 160 -400 {lab=REF}
N 80 -400 160 -400 {lab=REF}
N 160 -400 240 -400 {lab=REF}
N 240 -400 400 -400 {lab=REF}
N 40 -490 40 -460 {lab=D0}
N 40 -460 40 -430 {lab=D0}
N 40 -370 40 -300 {lab=VSS}
N 40 -520 -60 -520 {lab=VSS}
N -60 -520 -60 -400 {lab=VSS}
N -60 -400 -60 -300 {lab=VSS}
N 40 -400 -60 -400 {lab=VSS}
N 240 -470 240 -400 {lab=REF}
N 200 -500 200 -560 {lab=IPR}
N 200 -560 240 -560 {lab=IPR}
N 240 -530 240 -560 {lab=IPR}
N 240 -560 240 -740 {lab=IPR}
N -400 -740 240 -740 {lab=IPR}
N 240 -740 500 -740 {lab=IPR}
N 500 -740 500 -660 {lab=IPR}
N 240 -500 300 -500 {lab=VSS}
N 470 -620 400 -620 {lab=REF}
N 400 -620 400 -460 {lab=REF}
N 400 -460 400 -400 {lab=REF}
N 470 -460 400 -460 {lab=REF}
N 530 -620 600 -620 {lab=G8}
N 600 -620 600 -460 {lab=G8}
N 600 -460 600 -400 {lab=G8}
N 530 -460 600 -460 {lab=G8}
N 600 -400 780 -400 {lab=G8}
N 780 -400 830 -400 {lab=G8}
N 830 -400 860 -400 {lab=G8}
N 500 -460 500 -300 {lab=VSS}
N 500 -620 500 -614 {lab=VSS}
N 500 -614 450 -614 {lab=VSS}
N 500 -500 500 -510 {lab=IPR}
N 500 -510 450 -510 {lab=IPR}
N -400 -780 640 -780 {lab=S2}
N 640 -780 640 -560 {lab=S2}
N 640 -560 670 -560 {lab=S2}
N 730 -560 780 -560 {lab=G8}
N 780 -560 780 -400 {lab=G8}
N 900 -610 900 -580 {lab=OUT}
N 900 -580 900 -550 {lab=OUT}
N 900 -580 1060 -580 {lab=OUT}
N 900 -490 900 -460 {lab=D8}
N 900 -460 900 -430 {lab=D8}
N 900 -370 900 -300 {lab=VSS}
N 900 -520 960 -520 {lab=VSS}
N 960 -520 960 -400 {lab=VSS}
N 960 -400 960 -300 {lab=VSS}
N 900 -400 960 -400 {lab=VSS}
T {moltia_drive} -400 -960 0 0 0.5 0.5 {}
T {ports} -420 -890 0 0 0.3 0.3 {}
T {mirror input with cascode bias} -320 -590 0 0 0.3 0.3 {}
T {45k, IBN drop sets M9 gate} 60 -670 0 0 0.2 0.2 {}
T {M9 / 28, puts M0 VDS at M8's} -300 -530 0 0 0.2 0.2 {}
T {unit of M8, 10 uA} -300 -410 0 0 0.2 0.2 {}
T {gate bias of M8} 260 -720 0 0 0.3 0.3 {}
T {replica, 1 nA makes VGR} 250 -450 0 0 0.2 0.2 {}
T {reversed copy of MPA} 510 -700 0 0 0.2 0.2 {}
T {same size as MR for about 15 MOhm} 515 -375 0 0 0.2 0.2 {}
T {signal path} 660 -720 0 0 0.3 0.3 {}
T {2.3 pF, over 4x Cin8 at cap_bcs,
top plate on G8} 660 -660 0 0 0.2 0.2 {}
T {4.3k, 1.2 V drop at 280 uA} 980 -660 0 0 0.2 0.2 {}
T {28 x M0C, narrow for low OUT load} 980 -530 0 0 0.2 0.2 {}
T {28 x M0, gm/Id 15 at 280 uA} 980 -410 0 0 0.2 0.2 {}
C {iopin.sym} -400 -840 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 -780 0 1 {name=p3 lab=S2}
C {iopin.sym} -400 -740 0 1 {name=p6 lab=IPR}
C {iopin.sym} -400 -680 0 1 {name=p5 lab=IBN}
C {iopin.sym} -400 -300 0 1 {name=p2 lab=VSS}
C {iopin.sym} 1060 -580 0 0 {name=p4 lab=OUT}
C {sg13g2_pr/rppd.sym} 40 -650 0 1 {name=RB
w=0.5e-6
l=86e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -520 0 1 {name=M0C
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -400 0 1 {name=M0
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -520 2 0 {name=l1 sig_type=std_logic lab=IBN}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -500 0 0 {name=MR
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -500 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -640 1 0 {name=MPB
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -480 3 1 {name=MPA
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 450 -614 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 450 -510 0 0 {name=l4 sig_type=std_logic lab=IPR}
C {sg13g2_pr/cap_cmim.sym} 700 -560 1 0 {name=C3
model=cap_cmim
w=39e-6
l=39e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 900 -640 0 0 {name=RL
w=2e-6
l=32.8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -520 0 0 {name=M9
l=0.5u
w=56u
ng=14
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -400 0 0 {name=M8
l=0.5u
w=224u
ng=28
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -520 0 0 {name=l5 sig_type=std_logic lab=IBN}
C {lab_wire.sym} 120 -590 0 0 {name=l6 sig_type=std_logic lab=REF}
C {lab_wire.sym} 40 -460 3 0 {name=l7 sig_type=std_logic lab=D0}
C {lab_wire.sym} 830 -400 0 0 {name=l8 sig_type=std_logic lab=G8}
C {lab_wire.sym} 900 -460 3 0 {name=l9 sig_type=std_logic lab=D8}
