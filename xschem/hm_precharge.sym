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
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 0 -80 0 -60 {}
B 5 77.5 -22.5 82.5 -17.5 {name=F dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=ST dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=PRE_B dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=PRE dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
T {F} 55 -26 0 1 0.2 0.2 {}
T {ST} 55 14 0 1 0.2 0.2 {}
T {PRE_B} -55 -6 0 0 0.2 0.2 {}
T {PRE} -55 34 0 0 0.2 0.2 {}
T {VDD} -10 -56 0 0 0.2 0.2 {}
T {@name} -60 -95 0 0 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.15 0.15 {}
