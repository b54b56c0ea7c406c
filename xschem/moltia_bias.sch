v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -40 -460 0 1 {name=p1 lab=VDD}
C {iopin.sym} -40 340 0 1 {name=p2 lab=VSS}
C {iopin.sym} -40 80 0 1 {name=p3 lab=IREF}
C {iopin.sym} 3700 -100 0 0 {name=p4 lab=IBN_F}
C {iopin.sym} 3700 -20 0 0 {name=p5 lab=IBP_F}
C {iopin.sym} 3700 60 0 0 {name=p6 lab=IPR_F}
C {iopin.sym} 3700 -140 0 0 {name=p7 lab=IBN_S}
C {iopin.sym} 3700 20 0 0 {name=p8 lab=IBP_S}
C {iopin.sym} 3700 -220 0 0 {name=p9 lab=IPR_S}
C {iopin.sym} 3700 -180 0 0 {name=p10 lab=IBN_D}
C {iopin.sym} 3700 -260 0 0 {name=p11 lab=IPR_D}
T {reference input} 200 -530 0 0 0.3 0.3 {}
T {PMOS reference} 500 -530 0 0 0.3 0.3 {}
T {sources for IBN pins} 1100 -530 0 0 0.3 0.3 {}
T {sinks for IBP pins} 1100 380 0 0 0.3 0.3 {}
T {nanoampere pseudo-resistor currents} 2100 -530 0 0 0.3 0.3 {}
C {lab_wire.sym} 460 300 0 0 {name=l1 sig_type=std_logic lab=NB}
C {lab_wire.sym} 580 -60 0 0 {name=l2 sig_type=std_logic lab=PR}
C {lab_wire.sym} 800 -200 0 0 {name=l3 sig_type=std_logic lab=PC}
C {lab_wire.sym} 580 -310 0 0 {name=l4 sig_type=std_logic lab=P0}
C {lab_wire.sym} 580 190 0 0 {name=l5 sig_type=std_logic lab=N1}
C {lab_wire.sym} 880 190 0 0 {name=l6 sig_type=std_logic lab=N2}
C {lab_wire.sym} 1180 190 0 0 {name=l7 sig_type=std_logic lab=N3}
C {lab_wire.sym} 1480 190 0 0 {name=l8 sig_type=std_logic lab=N4}
C {lab_wire.sym} 1180 -310 0 0 {name=l9 sig_type=std_logic lab=P2}
C {lab_wire.sym} 1480 -310 0 0 {name=l10 sig_type=std_logic lab=P3}
C {lab_wire.sym} 1780 -310 0 0 {name=l11 sig_type=std_logic lab=P4}
C {lab_wire.sym} 2180 170 0 0 {name=l12 sig_type=std_logic lab=NS}
C {lab_wire.sym} 2520 -290 0 0 {name=l13 sig_type=std_logic lab=PF}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 240 0 1 {name=MN0 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
T {unit sink, L 2u for matching} 195 235 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 140 0 1 {name=MN0C model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
T {stacked diode,
IREF pin is the cascode gate} 195 130 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 240 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 140 0 0 {name=MN1C model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -360 0 1 {name=MP0 model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
T {unit source, L 2u for matching} 495 -365 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -260 0 1 {name=MP0C model=sg13_hv_pmos spiceprefix=X w=32u l=1u ng=4 m=1}
T {low-voltage cascode, W/L 32,
low VSG lets PC clear MN2C} 495 -270 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 240 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 140 0 0 {name=MN2C model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -360 0 1 {name=MPCB model=sg13_hv_pmos spiceprefix=X w=4u l=3u ng=1 m=1}
T {PC midway between
MN2C and MP0 limits} 960 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -360 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -260 0 0 {name=MP2C model=sg13_hv_pmos spiceprefix=X w=32u l=1u ng=4 m=1}
T {same as MP0C} 1265 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 240 0 0 {name=MN3 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 140 0 0 {name=MN3C model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -360 0 0 {name=MP3 model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -260 0 0 {name=MP3C model=sg13_hv_pmos spiceprefix=X w=32u l=1u ng=4 m=1}
T {same as MP0C} 1565 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 240 0 0 {name=MN4 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 140 0 0 {name=MN4C model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -360 0 0 {name=MP4 model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -260 0 0 {name=MP4C model=sg13_hv_pmos spiceprefix=X w=32u l=1u ng=4 m=1}
T {same as MP0C} 1865 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 240 0 0 {name=MN5 model=sg13_hv_nmos spiceprefix=X w=0.5u l=32u ng=1 m=1}
T {about 1/70 of IREF} 2265 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -360 0 1 {name=MPS model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=1}
T {wide diode, weak inversion} 2095 -365 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -360 0 0 {name=MPF model=sg13_hv_pmos spiceprefix=X w=1u l=10u ng=1 m=1}
T {about 1 nA for the sink} 2605 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 240 0 1 {name=MNF model=sg13_hv_nmos spiceprefix=X w=1u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 240 0 0 {name=MNFO model=sg13_hv_nmos spiceprefix=X w=1u l=10u ng=1 m=1}
T {1:1 sink copy} 2905 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -360 0 0 {name=MPSO model=sg13_hv_pmos spiceprefix=X w=1u l=10u ng=1 m=1}
T {1/100 in W/L, about 1 nA} 3205 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -360 0 0 {name=MPDO model=sg13_hv_pmos spiceprefix=X w=1u l=10u ng=1 m=1}
T {1/100 in W/L, about 1 nA} 3505 -365 0 0 0.2 0.2 {}
N 280 270 280 340 {lab=VSS}
N 280 170 280 190 {lab=NB}
N 280 190 280 210 {lab=NB}
N 272 140 280 140 {lab=VSS}
N 272 240 280 240 {lab=VSS}
N 272 140 272 240 {lab=VSS}
N 272 240 272 270 {lab=VSS}
N 272 270 280 270 {lab=VSS}
N -40 80 280 80 {lab=IREF}
N 280 80 280 110 {lab=IREF}
N 320 140 340 140 {lab=IREF}
N 340 80 340 140 {lab=IREF}
N 280 80 340 80 {lab=IREF}
N 280 190 340 190 {lab=NB}
N 340 190 340 240 {lab=NB}
N 320 240 340 240 {lab=NB}
N 340 240 340 300 {lab=NB}
N 580 270 580 340 {lab=VSS}
N 580 170 580 190 {lab=N1}
N 580 190 580 210 {lab=N1}
N 580 140 588 140 {lab=VSS}
N 580 240 588 240 {lab=VSS}
N 588 140 588 240 {lab=VSS}
N 588 240 588 270 {lab=VSS}
N 580 270 588 270 {lab=VSS}
N 520 240 540 240 {lab=NB}
N 520 240 520 300 {lab=NB}
N 520 140 540 140 {lab=IREF}
N 520 80 520 140 {lab=IREF}
N 580 -460 580 -390 {lab=VDD}
N 580 -330 580 -310 {lab=P0}
N 580 -310 580 -290 {lab=P0}
N 572 -260 580 -260 {lab=VDD}
N 572 -360 580 -360 {lab=VDD}
N 572 -390 572 -360 {lab=VDD}
N 572 -360 572 -260 {lab=VDD}
N 572 -390 580 -390 {lab=VDD}
N 580 -230 580 -170 {lab=PR}
N 580 -170 580 -60 {lab=PR}
N 580 -60 580 110 {lab=PR}
N 580 -170 660 -170 {lab=PR}
N 660 -360 660 -170 {lab=PR}
N 660 -420 660 -360 {lab=PR}
N 620 -360 660 -360 {lab=PR}
N 620 -260 640 -260 {lab=PC}
N 640 -260 640 -200 {lab=PC}
N 880 270 880 340 {lab=VSS}
N 880 170 880 190 {lab=N2}
N 880 190 880 210 {lab=N2}
N 880 140 888 140 {lab=VSS}
N 880 240 888 240 {lab=VSS}
N 888 140 888 240 {lab=VSS}
N 888 240 888 270 {lab=VSS}
N 880 270 888 270 {lab=VSS}
N 820 240 840 240 {lab=NB}
N 820 240 820 300 {lab=NB}
N 820 140 840 140 {lab=IREF}
N 820 80 820 140 {lab=IREF}
N 880 -460 880 -390 {lab=VDD}
N 872 -360 880 -360 {lab=VDD}
N 872 -390 872 -360 {lab=VDD}
N 872 -390 880 -390 {lab=VDD}
N 880 -330 880 -200 {lab=PC}
N 880 -200 880 110 {lab=PC}
N 920 -360 940 -360 {lab=PC}
N 940 -360 940 -200 {lab=PC}
N 1180 -460 1180 -390 {lab=VDD}
N 1180 -330 1180 -310 {lab=P2}
N 1180 -310 1180 -290 {lab=P2}
N 1180 -260 1188 -260 {lab=VDD}
N 1180 -360 1188 -360 {lab=VDD}
N 1188 -390 1188 -360 {lab=VDD}
N 1188 -360 1188 -260 {lab=VDD}
N 1180 -390 1188 -390 {lab=VDD}
N 1120 -360 1140 -360 {lab=PR}
N 1120 -420 1120 -360 {lab=PR}
N 1120 -260 1140 -260 {lab=PC}
N 1120 -260 1120 -200 {lab=PC}
N 1180 270 1180 340 {lab=VSS}
N 1180 170 1180 190 {lab=N3}
N 1180 190 1180 210 {lab=N3}
N 1180 140 1188 140 {lab=VSS}
N 1180 240 1188 240 {lab=VSS}
N 1188 140 1188 240 {lab=VSS}
N 1188 240 1188 270 {lab=VSS}
N 1180 270 1188 270 {lab=VSS}
N 1120 240 1140 240 {lab=NB}
N 1120 240 1120 300 {lab=NB}
N 1120 140 1140 140 {lab=IREF}
N 1120 80 1120 140 {lab=IREF}
N 1480 -460 1480 -390 {lab=VDD}
N 1480 -330 1480 -310 {lab=P3}
N 1480 -310 1480 -290 {lab=P3}
N 1480 -260 1488 -260 {lab=VDD}
N 1480 -360 1488 -360 {lab=VDD}
N 1488 -390 1488 -360 {lab=VDD}
N 1488 -360 1488 -260 {lab=VDD}
N 1480 -390 1488 -390 {lab=VDD}
N 1420 -360 1440 -360 {lab=PR}
N 1420 -420 1420 -360 {lab=PR}
N 1420 -260 1440 -260 {lab=PC}
N 1420 -260 1420 -200 {lab=PC}
N 1480 270 1480 340 {lab=VSS}
N 1480 170 1480 190 {lab=N4}
N 1480 190 1480 210 {lab=N4}
N 1480 140 1488 140 {lab=VSS}
N 1480 240 1488 240 {lab=VSS}
N 1488 140 1488 240 {lab=VSS}
N 1488 240 1488 270 {lab=VSS}
N 1480 270 1488 270 {lab=VSS}
N 1420 240 1440 240 {lab=NB}
N 1420 240 1420 300 {lab=NB}
N 1420 140 1440 140 {lab=IREF}
N 1420 80 1420 140 {lab=IREF}
N 1780 -460 1780 -390 {lab=VDD}
N 1780 -330 1780 -310 {lab=P4}
N 1780 -310 1780 -290 {lab=P4}
N 1780 -260 1788 -260 {lab=VDD}
N 1780 -360 1788 -360 {lab=VDD}
N 1788 -390 1788 -360 {lab=VDD}
N 1788 -360 1788 -260 {lab=VDD}
N 1780 -390 1788 -390 {lab=VDD}
N 1720 -360 1740 -360 {lab=PR}
N 1720 -420 1720 -360 {lab=PR}
N 1720 -260 1740 -260 {lab=PC}
N 1720 -260 1720 -200 {lab=PC}
N 2180 270 2180 340 {lab=VSS}
N 2180 240 2188 240 {lab=VSS}
N 2188 240 2188 270 {lab=VSS}
N 2180 270 2188 270 {lab=VSS}
N 2120 240 2140 240 {lab=NB}
N 2120 240 2120 300 {lab=NB}
N 2180 -460 2180 -390 {lab=VDD}
N 2172 -360 2180 -360 {lab=VDD}
N 2172 -390 2172 -360 {lab=VDD}
N 2172 -390 2180 -390 {lab=VDD}
N 2180 -330 2180 -310 {lab=NS}
N 2180 -310 2180 170 {lab=NS}
N 2180 170 2180 210 {lab=NS}
N 2180 -310 2240 -310 {lab=NS}
N 2240 -360 2240 -310 {lab=NS}
N 2240 -420 2240 -360 {lab=NS}
N 2220 -360 2240 -360 {lab=NS}
N 2520 -460 2520 -390 {lab=VDD}
N 2520 -360 2528 -360 {lab=VDD}
N 2528 -390 2528 -360 {lab=VDD}
N 2520 -390 2528 -390 {lab=VDD}
N 2460 -360 2480 -360 {lab=NS}
N 2460 -420 2460 -360 {lab=NS}
N 2520 270 2520 340 {lab=VSS}
N 2512 240 2520 240 {lab=VSS}
N 2512 240 2512 270 {lab=VSS}
N 2512 270 2520 270 {lab=VSS}
N 2520 -330 2520 -290 {lab=PF}
N 2520 -290 2520 190 {lab=PF}
N 2520 190 2520 210 {lab=PF}
N 2520 190 2580 190 {lab=PF}
N 2580 190 2580 240 {lab=PF}
N 2580 240 2580 300 {lab=PF}
N 2560 240 2580 240 {lab=PF}
N 2820 270 2820 340 {lab=VSS}
N 2820 240 2828 240 {lab=VSS}
N 2828 240 2828 270 {lab=VSS}
N 2820 270 2828 270 {lab=VSS}
N 2760 240 2780 240 {lab=PF}
N 2760 240 2760 300 {lab=PF}
N 3120 -460 3120 -390 {lab=VDD}
N 3120 -360 3128 -360 {lab=VDD}
N 3128 -390 3128 -360 {lab=VDD}
N 3120 -390 3128 -390 {lab=VDD}
N 3060 -360 3080 -360 {lab=NS}
N 3060 -420 3060 -360 {lab=NS}
N 3420 -460 3420 -390 {lab=VDD}
N 3420 -360 3428 -360 {lab=VDD}
N 3428 -390 3428 -360 {lab=VDD}
N 3420 -390 3428 -390 {lab=VDD}
N 3360 -360 3380 -360 {lab=NS}
N 3360 -420 3360 -360 {lab=NS}
N 340 80 520 80 {lab=IREF}
N 520 80 820 80 {lab=IREF}
N 820 80 1120 80 {lab=IREF}
N 1120 80 1420 80 {lab=IREF}
N 340 300 460 300 {lab=NB}
N 460 300 520 300 {lab=NB}
N 520 300 820 300 {lab=NB}
N 820 300 1120 300 {lab=NB}
N 1120 300 1420 300 {lab=NB}
N 1420 300 2120 300 {lab=NB}
N 660 -420 1120 -420 {lab=PR}
N 1120 -420 1420 -420 {lab=PR}
N 1420 -420 1720 -420 {lab=PR}
N 640 -200 800 -200 {lab=PC}
N 800 -200 880 -200 {lab=PC}
N 880 -200 940 -200 {lab=PC}
N 940 -200 1120 -200 {lab=PC}
N 1120 -200 1420 -200 {lab=PC}
N 1420 -200 1720 -200 {lab=PC}
N 2240 -420 2460 -420 {lab=NS}
N 2460 -420 3060 -420 {lab=NS}
N 3060 -420 3360 -420 {lab=NS}
N 2580 300 2760 300 {lab=PF}
N 1180 -230 1180 -100 {lab=IBN_F}
N 1180 -100 3700 -100 {lab=IBN_F}
N 1180 -20 1180 110 {lab=IBP_F}
N 1180 -20 3700 -20 {lab=IBP_F}
N 1480 -230 1480 -140 {lab=IBN_S}
N 1480 -140 3700 -140 {lab=IBN_S}
N 1480 20 1480 110 {lab=IBP_S}
N 1480 20 3700 20 {lab=IBP_S}
N 1780 -230 1780 -180 {lab=IBN_D}
N 1780 -180 3700 -180 {lab=IBN_D}
N 2820 60 2820 210 {lab=IPR_F}
N 2820 60 3700 60 {lab=IPR_F}
N 3120 -330 3120 -220 {lab=IPR_S}
N 3120 -220 3700 -220 {lab=IPR_S}
N 3420 -330 3420 -260 {lab=IPR_D}
N 3420 -260 3700 -260 {lab=IPR_D}
N -40 -460 580 -460 {lab=VDD}
N 580 -460 880 -460 {lab=VDD}
N 880 -460 1180 -460 {lab=VDD}
N 1180 -460 1480 -460 {lab=VDD}
N 1480 -460 1780 -460 {lab=VDD}
N 1780 -460 2180 -460 {lab=VDD}
N 2180 -460 2520 -460 {lab=VDD}
N 2520 -460 3120 -460 {lab=VDD}
N 3120 -460 3420 -460 {lab=VDD}
N -40 340 280 340 {lab=VSS}
N 280 340 580 340 {lab=VSS}
N 580 340 880 340 {lab=VSS}
N 880 340 1180 340 {lab=VSS}
N 1180 340 1480 340 {lab=VSS}
N 1480 340 2180 340 {lab=VSS}
N 2180 340 2520 340 {lab=VSS}
N 2520 340 2820 340 {lab=VSS}
