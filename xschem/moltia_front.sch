v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 220 0 0 {name=MCA l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=l1 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 180 220 0 0 {name=l2 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 220 190 0 1 {name=l3 sig_type=std_logic lab=NCP}
C {lab_pin.sym} 220 220 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {M2 density at 10 uA} 140 258 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 0 0 0 {name=M1 l=0.45u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 1 {name=l5 sig_type=std_logic lab=N1}
C {lab_pin.sym} 540 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 580 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {gm/Id 8, small Cgs on IN} 500 38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 220 0 0 {name=M2 l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 250 0 1 {name=l9 sig_type=std_logic lab=X}
C {lab_pin.sym} 540 220 0 0 {name=l10 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 580 190 0 1 {name=l11 sig_type=std_logic lab=N1}
C {lab_pin.sym} 580 220 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {wide for low Vdsat, long for RX} 500 258 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 440 0 0 {name=MN2 l=1u w=10u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 410 0 1 {name=l13 sig_type=std_logic lab=X}
C {lab_pin.sym} 540 440 0 0 {name=l14 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 580 470 0 1 {name=l15 sig_type=std_logic lab=NS}
C {lab_pin.sym} 580 440 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {5 units of MNC} 500 478 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 660 0 0 {name=MN1 l=2u w=2.5u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 630 0 1 {name=l17 sig_type=std_logic lab=NS}
C {lab_pin.sym} 540 660 0 0 {name=l18 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 580 690 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 660 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {5 units of MND, gm/Id 5 for noise} 500 698 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 0 0 0 {name=M1R l=0.45u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 30 0 1 {name=l21 sig_type=std_logic lab=N1R}
C {lab_pin.sym} 900 0 0 0 {name=l22 sig_type=std_logic lab=IN}
C {lab_pin.sym} 940 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {replica of M1, K = 1} 860 38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 220 0 0 {name=M2R l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 250 0 1 {name=l25 sig_type=std_logic lab=D}
C {lab_pin.sym} 900 220 0 0 {name=l26 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 940 190 0 1 {name=l27 sig_type=std_logic lab=N1R}
C {lab_pin.sym} 940 220 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {same as M2} 860 258 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 440 0 0 {name=M4 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 470 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 440 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 410 0 1 {name=l31 sig_type=std_logic lab=D}
C {lab_pin.sym} 940 440 0 1 {name=l32 sig_type=std_logic lab=D}
T {load, RD about 8.5k} 860 478 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 440 0 0 {name=MNC l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 410 0 1 {name=l33 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 1260 440 0 0 {name=l34 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 1300 470 0 1 {name=l35 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1300 440 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {cascode gate, IBN pin} 1220 478 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 660 0 0 {name=MND l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 630 0 1 {name=l37 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1260 660 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1300 690 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 660 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {sink diode, 10 uA} 1220 698 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 660 0 0 {name=MNF l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 630 0 1 {name=l41 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1620 660 0 0 {name=l42 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 1660 690 0 1 {name=l43 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 1660 660 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {long MOS resistor, megohms} 1580 698 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 0 0 0 {name=MPR l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 30 0 1 {name=l45 sig_type=std_logic lab=IPR}
C {lab_pin.sym} 1620 0 0 0 {name=l46 sig_type=std_logic lab=IPR}
C {lab_pin.sym} 1660 -30 0 1 {name=l47 sig_type=std_logic lab=X}
C {lab_pin.sym} 1660 0 0 1 {name=l48 sig_type=std_logic lab=X}
T {replica, N = 32, VGR on IPR pin} 1580 38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MPA l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l49 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1980 0 0 0 {name=l50 sig_type=std_logic lab=IPR}
C {lab_pin.sym} 2020 -30 0 1 {name=l51 sig_type=std_logic lab=X}
C {lab_pin.sym} 2020 0 0 1 {name=l52 sig_type=std_logic lab=X}
T {pseudo-resistor, X side} 1940 38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 220 0 0 {name=MPB l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 250 0 1 {name=l53 sig_type=std_logic lab=X}
C {lab_pin.sym} 1980 220 0 0 {name=l54 sig_type=std_logic lab=IPR}
C {lab_pin.sym} 2020 190 0 1 {name=l55 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2020 220 0 1 {name=l56 sig_type=std_logic lab=FB}
T {pseudo-resistor, IN side} 1940 258 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2360 0 0 0 {name=C1 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 1 {name=l57 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2360 30 0 1 {name=l58 sig_type=std_logic lab=X}
T {one unit, 100 fF} 2300 38 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2360 220 0 0 {name=C2 model=cap_cmim w=8.11u l=8.11u m=26 spiceprefix=X}
C {lab_pin.sym} 2360 190 0 1 {name=l59 sig_type=std_logic lab=X}
C {lab_pin.sym} 2360 250 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {26 units} 2300 258 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RCP model=rppd w=0.5u l=82u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 30 0 1 {name=l62 sig_type=std_logic lab=NCP}
T {0.43 V drop sets M1 margin, low tempco} 140 38 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1640 440 0 0 {name=CF model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1640 410 0 1 {name=l63 sig_type=std_logic lab=VBF}
C {lab_pin.sym} 1640 470 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {with MNF, filters MND noise} 1580 478 0 0 0.2 0.2 {}
T {cascode gate} 140 -110 0 0 0.3 0.3 {}
T {input branch} 500 -110 0 0 0.3 0.3 {}
T {replica and load} 860 -110 0 0 0.3 0.3 {}
T {sink bias} 1220 -110 0 0 0.3 0.3 {}
T {filter, VGR replica} 1580 -110 0 0 0.3 0.3 {}
T {pseudo-resistor} 1940 -110 0 0 0.3 0.3 {}
T {C1 and C2} 2300 -110 0 0 0.3 0.3 {}
C {iopin.sym} -100 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -100 80 0 0 {name=p3 lab=IN}
C {iopin.sym} -100 100 0 0 {name=p8 lab=FB}
C {iopin.sym} -100 120 0 0 {name=p4 lab=D}
C {iopin.sym} -100 160 0 0 {name=p5 lab=IBN}
C {iopin.sym} -100 200 0 0 {name=p6 lab=IBP}
C {iopin.sym} -100 240 0 0 {name=p7 lab=IPR}
