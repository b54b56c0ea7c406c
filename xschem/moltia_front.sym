v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IN dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=FB dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=D dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IBN dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=IBP dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=IPR dir=inout}
L 7 0 -120 0 -100 {}
T {VDD} 5 -95 0 0 0.2 0.2 {}
L 7 0 100 0 120 {}
T {VSS} 5 80 0 0 0.2 0.2 {}
L 7 -100 -60 -80 -60 {}
T {IN} -75 -66 0 0 0.2 0.2 {}
L 7 -100 -80 -80 -80 {}
T {FB} -75 -86 0 0 0.2 0.2 {}
L 7 80 0 100 0 {}
T {D} 75 -6 0 1 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
T {IBN} -75 -26 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
T {IBP} -75 14 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
T {IPR} -75 54 0 0 0.2 0.2 {}
T {@symname} -30 -40 0 0 0.25 0.25 {}
T {@name} -30 -10 0 0 0.25 0.25 {}
