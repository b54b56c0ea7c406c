* channel for the noise breakdown tests
.subckt moltia_loops VDD VSS A B
Xa VDD VSS A B cella
XW A VSS cparasitic C=1f
.ends moltia_loops
.subckt moltia VDD VSS A B
Xloops VDD VSS A B moltia_loops
.ends moltia
