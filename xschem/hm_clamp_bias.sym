v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VCLAMP dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CB dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VCLAMP} 55 -26 0 1 0.2 0.2 {}
T {CB} -55 -26 0 0 0.2 0.2 {}
T {VDD} 4 -57 0 0 0.2 0.2 {}
T {VSS} 4 40 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {@symname} 65 65 0 0 0.15 0.15 {}
