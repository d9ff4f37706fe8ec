v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 50 0 70 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IBIAS dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=ST dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=F dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {IBIAS} -55 -6 0 0 0.2 0.2 {}
T {ST} 55 -26 0 1 0.2 0.2 {}
T {F} 55 14 0 1 0.2 0.2 {}
T {VSS} -10 28 0 0 0.2 0.2 {}
T {@name} -60 -70 0 0 0.2 0.2 {}
T {@symname} -30 -45 0 0 0.2 0.2 {}
