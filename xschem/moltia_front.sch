v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 760 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p3 lab=IN}
C {iopin.sym} -300 -260 0 0 {name=p8 lab=FB}
C {iopin.sym} -300 150 0 0 {name=p5 lab=IBN}
C {iopin.sym} -300 -300 0 0 {name=p7 lab=IPR}
C {iopin.sym} 2150 10 0 1 {name=p4 lab=D}
C {iopin.sym} 2150 -100 0 1 {name=p6 lab=IBP}
N -300 -340 300 -340 {lab=VDD}
N 300 -340 1700 -340 {lab=VDD}
N 1700 -340 2000 -340 {lab=VDD}
N -300 760 0 760 {lab=VSS}
N 0 760 120 760 {lab=VSS}
N 120 760 300 760 {lab=VSS}
N 300 760 800 760 {lab=VSS}
N 800 760 1700 760 {lab=VSS}
T {input branch} 230 -420 0 0 0.3 0.3 {}
T {capacitive divider and pseudo-resistors} 730 -420 0 0 0.3 0.3 {}
T {replica and load} 1630 -420 0 0 0.3 0.3 {}
T {cascode gate} 1930 -420 0 0 0.3 0.3 {}
T {sink bias} -70 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -200 0 0 {name=M1 l=0.45u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gm/Id 8, small Cgs on IN} 390 -208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -80 0 0 {name=M2 l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide for low Vdsat, long for RX} 390 -88 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 100 0 0 {name=MN2 l=1u w=10u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
T {5 units of MNC} 390 92 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 220 0 0 {name=MN1 l=2u w=2.5u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
T {5 units of MND, gm/Id 5 for noise} 390 212 0 0 0.2 0.2 {}
N 300 -340 300 -230 {lab=VDD}
N 300 -170 300 -110 {lab=N1}
N 300 -50 300 10 {lab=X}
N 300 10 300 70 {lab=X}
N 300 130 300 190 {lab=NS}
N 300 250 300 760 {lab=VSS}
N -300 -200 260 -200 {lab=IN}
C {lab_pin.sym} 300 -200 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -80 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 100 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 220 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -80 0 0 {name=l5 sig_type=std_logic lab=IBP}
C {sg13g2_pr/cap_cmim.sym} 800 -60 0 0 {name=C1 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
T {one unit, 100 fF} 650 -68 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 110 0 0 {name=C2 model=cap_cmim w=8.11u l=8.11u m=26 spiceprefix=X}
T {26 units} 650 102 0 0 0.2 0.2 {}
N 300 10 800 10 {lab=X}
N 800 10 960 10 {lab=X}
N 960 10 1140 10 {lab=X}
N 1140 10 1320 10 {lab=X}
N 800 -30 800 10 {lab=X}
N 800 10 800 80 {lab=X}
N 800 140 800 760 {lab=VSS}
N 800 -90 800 -140 {lab=FB}
N 800 -140 960 -140 {lab=FB}
N 960 -140 1140 -140 {lab=FB}
C {lab_pin.sym} 800 -140 0 0 {name=l6 sig_type=std_logic lab=FB}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -70 2 1 {name=MPA l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pseudo-resistor, X side} 990 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -70 0 0 {name=MPB l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {IN side} 1170 20 0 0 0.2 0.2 {}
N 960 -140 960 -100 {lab=FB}
N 960 -40 960 10 {lab=X}
N 1140 -140 1140 -100 {lab=FB}
N 1140 -40 1140 10 {lab=X}
C {lab_pin.sym} 960 -70 0 1 {name=l7 sig_type=std_logic lab=X}
C {lab_pin.sym} 1140 -70 0 1 {name=l8 sig_type=std_logic lab=FB}
C {lab_pin.sym} 920 -70 0 0 {name=l9 sig_type=std_logic lab=IPR}
C {lab_pin.sym} 1100 -70 0 0 {name=l10 sig_type=std_logic lab=IPR}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -70 2 1 {name=MPR l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {replica, N = 32, VGR on IPR pin} 1350 20 0 0 0.2 0.2 {}
N 1320 -40 1320 10 {lab=X}
C {lab_pin.sym} 1320 -70 0 1 {name=l11 sig_type=std_logic lab=X}
N 1280 -70 1280 -160 {lab=IPR}
N 1280 -160 1320 -160 {lab=IPR}
N 1320 -100 1320 -160 {lab=IPR}
C {lab_pin.sym} 1320 -160 0 1 {name=l12 sig_type=std_logic lab=IPR}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -200 0 0 {name=M1R l=0.45u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {replica of M1, K = 1} 1790 -208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -80 0 0 {name=M2R l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {same as M2} 1790 -88 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 100 0 0 {name=M4 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load, RD about 8.5k} 1790 92 0 0 0.2 0.2 {}
N 1700 -340 1700 -230 {lab=VDD}
N 1700 -170 1700 -110 {lab=N1R}
N 1700 -50 1700 10 {lab=D}
N 1700 10 1700 70 {lab=D}
N 1700 130 1700 160 {lab=VSS}
N 1700 160 1700 760 {lab=VSS}
N 1660 100 1640 100 {lab=VSS}
N 1640 100 1640 160 {lab=VSS}
N 1640 160 1700 160 {lab=VSS}
N 1700 10 2150 10 {lab=D}
C {lab_pin.sym} 1700 -200 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -80 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 100 0 1 {name=l15 sig_type=std_logic lab=D}
C {lab_pin.sym} 1660 -200 0 0 {name=l16 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1660 -80 0 0 {name=l17 sig_type=std_logic lab=IBP}
C {sg13g2_pr/rppd.sym} 2000 -250 0 0 {name=RCP model=rppd w=0.5u l=82u m=1 b=0 body=VSS spiceprefix=X}
T {0.43 V drop sets M1 margin, low tempco} 2040 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 -160 0 0 {name=MCA l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M2 density at 10 uA} 2090 -168 0 0 0.2 0.2 {}
N 2000 -340 2000 -280 {lab=VDD}
N 2000 -220 2000 -190 {lab=NCP}
N 2000 -130 2000 -100 {lab=IBP}
N 1960 -160 1940 -160 {lab=IBP}
N 1940 -160 1940 -100 {lab=IBP}
N 1940 -100 2000 -100 {lab=IBP}
N 2000 -100 2150 -100 {lab=IBP}
C {lab_pin.sym} 2000 -160 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 220 0 0 {name=MNC l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode gate, IBN pin} -200 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 340 0 0 {name=MND l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink diode, 10 uA} -200 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 340 0 0 {name=MNF l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long MOS resistor} 150 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 450 0 0 {name=CF model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
T {with MNF, filters MND noise} 150 500 0 0 0.2 0.2 {}
N -300 150 -40 150 {lab=IBN}
N -40 150 0 150 {lab=IBN}
N -40 220 -40 150 {lab=IBN}
N 0 190 0 150 {lab=IBN}
N 0 150 0 100 {lab=IBN}
N 0 100 260 100 {lab=IBN}
N 0 250 0 280 {lab=VBN}
N 0 280 0 310 {lab=VBN}
N -40 340 -40 280 {lab=VBN}
N -40 280 0 280 {lab=VBN}
N 0 280 120 280 {lab=VBN}
N 120 280 120 310 {lab=VBN}
N 0 370 0 760 {lab=VSS}
N 120 370 120 400 {lab=VBF}
N 120 400 120 420 {lab=VBF}
N 120 480 120 760 {lab=VSS}
N 120 400 200 400 {lab=VBF}
N 200 400 200 220 {lab=VBF}
N 200 220 260 220 {lab=VBF}
C {lab_pin.sym} 0 220 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 340 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 340 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 340 0 0 {name=l22 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 300 -170 0 1 {name=l23 sig_type=std_logic lab=N1}
C {lab_pin.sym} 300 10 0 0 {name=l24 sig_type=std_logic lab=X}
C {lab_pin.sym} 300 130 0 1 {name=l25 sig_type=std_logic lab=NS}
C {lab_pin.sym} 1700 -170 0 1 {name=l26 sig_type=std_logic lab=N1R}
C {lab_pin.sym} 2000 -220 0 1 {name=l27 sig_type=std_logic lab=NCP}
C {lab_pin.sym} 0 280 0 1 {name=l28 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 400 0 1 {name=l29 sig_type=std_logic lab=VBF}
