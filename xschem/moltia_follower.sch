v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -520 -600 -120 -600 {lab=VDD}
N -120 -600 -20 -600 {lab=VDD}
N -20 -600 220 -600 {lab=VDD}
N 220 -600 320 -600 {lab=VDD}
N 1420 -600 1520 -600 {lab=VDD}
N 1520 -600 1560 -600 {lab=VDD}
N -520 600 -420 600 {lab=VSS}
N -420 600 -320 600 {lab=VSS}
N -320 600 -80 600 {lab=VSS}
N -80 600 20 600 {lab=VSS}
N 20 600 220 600 {lab=VSS}
N 840 600 1120 600 {lab=VSS}
N 1120 600 1220 600 {lab=VSS}
N 1220 600 1420 600 {lab=VSS}
N 1420 600 1780 600 {lab=VSS}
N 1780 600 1820 600 {lab=VSS}
N -20 -490 -20 -600 {lab=VDD}
N -20 -430 -20 -390 {lab=PR}
N -20 -390 -20 -350 {lab=PR}
N -20 -460 -120 -460 {lab=VDD}
N -20 -320 -120 -320 {lab=VDD}
N -120 -320 -120 -460 {lab=VDD}
N -120 -460 -120 -600 {lab=VDD}
N 220 -490 220 -600 {lab=VDD}
N 220 -430 220 -390 {lab=P0}
N 220 -390 220 -350 {lab=P0}
N 220 -460 320 -460 {lab=VDD}
N 220 -320 320 -320 {lab=VDD}
N 1420 -490 1420 -600 {lab=VDD}
N 1420 -430 1420 -390 {lab=P6}
N 1420 -390 1420 -350 {lab=P6}
N 1420 -460 1520 -460 {lab=VDD}
N 1420 -320 1520 -320 {lab=VDD}
N 1520 -320 1520 -460 {lab=VDD}
N 1520 -460 1520 -600 {lab=VDD}
N 220 -290 220 -260 {lab=PB}
N 220 -260 220 -230 {lab=PB}
N 220 -170 220 -140 {lab=IBP}
N 110 -460 180 -460 {lab=PB}
N 20 -320 80 -320 {lab=IBP}
N 80 -320 180 -320 {lab=IBP}
N 220 -260 110 -260 {lab=PB}
N 110 -260 110 -460 {lab=PB}
N -520 -140 80 -140 {lab=IBP}
N 80 -140 220 -140 {lab=IBP}
N 80 -140 80 -320 {lab=IBP}
N 220 -140 720 -140 {lab=IBP}
N 720 -140 720 -320 {lab=IBP}
N 720 -320 1380 -320 {lab=IBP}
N -20 -290 -20 120 {lab=DR}
N -20 120 -20 145 {lab=DR}
N -20 145 -20 170 {lab=DR}
N -20 120 220 120 {lab=DR}
N 220 120 220 145 {lab=DR}
N 220 145 220 170 {lab=DR}
N -20 200 60 200 {lab=DR}
N 60 200 60 145 {lab=DR}
N 60 145 -20 145 {lab=DR}
N 220 200 300 200 {lab=DR}
N 300 200 300 145 {lab=DR}
N 300 145 220 145 {lab=DR}
N 220 230 220 260 {lab=VSS}
N 220 260 220 600 {lab=VSS}
N 180 200 160 200 {lab=VSS}
N 160 200 160 260 {lab=VSS}
N 160 260 220 260 {lab=VSS}
N -20 230 -20 260 {lab=G2R}
N -60 200 -80 200 {lab=G2R}
N -80 200 -80 260 {lab=G2R}
N -80 260 -20 260 {lab=G2R}
N -20 260 -20 300 {lab=G2R}
N -20 300 -80 300 {lab=G2R}
N -80 300 -80 390 {lab=G2R}
N -280 420 -200 420 {lab=IBN}
N -200 420 -120 420 {lab=IBN}
N -520 360 -320 360 {lab=IBN}
N -320 390 -320 360 {lab=IBN}
N -320 360 -200 360 {lab=IBN}
N -200 360 -200 420 {lab=IBN}
N -320 450 -320 600 {lab=VSS}
N -320 420 -420 420 {lab=VSS}
N -420 420 -420 600 {lab=VSS}
N -80 450 -80 600 {lab=VSS}
N -80 420 20 420 {lab=VSS}
N 20 420 20 600 {lab=VSS}
N -20 300 400 300 {lab=G2R}
N 400 300 740 300 {lab=G2R}
N 740 270 740 300 {lab=G2R}
N 740 300 920 300 {lab=G2R}
N 920 250 920 300 {lab=G2R}
N 920 300 1040 300 {lab=G2R}
N 1040 300 1040 250 {lab=G2R}
N -520 60 700 60 {lab=IPR}
N 700 60 740 60 {lab=IPR}
N 740 60 980 60 {lab=IPR}
N 740 210 740 60 {lab=IPR}
N 700 240 700 60 {lab=IPR}
N 960 220 980 220 {lab=IPR}
N 980 220 1000 220 {lab=IPR}
N 980 60 980 220 {lab=IPR}
N 920 220 840 220 {lab=VSS}
N 740 240 840 240 {lab=VSS}
N 840 220 840 240 {lab=VSS}
N 840 240 840 600 {lab=VSS}
N 1040 220 1120 220 {lab=VSS}
N 1120 220 1120 600 {lab=VSS}
N -520 -60 1100 -60 {lab=D}
N 1100 0 1145 0 {lab=G2}
N 1145 0 1160 0 {lab=G2}
N 1160 0 1190 0 {lab=G2}
N 1190 0 1220 0 {lab=G2}
N 1220 0 1380 0 {lab=G2}
N 920 190 920 150 {lab=G2}
N 1040 190 1040 150 {lab=G2}
N 920 150 1040 150 {lab=G2}
N 1040 150 1160 150 {lab=G2}
N 1160 150 1160 0 {lab=G2}
N 1220 0 1220 80 {lab=G2}
N 1220 140 1220 600 {lab=VSS}
N 1420 -290 1420 -150 {lab=S2}
N 1420 -150 1420 -60 {lab=S2}
N 1420 -60 1420 -30 {lab=S2}
N 1420 0 1500 0 {lab=S2}
N 1500 0 1500 -60 {lab=S2}
N 1500 -60 1420 -60 {lab=S2}
N 1420 30 1420 600 {lab=VSS}
N 1420 -150 1700 -150 {lab=S2}
N 1700 -150 2100 -150 {lab=S2}
N 1700 -150 1700 220 {lab=S2}
N 1700 220 1750 220 {lab=S2}
N 1810 220 2100 220 {lab=DF}
N 1780 180 1780 100 {lab=VCTRL}
N 1780 100 2100 100 {lab=VCTRL}
N 1780 220 1780 600 {lab=VSS}
C {iopin.sym} -520 -600 0 1 {name=p1 lab=VDD}
C {iopin.sym} -520 600 0 1 {name=p2 lab=VSS}
C {iopin.sym} -520 -60 0 1 {name=p3 lab=D}
C {iopin.sym} 2100 220 0 0 {name=p9 lab=DF}
C {iopin.sym} 2100 -150 0 0 {name=p4 lab=S2}
C {iopin.sym} 2100 100 0 0 {name=p5 lab=VCTRL}
C {iopin.sym} -520 360 0 1 {name=p6 lab=IBN}
C {iopin.sym} -520 -140 0 1 {name=p7 lab=IBP}
C {iopin.sym} -520 60 0 1 {name=p8 lab=IPR}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -460 0 1 {name=MPR l=2u w=5u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -320 0 1 {name=MPRC l=0.5u w=5u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -460 0 0 {name=MP0 l=2u w=5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -320 0 0 {name=MP0C l=0.5u w=5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 220 -200 0 0 {name=RC w=0.5u l=72u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -460 0 0 {name=M6 l=2u w=5u ng=1 m=30 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -320 0 0 {name=M6C l=0.5u w=5u ng=1 m=30 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 200 0 0 {name=M5R l=0.45u w=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=M4R l=1.4u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 420 0 1 {name=MN0 l=2u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 420 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 240 0 0 {name=MRR l=2u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 220 2 0 {name=MRA l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 220 0 0 {name=MRB l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 -30 0 0 {name=CC model=cap_cmim w=31.5u l=31.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1220 110 0 0 {name=CG model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=M5 l=0.45u w=540u ng=27 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 200 1 0 {name=M7 l=0.6u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -350 2 0 {name=MF l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -350 2 1 {name=MFR l=1u w=10u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 450 0 0 {name=MNS l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 -490 2 0 {name=CF model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_wire.sym} 580 -200 0 1 {name=l8 sig_type=std_logic lab=PG}
C {lab_wire.sym} 1000 -460 0 1 {name=l9 sig_type=std_logic lab=PBF}
C {lab_wire.sym} 220 -390 0 1 {name=l1 sig_type=std_logic lab=P0}
C {lab_wire.sym} -20 -390 0 0 {name=l2 sig_type=std_logic lab=PR}
C {lab_wire.sym} 1420 -390 0 1 {name=l3 sig_type=std_logic lab=P6}
C {lab_wire.sym} 220 -260 0 1 {name=l4 sig_type=std_logic lab=PB}
C {lab_wire.sym} -20 120 0 0 {name=l5 sig_type=std_logic lab=DR}
C {lab_wire.sym} 400 300 0 1 {name=l6 sig_type=std_logic lab=G2R}
C {lab_wire.sym} 1190 0 0 1 {name=l7 sig_type=std_logic lab=G2}
T {bias mirrors} -60 -575 0 0 0.3 0.3 {}
T {follower} 1300 -575 0 0 0.3 0.3 {}
T {G2 replica} -320 95 0 0 0.3 0.3 {}
T {G2 pseudo-resistor} 770 95 0 0 0.3 0.3 {}
T {three units, 15 uA, L as M6} -300 -470 0 0 0.2 0.2 {}
T {cascode} -200 -330 0 0 0.2 0.2 {}
T {IBP diode, two 5 uA units} 340 -470 0 0 0.2 0.2 {}
T {input cascode} 340 -330 0 0 0.2 0.2 {}
T {0.37 V drop sets the cascode gates} 340 -215 0 0 0.2 0.2 {}
T {30 units, 150 uA, L 2u for low gm/Id within MN4C room} 1540 -470 0 0 0.2 0.2 {}
T {cascode for ro} 1540 -330 0 0 0.2 0.2 {}
T {wide for weak inversion, gm5 2.3 mS} 1435 55 0 0 0.2 0.2 {}
T {large against Cgs5 to keep Ro near 1/gm5} 880 -95 0 0 0.2 0.2 {}
T {divider with CC, D to S2 gain near 0.8} 1230 180 0 0 0.2 0.2 {}
T {L 0.6u for the 3.3 V gate, under 300 Ohm at ss_hot} 1820 250 0 0 0.2 0.2 {}
T {D level at 10 uA, 1.4u square trims the narrow-width shift} 240 95 0 0 0.2 0.2 {}
T {1/30 of M5 at 5 uA} -195 185 0 0 0.2 0.2 {}
T {IBN diode, two units} -490 480 0 0 0.2 0.2 {}
T {5 uA sink for M5R} 30 470 0 0 0.2 0.2 {}
T {replica, 2 units at 1 nA} 640 320 0 0 0.2 0.2 {}
T {one unit each way} 950 320 0 0 0.2 0.2 {}

N 320 -600 700 -600 {lab=VDD}
N 700 -600 760 -600 {lab=VDD}
N 760 -600 1420 -600 {lab=VDD}
N 220 600 580 600 {lab=VSS}
N 580 600 620 600 {lab=VSS}
N 620 600 840 600 {lab=VSS}
N 20 -460 50 -460 {lab=PBF}
N 50 -460 50 -540 {lab=PBF}
N 50 -540 500 -540 {lab=PBF}
N 320 -460 320 -490 {lab=VDD}
N 220 -490 320 -490 {lab=VDD}
N 320 -320 320 -350 {lab=VDD}
N 320 -350 320 -460 {lab=VDD}
N 220 -260 500 -260 {lab=PB}
N 500 -260 660 -260 {lab=PB}
N 500 -320 500 -260 {lab=PB}
N 660 -320 660 -260 {lab=PB}
N 320 -350 500 -350 {lab=VDD}
N 500 -380 500 -460 {lab=PBF}
N 500 -460 500 -540 {lab=PBF}
N 500 -460 760 -460 {lab=PBF}
N 760 -460 1380 -460 {lab=PBF}
N 760 -520 760 -600 {lab=VDD}
N 540 -350 580 -350 {lab=PG}
N 580 -350 620 -350 {lab=PG}
N 660 -380 660 -400 {lab=PG}
N 660 -400 580 -400 {lab=PG}
N 580 -400 580 -350 {lab=PG}
N 660 -350 700 -350 {lab=VDD}
N 700 -350 700 -600 {lab=VDD}
N 580 -350 580 420 {lab=PG}
N -200 360 520 360 {lab=IBN}
N 520 360 520 450 {lab=IBN}
N 520 450 540 450 {lab=IBN}
N 580 480 580 600 {lab=VSS}
N 580 450 620 450 {lab=VSS}
N 620 450 620 600 {lab=VSS}
T {PB filter} 470 -575 0 0 0.3 0.3 {}
T {MOS resistor, about 80 MOhm at Vds 0} 250 -295 0 0 0.2 0.2 {}
T {replica, one subthreshold Vsg below PB} 680 -300 0 0 0.2 0.2 {}
T {0.22 uA, 1/40 of the IBN diode} 600 500 0 0 0.2 0.2 {}
T {R C near 115 us with MF} 780 -530 0 0 0.2 0.2 {}
