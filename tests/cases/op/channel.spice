* channel for the operating-point report tests
.subckt moltia_loops VDD VSS A B
Xa VDD VSS A B cella
Xb VDD VSS A cellb
XW A VSS cparasitic C=1f
.ends moltia_loops
.subckt moltia VDD VSS A B
Xloops VDD VSS A B moltia_loops
.ends moltia
