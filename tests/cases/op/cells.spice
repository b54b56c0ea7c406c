* two cells for the operating-point report tests
.subckt cella VDD VSS A B
XMN1 A A VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMP1 A B VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
XR1 A B VSS rppd w=1u l=1u m=1 b=0
.ends cella
.subckt cellb VDD VSS A
XM7 A VSS
+ VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends cellb
