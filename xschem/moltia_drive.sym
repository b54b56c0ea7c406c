v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -20 -80 -20 {}
L 4 80 0 100 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 50 -80 50 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=S2 dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=IBN dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=IPR dir=inout}
T {VDD} 5 -75 0 0 0.2 0.2 {}
T {VSS} 5 60 0 0 0.2 0.2 {}
T {S2} -75 -26 0 0 0.2 0.2 {}
T {OUT} 50 -6 0 0 0.2 0.2 {}
T {IBN} -75 14 0 0 0.2 0.2 {}
T {IPR} -75 44 0 0 0.2 0.2 {}
T {@symname} -70 -60 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.25 0.25 {}
