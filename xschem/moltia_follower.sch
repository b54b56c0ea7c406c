v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=D}
C {iopin.sym} -260 -160 0 0 {name=p9 lab=DF}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=S2}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=VCTRL}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=IBN}
C {iopin.sym} -200 -80 0 0 {name=p7 lab=IBP}
C {iopin.sym} -200 -60 0 0 {name=p8 lab=IPR}
T {bias mirrors} -60 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=MN0 l=2u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l1 sig_type=std_logic lab=IBN}
C {lab_pin.sym} -20 40 0 0 {name=l2 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 20 70 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 40 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {IBN diode, two units} 110 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l5 sig_type=std_logic lab=G2R}
C {lab_pin.sym} -20 240 0 0 {name=l6 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 20 270 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {5 uA sink for M5R} 110 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=MP0 l=1u w=5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l9 sig_type=std_logic lab=P0}
C {lab_pin.sym} -20 440 0 0 {name=l10 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 410 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 440 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {IBP diode, two 5 uA units} 110 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MP0C l=0.5u w=5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l13 sig_type=std_logic lab=PB}
C {lab_pin.sym} -20 640 0 0 {name=l14 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 20 610 0 1 {name=l15 sig_type=std_logic lab=P0}
C {lab_pin.sym} 20 640 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {input cascode} 110 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 840 0 0 {name=RC w=0.5u l=85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 810 0 1 {name=l17 sig_type=std_logic lab=PB}
C {lab_pin.sym} 0 870 0 1 {name=l18 sig_type=std_logic lab=IBP}
T {0.45 V drop sets the cascode gates} 110 850 0 0 0.2 0.2 {}
T {follower} 460 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 40 0 0 {name=M6 l=1u w=5u ng=1 m=30 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l19 sig_type=std_logic lab=P6}
C {lab_pin.sym} 500 40 0 0 {name=l20 sig_type=std_logic lab=PB}
C {lab_pin.sym} 540 10 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 40 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {30 units, 150 uA} 630 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 240 0 0 {name=M6C l=0.5u w=5u ng=1 m=30 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l23 sig_type=std_logic lab=S2}
C {lab_pin.sym} 500 240 0 0 {name=l24 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 540 210 0 1 {name=l25 sig_type=std_logic lab=P6}
C {lab_pin.sym} 540 240 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {cascode for ro} 630 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 440 0 0 {name=M5 l=0.45u w=540u ng=27 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 470 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 440 0 0 {name=l28 sig_type=std_logic lab=G2}
C {lab_pin.sym} 540 410 0 1 {name=l29 sig_type=std_logic lab=S2}
C {lab_pin.sym} 540 440 0 1 {name=l30 sig_type=std_logic lab=S2}
T {wide for weak inversion, gm5 2.3 mS} 630 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 640 0 0 {name=CC model=cap_cmim w=31.5u l=31.5u m=1 spiceprefix=X}
C {lab_pin.sym} 520 610 0 1 {name=l31 sig_type=std_logic lab=D}
C {lab_pin.sym} 520 670 0 1 {name=l32 sig_type=std_logic lab=G2}
T {large against Cgs5 to keep Ro near 1/gm5} 630 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 840 0 0 {name=CG model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 520 810 0 1 {name=l33 sig_type=std_logic lab=G2}
C {lab_pin.sym} 520 870 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {divider with CC for a of 0.78} 630 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1040 0 0 {name=M7 l=0.6u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1010 0 1 {name=l35 sig_type=std_logic lab=DF}
C {lab_pin.sym} 500 1040 0 0 {name=l36 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 540 1070 0 1 {name=l37 sig_type=std_logic lab=S2}
C {lab_pin.sym} 540 1040 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {L 0.6u for the 3.3 V gate, under 300 Ohm at ss_hot} 630 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1240 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 520 1210 0 1 {name=l39 sig_type=std_logic lab=S2}
C {lab_pin.sym} 520 1270 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {S2 wire to the drive stage} 630 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1440 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 1410 0 1 {name=l41 sig_type=std_logic lab=G2}
C {lab_pin.sym} 520 1470 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {G2 wire} 630 1450 0 0 0.2 0.2 {}
T {G2 replica} 980 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 40 0 0 {name=MPR l=1u w=5u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l43 sig_type=std_logic lab=PR}
C {lab_pin.sym} 1020 40 0 0 {name=l44 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1060 10 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 40 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {three units, 15 uA} 1150 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 240 0 0 {name=MPRC l=0.5u w=5u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l47 sig_type=std_logic lab=DR}
C {lab_pin.sym} 1020 240 0 0 {name=l48 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 1060 210 0 1 {name=l49 sig_type=std_logic lab=PR}
C {lab_pin.sym} 1060 240 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {cascode} 1150 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 440 0 0 {name=M4R l=1.4u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 470 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 440 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 410 0 1 {name=l53 sig_type=std_logic lab=DR}
C {lab_pin.sym} 1060 440 0 1 {name=l54 sig_type=std_logic lab=DR}
T {D level at 10 uA, 1.4u square trims the narrow-width shift} 1150 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 640 0 0 {name=M5R l=0.45u w=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 670 0 1 {name=l55 sig_type=std_logic lab=G2R}
C {lab_pin.sym} 1020 640 0 0 {name=l56 sig_type=std_logic lab=G2R}
C {lab_pin.sym} 1060 610 0 1 {name=l57 sig_type=std_logic lab=DR}
C {lab_pin.sym} 1060 640 0 1 {name=l58 sig_type=std_logic lab=DR}
T {1/30 of M5 at 5 uA} 1150 650 0 0 0.2 0.2 {}
T {G2 pseudo-resistor} 1500 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 40 0 0 {name=MRR l=2u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 10 0 1 {name=l59 sig_type=std_logic lab=IPR}
C {lab_pin.sym} 1540 40 0 0 {name=l60 sig_type=std_logic lab=IPR}
C {lab_pin.sym} 1580 70 0 1 {name=l61 sig_type=std_logic lab=G2R}
C {lab_pin.sym} 1580 40 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {replica, 2 units at 1 nA} 1670 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 240 0 0 {name=MRA l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 210 0 1 {name=l63 sig_type=std_logic lab=G2R}
C {lab_pin.sym} 1540 240 0 0 {name=l64 sig_type=std_logic lab=IPR}
C {lab_pin.sym} 1580 270 0 1 {name=l65 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1580 240 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {one unit each way} 1670 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 440 0 0 {name=MRB l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 1 {name=l67 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1540 440 0 0 {name=l68 sig_type=std_logic lab=IPR}
C {lab_pin.sym} 1580 470 0 1 {name=l69 sig_type=std_logic lab=G2R}
C {lab_pin.sym} 1580 440 0 1 {name=l70 sig_type=std_logic lab=VSS}
