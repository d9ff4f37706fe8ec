v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=F dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=ST dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {F} -55 -6 0 0 0.2 0.2 {}
T {ST} 55 -6 0 1 0.2 0.2 {}
T {VSS} -10 18 0 0 0.2 0.2 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
T {@symname} -40 -35 0 0 0.2 0.2 {}
