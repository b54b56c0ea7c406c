v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -40 -460 0 1 {name=p1 lab=VDD}
C {iopin.sym} -40 400 0 1 {name=p2 lab=VSS}
C {iopin.sym} -40 80 0 1 {name=p3 lab=IREF}
C {iopin.sym} 4850 -100 0 0 {name=p4 lab=IBN_F}
C {iopin.sym} 4850 -20 0 0 {name=p5 lab=IBP_F}
C {iopin.sym} 4850 60 0 0 {name=p6 lab=IPR_F}
C {iopin.sym} 4850 -140 0 0 {name=p7 lab=IBN_S}
C {iopin.sym} 4850 20 0 0 {name=p8 lab=IBP_S}
C {iopin.sym} 4850 -220 0 0 {name=p9 lab=IPR_S}
C {iopin.sym} 4850 -180 0 0 {name=p10 lab=IBN_D}
C {iopin.sym} 4850 -260 0 0 {name=p11 lab=IPR_D}
T {reference input} 200 -530 0 0 0.3 0.3 {}
T {PMOS reference} 1000 -530 0 0 0.3 0.3 {}
T {sources for IBN pins} 2250 -530 0 0 0.3 0.3 {}
T {sinks for IBP pins} 2250 440 0 0 0.3 0.3 {}
T {nanoampere pseudo-resistor currents} 3250 -530 0 0 0.3 0.3 {}
C {lab_wire.sym} 460 300 0 0 {name=l1 sig_type=std_logic lab=NB}
C {lab_wire.sym} 1080 -120 0 0 {name=l2 sig_type=std_logic lab=PR}
C {lab_wire.sym} 1950 -200 0 0 {name=l3 sig_type=std_logic lab=PC}
C {lab_wire.sym} 1080 -310 0 0 {name=l4 sig_type=std_logic lab=P0}
C {lab_wire.sym} 1080 190 0 0 {name=l5 sig_type=std_logic lab=N1}
C {lab_wire.sym} 2030 190 0 0 {name=l6 sig_type=std_logic lab=N2}
C {lab_wire.sym} 2330 190 0 0 {name=l7 sig_type=std_logic lab=N3}
C {lab_wire.sym} 2630 190 0 0 {name=l8 sig_type=std_logic lab=N4}
C {lab_wire.sym} 2330 -310 0 0 {name=l9 sig_type=std_logic lab=P2}
C {lab_wire.sym} 2630 -310 0 0 {name=l10 sig_type=std_logic lab=P3}
C {lab_wire.sym} 2930 -310 0 0 {name=l11 sig_type=std_logic lab=P4}
C {lab_wire.sym} 3330 170 0 0 {name=l12 sig_type=std_logic lab=NS}
C {lab_wire.sym} 3670 -290 0 0 {name=l13 sig_type=std_logic lab=PF}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 240 0 1 {name=MN0 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
T {unit sink, L 2u for matching} 195 235 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 140 0 1 {name=MN0C model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
T {stacked diode,
IREF pin is the cascode gate} 195 130 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 240 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 140 0 0 {name=MN1C model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -360 0 1 {name=MP0 model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
T {unit source, L 2u for matching} 995 -365 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -260 0 1 {name=MP0C model=sg13_hv_pmos spiceprefix=X w=32u l=1u ng=4 m=1}
T {low-voltage cascode, W/L 32,
low VSG lets PC clear MN2C} 995 -270 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2010 240 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2010 140 0 0 {name=MN2C model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2050 -360 0 1 {name=MPCB model=sg13_hv_pmos spiceprefix=X w=4u l=3u ng=1 m=1}
T {PC midway between
MN2C and MP0 limits} 2110 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2310 -360 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2310 -260 0 0 {name=MP2C model=sg13_hv_pmos spiceprefix=X w=32u l=1u ng=4 m=1}
T {same as MP0C} 2415 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2310 240 0 0 {name=MN3 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2310 140 0 0 {name=MN3C model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2610 -360 0 0 {name=MP3 model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2610 -260 0 0 {name=MP3C model=sg13_hv_pmos spiceprefix=X w=32u l=1u ng=4 m=1}
T {same as MP0C} 2715 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2610 240 0 0 {name=MN4 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2610 140 0 0 {name=MN4C model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2910 -360 0 0 {name=MP4 model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2910 -260 0 0 {name=MP4C model=sg13_hv_pmos spiceprefix=X w=32u l=1u ng=4 m=1}
T {same as MP0C} 3015 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3310 240 0 0 {name=MN5 model=sg13_hv_nmos spiceprefix=X w=0.5u l=32u ng=1 m=1}
T {about 1/70 of IREF} 3415 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3350 -360 0 1 {name=MPS model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=1}
T {wide diode, weak inversion} 3245 -365 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3650 -360 0 0 {name=MPF model=sg13_hv_pmos spiceprefix=X w=1u l=10u ng=1 m=1}
T {about 1 nA for the sink} 3755 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3690 240 0 1 {name=MNF model=sg13_hv_nmos spiceprefix=X w=1u l=10u ng=1 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3950 240 0 0 {name=MNFO model=sg13_hv_nmos spiceprefix=X w=1u l=10u ng=1 m=1}
T {1:1 sink copy} 4055 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4250 -360 0 0 {name=MPSO model=sg13_hv_pmos spiceprefix=X w=1u l=10u ng=1 m=1}
T {1/100 in W/L, about 1 nA} 4355 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4550 -360 0 0 {name=MPDO model=sg13_hv_pmos spiceprefix=X w=1u l=10u ng=1 m=1}
T {1/100 in W/L, about 1 nA} 4655 -365 0 0 0.2 0.2 {}
N 280 270 280 400 {lab=VSS}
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
N 1080 270 1080 400 {lab=VSS}
N 1080 170 1080 190 {lab=N1}
N 1080 190 1080 210 {lab=N1}
N 1080 140 1088 140 {lab=VSS}
N 1080 240 1088 240 {lab=VSS}
N 1088 140 1088 240 {lab=VSS}
N 1088 240 1088 270 {lab=VSS}
N 1080 270 1088 270 {lab=VSS}
N 1020 240 1040 240 {lab=NB}
N 1020 240 1020 300 {lab=NB}
N 1020 140 1040 140 {lab=IREF}
N 1020 80 1020 140 {lab=IREF}
N 1080 -460 1080 -390 {lab=VDD}
N 1080 -330 1080 -310 {lab=P0}
N 1080 -310 1080 -290 {lab=P0}
N 1072 -260 1080 -260 {lab=VDD}
N 1072 -360 1080 -360 {lab=VDD}
N 1072 -390 1072 -360 {lab=VDD}
N 1072 -360 1072 -260 {lab=VDD}
N 1072 -390 1080 -390 {lab=VDD}
N 1080 -230 1080 -170 {lab=PR}
N 1080 -170 1160 -170 {lab=PR}
N 1120 -360 1160 -360 {lab=PR}
N 1120 -260 1140 -260 {lab=PC}
N 1140 -260 1140 -200 {lab=PC}
N 2030 270 2030 400 {lab=VSS}
N 2030 170 2030 190 {lab=N2}
N 2030 190 2030 210 {lab=N2}
N 2030 140 2038 140 {lab=VSS}
N 2030 240 2038 240 {lab=VSS}
N 2038 140 2038 240 {lab=VSS}
N 2038 240 2038 270 {lab=VSS}
N 2030 270 2038 270 {lab=VSS}
N 1970 240 1990 240 {lab=NB}
N 1970 240 1970 300 {lab=NB}
N 1970 140 1990 140 {lab=IREF}
N 1970 80 1970 140 {lab=IREF}
N 2030 -460 2030 -390 {lab=VDD}
N 2022 -360 2030 -360 {lab=VDD}
N 2022 -390 2022 -360 {lab=VDD}
N 2022 -390 2030 -390 {lab=VDD}
N 2030 -330 2030 -200 {lab=PC}
N 2030 -200 2030 110 {lab=PC}
N 2070 -360 2090 -360 {lab=PC}
N 2090 -360 2090 -200 {lab=PC}
N 2330 -460 2330 -390 {lab=VDD}
N 2330 -330 2330 -310 {lab=P2}
N 2330 -310 2330 -290 {lab=P2}
N 2330 -260 2338 -260 {lab=VDD}
N 2330 -360 2338 -360 {lab=VDD}
N 2338 -390 2338 -360 {lab=VDD}
N 2338 -360 2338 -260 {lab=VDD}
N 2330 -390 2338 -390 {lab=VDD}
N 2270 -360 2290 -360 {lab=PR}
N 2270 -420 2270 -360 {lab=PR}
N 2270 -260 2290 -260 {lab=PC}
N 2270 -260 2270 -200 {lab=PC}
N 2330 270 2330 400 {lab=VSS}
N 2330 170 2330 190 {lab=N3}
N 2330 190 2330 210 {lab=N3}
N 2330 140 2338 140 {lab=VSS}
N 2330 240 2338 240 {lab=VSS}
N 2338 140 2338 240 {lab=VSS}
N 2338 240 2338 270 {lab=VSS}
N 2330 270 2338 270 {lab=VSS}
N 2270 240 2290 240 {lab=NB}
N 2270 240 2270 300 {lab=NB}
N 2270 140 2290 140 {lab=IREF}
N 2270 80 2270 140 {lab=IREF}
N 2630 -460 2630 -390 {lab=VDD}
N 2630 -330 2630 -310 {lab=P3}
N 2630 -310 2630 -290 {lab=P3}
N 2630 -260 2638 -260 {lab=VDD}
N 2630 -360 2638 -360 {lab=VDD}
N 2638 -390 2638 -360 {lab=VDD}
N 2638 -360 2638 -260 {lab=VDD}
N 2630 -390 2638 -390 {lab=VDD}
N 2570 -360 2590 -360 {lab=PR}
N 2570 -420 2570 -360 {lab=PR}
N 2570 -260 2590 -260 {lab=PC}
N 2570 -260 2570 -200 {lab=PC}
N 2630 270 2630 400 {lab=VSS}
N 2630 170 2630 190 {lab=N4}
N 2630 190 2630 210 {lab=N4}
N 2630 140 2638 140 {lab=VSS}
N 2630 240 2638 240 {lab=VSS}
N 2638 140 2638 240 {lab=VSS}
N 2638 240 2638 270 {lab=VSS}
N 2630 270 2638 270 {lab=VSS}
N 2570 240 2590 240 {lab=NB}
N 2570 240 2570 300 {lab=NB}
N 2570 140 2590 140 {lab=IREF}
N 2570 80 2570 140 {lab=IREF}
N 2930 -460 2930 -390 {lab=VDD}
N 2930 -330 2930 -310 {lab=P4}
N 2930 -310 2930 -290 {lab=P4}
N 2930 -260 2938 -260 {lab=VDD}
N 2930 -360 2938 -360 {lab=VDD}
N 2938 -390 2938 -360 {lab=VDD}
N 2938 -360 2938 -260 {lab=VDD}
N 2930 -390 2938 -390 {lab=VDD}
N 2870 -360 2890 -360 {lab=PR}
N 2870 -420 2870 -360 {lab=PR}
N 2870 -260 2890 -260 {lab=PC}
N 2870 -260 2870 -200 {lab=PC}
N 3330 270 3330 400 {lab=VSS}
N 3330 240 3338 240 {lab=VSS}
N 3338 240 3338 270 {lab=VSS}
N 3330 270 3338 270 {lab=VSS}
N 3270 240 3290 240 {lab=NB}
N 3330 -460 3330 -390 {lab=VDD}
N 3322 -360 3330 -360 {lab=VDD}
N 3322 -390 3322 -360 {lab=VDD}
N 3322 -390 3330 -390 {lab=VDD}
N 3330 -330 3330 -310 {lab=NS}
N 3330 170 3330 210 {lab=NS}
N 3330 -310 3390 -310 {lab=NS}
N 3390 -360 3390 -310 {lab=NS}
N 3390 -420 3390 -360 {lab=NS}
N 3370 -360 3390 -360 {lab=NS}
N 3670 -460 3670 -390 {lab=VDD}
N 3670 -360 3678 -360 {lab=VDD}
N 3678 -390 3678 -360 {lab=VDD}
N 3670 -390 3678 -390 {lab=VDD}
N 3610 -360 3630 -360 {lab=NS}
N 3610 -420 3610 -360 {lab=NS}
N 3670 270 3670 400 {lab=VSS}
N 3662 240 3670 240 {lab=VSS}
N 3662 240 3662 270 {lab=VSS}
N 3662 270 3670 270 {lab=VSS}
N 3670 -330 3670 -290 {lab=PF}
N 3670 -290 3670 190 {lab=PF}
N 3670 190 3670 210 {lab=PF}
N 3670 190 3730 190 {lab=PF}
N 3730 190 3730 240 {lab=PF}
N 3730 240 3730 300 {lab=PF}
N 3710 240 3730 240 {lab=PF}
N 3970 270 3970 400 {lab=VSS}
N 3970 240 3978 240 {lab=VSS}
N 3978 240 3978 270 {lab=VSS}
N 3970 270 3978 270 {lab=VSS}
N 3910 240 3930 240 {lab=PF}
N 3910 240 3910 300 {lab=PF}
N 4270 -460 4270 -390 {lab=VDD}
N 4270 -360 4278 -360 {lab=VDD}
N 4278 -390 4278 -360 {lab=VDD}
N 4270 -390 4278 -390 {lab=VDD}
N 4210 -360 4230 -360 {lab=NS}
N 4210 -420 4210 -360 {lab=NS}
N 4570 -460 4570 -390 {lab=VDD}
N 4570 -360 4578 -360 {lab=VDD}
N 4578 -390 4578 -360 {lab=VDD}
N 4570 -390 4578 -390 {lab=VDD}
N 4510 -360 4530 -360 {lab=NS}
N 4510 -420 4510 -360 {lab=NS}
N 340 80 1020 80 {lab=IREF}
N 1020 80 1970 80 {lab=IREF}
N 1970 80 2270 80 {lab=IREF}
N 2270 80 2570 80 {lab=IREF}
N 2270 -420 2570 -420 {lab=PR}
N 2570 -420 2870 -420 {lab=PR}
N 1140 -200 1950 -200 {lab=PC}
N 1950 -200 2030 -200 {lab=PC}
N 2030 -200 2090 -200 {lab=PC}
N 2090 -200 2270 -200 {lab=PC}
N 2270 -200 2570 -200 {lab=PC}
N 2570 -200 2870 -200 {lab=PC}
N 3390 -420 3610 -420 {lab=NS}
N 3610 -420 4210 -420 {lab=NS}
N 4210 -420 4510 -420 {lab=NS}
N 3730 300 3910 300 {lab=PF}
N 2330 -230 2330 -100 {lab=IBN_F}
N 2330 -100 4850 -100 {lab=IBN_F}
N 2330 -20 2330 110 {lab=IBP_F}
N 2330 -20 4850 -20 {lab=IBP_F}
N 2630 -230 2630 -140 {lab=IBN_S}
N 2630 -140 4850 -140 {lab=IBN_S}
N 2630 20 2630 110 {lab=IBP_S}
N 2630 20 4850 20 {lab=IBP_S}
N 2930 -230 2930 -180 {lab=IBN_D}
N 2930 -180 4850 -180 {lab=IBN_D}
N 3970 60 3970 210 {lab=IPR_F}
N 3970 60 4850 60 {lab=IPR_F}
N 4270 -330 4270 -220 {lab=IPR_S}
N 4270 -220 4850 -220 {lab=IPR_S}
N 4570 -330 4570 -260 {lab=IPR_D}
N 4570 -260 4850 -260 {lab=IPR_D}
N 2030 -460 2330 -460 {lab=VDD}
N 2330 -460 2630 -460 {lab=VDD}
N 2630 -460 2930 -460 {lab=VDD}
N 2930 -460 3330 -460 {lab=VDD}
N 3330 -460 3670 -460 {lab=VDD}
N 3670 -460 4270 -460 {lab=VDD}
N 4270 -460 4570 -460 {lab=VDD}
N 2030 400 2330 400 {lab=VSS}
N 2330 400 2630 400 {lab=VSS}
N 2630 400 3330 400 {lab=VSS}
N 3330 400 3670 400 {lab=VSS}
N 3670 400 3970 400 {lab=VSS}
T {NB filter} 540 -530 0 0 0.3 0.3 {}
T {PR filter} 1240 -530 0 0 0.3 0.3 {}
C {lab_wire.sym} 960 300 0 0 {name=l14 sig_type=std_logic lab=NBF}
C {lab_wire.sym} 780 240 0 0 {name=l15 sig_type=std_logic lab=NG}
C {lab_wire.sym} 1680 -320 0 0 {name=l16 sig_type=std_logic lab=PRF}
C {lab_wire.sym} 1440 -240 0 0 {name=l17 sig_type=std_logic lab=PGP}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 280 1 0 {name=MFN model=sg13_hv_nmos spiceprefix=X w=0.5u l=20u ng=1 m=1}
T {MOS resistor, 0.5u/20u,
about 250 MOhm at ff_hot} 840 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 140 3 1 {name=MFNS model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
T {on only while VDD is below NB,
so NBF never floats at power-up} 845 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 240 0 1 {name=MFNR model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=1}
T {wide replica, sets
the MFN gate drive} 595 225 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -60 0 1 {name=MPFN model=sg13_hv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
T {about 18 nA from NS,
never from NBF} 595 -75 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 370 0 0 {name=CFN model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {with MFN, R C above 50 us} 945 355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -300 3 0 {name=MFP model=sg13_hv_pmos spiceprefix=X w=0.5u l=5u ng=1 m=1}
T {MOS resistor, 0.5u/20u,
about 150 MOhm at ff_hot} 1590 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -290 0 1 {name=MFPR model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=4 m=1}
T {wide replica, sets
the MFP gate drive} 1352 -287 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 240 0 0 {name=MNSP model=sg13_hv_nmos spiceprefix=X w=0.5u l=32u ng=1 m=1}
T {0.14 uA from NB as MN5,
never from PRF} 1300 255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 -370 2 0 {name=CFP model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {with MFP, R C above 50 us} 1735 -385 0 1 0.2 0.2 {}
N -40 -460 680 -460 {lab=VDD}
N 680 -460 800 -460 {lab=VDD}
N 800 -460 1080 -460 {lab=VDD}
N 1080 -460 1250 -460 {lab=VDD}
N 1250 -460 1400 -460 {lab=VDD}
N 1400 -460 1560 -460 {lab=VDD}
N 1560 -460 1760 -460 {lab=VDD}
N 1760 -460 2030 -460 {lab=VDD}
N -40 400 280 400 {lab=VSS}
N 280 400 640 400 {lab=VSS}
N 640 400 800 400 {lab=VSS}
N 800 400 920 400 {lab=VSS}
N 920 400 1080 400 {lab=VSS}
N 1080 400 1280 400 {lab=VSS}
N 1280 400 2030 400 {lab=VSS}
N 340 300 460 300 {lab=NB}
N 460 300 680 300 {lab=NB}
N 680 300 770 300 {lab=NB}
N 340 300 340 320 {lab=NB}
N 340 320 1240 320 {lab=NB}
N 1240 320 3270 320 {lab=NB}
N 3270 240 3270 320 {lab=NB}
N 680 270 680 300 {lab=NB}
N 680 210 680 190 {lab=NG}
N 680 190 740 190 {lab=NG}
N 740 190 740 240 {lab=NG}
N 720 240 740 240 {lab=NG}
N 740 240 800 240 {lab=NG}
N 800 240 800 260 {lab=NG}
N 680 240 640 240 {lab=VSS}
N 640 240 640 400 {lab=VSS}
N 800 120 800 -460 {lab=VDD}
N 800 160 800 175 {lab=NB}
N 800 175 770 175 {lab=NB}
N 770 175 770 160 {lab=NB}
N 770 175 770 300 {lab=NB}
N 830 160 830 300 {lab=NBF}
N 800 300 800 400 {lab=VSS}
N 830 300 920 300 {lab=NBF}
N 920 300 1020 300 {lab=NBF}
N 1020 300 1970 300 {lab=NBF}
N 1970 300 2270 300 {lab=NBF}
N 2270 300 2570 300 {lab=NBF}
N 920 300 920 340 {lab=NBF}
N 680 -90 680 -460 {lab=VDD}
N 672 -60 680 -60 {lab=VDD}
N 672 -90 672 -60 {lab=VDD}
N 672 -90 680 -90 {lab=VDD}
N 680 -30 680 190 {lab=NG}
N 3330 -310 3330 -60 {lab=NS}
N 3330 -60 3330 170 {lab=NS}
N 1160 -360 1160 -320 {lab=PR}
N 1160 -320 1160 -170 {lab=PR}
N 1160 -320 1280 -320 {lab=PR}
N 1280 -320 1530 -320 {lab=PR}
N 1560 -320 1560 -460 {lab=VDD}
N 1590 -320 1760 -320 {lab=PRF}
N 1760 -320 1860 -320 {lab=PRF}
N 1860 -320 1860 -420 {lab=PRF}
N 1860 -420 2270 -420 {lab=PRF}
N 1760 -340 1760 -320 {lab=PRF}
N 1760 -400 1760 -460 {lab=VDD}
N 1280 -260 1280 -240 {lab=PGP}
N 1280 -240 1340 -240 {lab=PGP}
N 1340 -240 1340 -290 {lab=PGP}
N 1320 -290 1340 -290 {lab=PGP}
N 1340 -240 1560 -240 {lab=PGP}
N 1560 -240 1560 -280 {lab=PGP}
N 1280 -290 1250 -290 {lab=VDD}
N 1250 -290 1250 -460 {lab=VDD}
N 1240 240 1240 320 {lab=NB}
N 1280 240 1288 240 {lab=VSS}
N 1288 240 1288 270 {lab=VSS}
N 1280 270 1288 270 {lab=VSS}
N 1280 270 1280 400 {lab=VSS}
N 1080 -170 1080 110 {lab=PR}
N 720 -60 3330 -60 {lab=NS}
N 1280 -240 1280 210 {lab=PGP}
