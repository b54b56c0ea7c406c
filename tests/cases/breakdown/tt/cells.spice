* The cells of bench noise_breakdown
* cella, extracted by Magic
.subckt cella VDD VSS A B
X0 VSS g a VSS sg13_hv_nmos w=1u l=1u
X1 a g VSS VSS sg13_hv_nmos w=1u l=1u
X2 b g VSS VSS sg13_hv_nmos w=1u l=1u
X3 a p b VSS sg13_hv_nmos w=1u l=2u
X4 b a VSS rppd w=0.5u l=10u
X5 VSS VSS VSS VSS sg13_hv_nmos w=1u l=1u
C0 a VSS 1f
.ends
