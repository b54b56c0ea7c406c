v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=IREF}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=IBN_F}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=IBP_F}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=IPR_F}
C {iopin.sym} -200 -80 0 0 {name=p7 lab=IBN_S}
C {iopin.sym} -200 -60 0 0 {name=p8 lab=IBP_S}
C {iopin.sym} -200 -40 0 0 {name=p9 lab=IPR_S}
C {iopin.sym} -200 -20 0 0 {name=p10 lab=IBN_D}
C {iopin.sym} -200 0 0 0 {name=p11 lab=IPR_D}
T {reference input} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 40 0 0 {name=MN0 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} 80 10 0 1 {name=l1 sig_type=std_logic lab=NB}
C {lab_pin.sym} 40 40 0 0 {name=l2 sig_type=std_logic lab=NB}
C {lab_pin.sym} 80 70 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 40 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {unit sink, L 2u for matching} 150 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 240 0 0 {name=MN0C model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {lab_pin.sym} 80 210 0 1 {name=l5 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 40 240 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 80 270 0 1 {name=l7 sig_type=std_logic lab=NB}
C {lab_pin.sym} 80 240 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {stacked diode, IREF pin is the cascode gate} 150 250 0 0 0.2 0.2 {}
T {PMOS reference} 420 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 40 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} 500 10 0 1 {name=l9 sig_type=std_logic lab=N1}
C {lab_pin.sym} 460 40 0 0 {name=l10 sig_type=std_logic lab=NB}
C {lab_pin.sym} 500 70 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 40 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 240 0 0 {name=MN1C model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {lab_pin.sym} 500 210 0 1 {name=l13 sig_type=std_logic lab=PR}
C {lab_pin.sym} 460 240 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 500 270 0 1 {name=l15 sig_type=std_logic lab=N1}
C {lab_pin.sym} 500 240 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 440 0 0 {name=MP0 model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {lab_pin.sym} 500 470 0 1 {name=l17 sig_type=std_logic lab=P0}
C {lab_pin.sym} 460 440 0 0 {name=l18 sig_type=std_logic lab=PR}
C {lab_pin.sym} 500 410 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 440 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {unit source, L 2u for matching} 570 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 640 0 0 {name=MP0C model=sg13_hv_pmos spiceprefix=X w=32u l=1u ng=4 m=1}
C {lab_pin.sym} 500 670 0 1 {name=l21 sig_type=std_logic lab=PR}
C {lab_pin.sym} 460 640 0 0 {name=l22 sig_type=std_logic lab=PC}
C {lab_pin.sym} 500 610 0 1 {name=l23 sig_type=std_logic lab=P0}
C {lab_pin.sym} 500 640 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {low-voltage cascode, W/L 32, low VSG lets PC clear MN2C} 570 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 840 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} 500 810 0 1 {name=l25 sig_type=std_logic lab=N2}
C {lab_pin.sym} 460 840 0 0 {name=l26 sig_type=std_logic lab=NB}
C {lab_pin.sym} 500 870 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 840 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1040 0 0 {name=MN2C model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {lab_pin.sym} 500 1010 0 1 {name=l29 sig_type=std_logic lab=PC}
C {lab_pin.sym} 460 1040 0 0 {name=l30 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 500 1070 0 1 {name=l31 sig_type=std_logic lab=N2}
C {lab_pin.sym} 500 1040 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 40 0 0 {name=MPCB model=sg13_hv_pmos spiceprefix=X w=4u l=3u ng=1 m=1}
C {lab_pin.sym} 920 70 0 1 {name=l33 sig_type=std_logic lab=PC}
C {lab_pin.sym} 880 40 0 0 {name=l34 sig_type=std_logic lab=PC}
C {lab_pin.sym} 920 10 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 40 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {PC midway between MN2C and MP0 limits} 990 50 0 0 0.2 0.2 {}
T {sinks for IBP pins} 1260 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 40 0 0 {name=MN3 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} 1340 10 0 1 {name=l37 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1300 40 0 0 {name=l38 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1340 70 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 40 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 240 0 0 {name=MN3C model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {lab_pin.sym} 1340 210 0 1 {name=l41 sig_type=std_logic lab=IBP_F}
C {lab_pin.sym} 1300 240 0 0 {name=l42 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1340 270 0 1 {name=l43 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1340 240 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 440 0 0 {name=MN4 model=sg13_hv_nmos spiceprefix=X w=2u l=2u ng=1 m=1}
C {lab_pin.sym} 1340 410 0 1 {name=l45 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1300 440 0 0 {name=l46 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1340 470 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 440 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 640 0 0 {name=MN4C model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
C {lab_pin.sym} 1340 610 0 1 {name=l49 sig_type=std_logic lab=IBP_S}
C {lab_pin.sym} 1300 640 0 0 {name=l50 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1340 670 0 1 {name=l51 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1340 640 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {sources for IBN pins} 1680 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 40 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {lab_pin.sym} 1760 70 0 1 {name=l53 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1720 40 0 0 {name=l54 sig_type=std_logic lab=PR}
C {lab_pin.sym} 1760 10 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 40 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 240 0 0 {name=MP2C model=sg13_hv_pmos spiceprefix=X w=32u l=1u ng=4 m=1}
C {lab_pin.sym} 1760 270 0 1 {name=l57 sig_type=std_logic lab=IBN_F}
C {lab_pin.sym} 1720 240 0 0 {name=l58 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1760 210 0 1 {name=l59 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1760 240 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {same as MP0C} 1830 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 440 0 0 {name=MP3 model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {lab_pin.sym} 1760 470 0 1 {name=l61 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1720 440 0 0 {name=l62 sig_type=std_logic lab=PR}
C {lab_pin.sym} 1760 410 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 440 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 640 0 0 {name=MP3C model=sg13_hv_pmos spiceprefix=X w=32u l=1u ng=4 m=1}
C {lab_pin.sym} 1760 670 0 1 {name=l65 sig_type=std_logic lab=IBN_S}
C {lab_pin.sym} 1720 640 0 0 {name=l66 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1760 610 0 1 {name=l67 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1760 640 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {same as MP0C} 1830 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 840 0 0 {name=MP4 model=sg13_hv_pmos spiceprefix=X w=8u l=2u ng=1 m=1}
C {lab_pin.sym} 1760 870 0 1 {name=l69 sig_type=std_logic lab=P4}
C {lab_pin.sym} 1720 840 0 0 {name=l70 sig_type=std_logic lab=PR}
C {lab_pin.sym} 1760 810 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 840 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 1040 0 0 {name=MP4C model=sg13_hv_pmos spiceprefix=X w=32u l=1u ng=4 m=1}
C {lab_pin.sym} 1760 1070 0 1 {name=l73 sig_type=std_logic lab=IBN_D}
C {lab_pin.sym} 1720 1040 0 0 {name=l74 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1760 1010 0 1 {name=l75 sig_type=std_logic lab=P4}
C {lab_pin.sym} 1760 1040 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {same as MP0C} 1830 1050 0 0 0.2 0.2 {}
T {nanoampere pseudo-resistor currents} 2100 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 40 0 0 {name=MN5 model=sg13_hv_nmos spiceprefix=X w=0.5u l=32u ng=1 m=1}
C {lab_pin.sym} 2180 10 0 1 {name=l77 sig_type=std_logic lab=NS}
C {lab_pin.sym} 2140 40 0 0 {name=l78 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2180 70 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 40 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {about 1/70 of IREF} 2250 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 240 0 0 {name=MPS model=sg13_hv_pmos spiceprefix=X w=10u l=1u ng=1 m=1}
C {lab_pin.sym} 2180 270 0 1 {name=l81 sig_type=std_logic lab=NS}
C {lab_pin.sym} 2140 240 0 0 {name=l82 sig_type=std_logic lab=NS}
C {lab_pin.sym} 2180 210 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 240 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {wide diode, weak inversion} 2250 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 440 0 0 {name=MPSO model=sg13_hv_pmos spiceprefix=X w=1u l=10u ng=1 m=1}
C {lab_pin.sym} 2180 470 0 1 {name=l85 sig_type=std_logic lab=IPR_S}
C {lab_pin.sym} 2140 440 0 0 {name=l86 sig_type=std_logic lab=NS}
C {lab_pin.sym} 2180 410 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 440 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {1/100 in W/L, about 1 nA} 2250 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 640 0 0 {name=MPDO model=sg13_hv_pmos spiceprefix=X w=1u l=10u ng=1 m=1}
C {lab_pin.sym} 2180 670 0 1 {name=l89 sig_type=std_logic lab=IPR_D}
C {lab_pin.sym} 2140 640 0 0 {name=l90 sig_type=std_logic lab=NS}
C {lab_pin.sym} 2180 610 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 640 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {1/100 in W/L, about 1 nA} 2250 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 840 0 0 {name=MPF model=sg13_hv_pmos spiceprefix=X w=1u l=10u ng=1 m=1}
C {lab_pin.sym} 2180 870 0 1 {name=l93 sig_type=std_logic lab=PF}
C {lab_pin.sym} 2140 840 0 0 {name=l94 sig_type=std_logic lab=NS}
C {lab_pin.sym} 2180 810 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 840 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {about 1 nA for the sink} 2250 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 1040 0 0 {name=MNF model=sg13_hv_nmos spiceprefix=X w=1u l=10u ng=1 m=1}
C {lab_pin.sym} 2180 1010 0 1 {name=l97 sig_type=std_logic lab=PF}
C {lab_pin.sym} 2140 1040 0 0 {name=l98 sig_type=std_logic lab=PF}
C {lab_pin.sym} 2180 1070 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 1040 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 40 0 0 {name=MNFO model=sg13_hv_nmos spiceprefix=X w=1u l=10u ng=1 m=1}
C {lab_pin.sym} 2600 10 0 1 {name=l101 sig_type=std_logic lab=IPR_F}
C {lab_pin.sym} 2560 40 0 0 {name=l102 sig_type=std_logic lab=PF}
C {lab_pin.sym} 2600 70 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 40 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {1:1 sink copy} 2670 50 0 0 0.2 0.2 {}
