v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -80 80 -80 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
L 4 60 80 80 80 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=PRE dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=TF dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=CMP dir=in}
B 5 77.5 -82.5 82.5 -77.5 {name=TST dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=PRE_B dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=EN_F dir=out}
B 5 77.5 37.5 82.5 42.5 {name=EN_F_B dir=out}
B 5 77.5 77.5 82.5 82.5 {name=TST_B dir=out}
T {VDD} -10 -96 0 0 0.2 0.2 {}
T {VSS} -10 80 0 0 0.2 0.2 {}
T {PRE} -55 -46 0 0 0.2 0.2 {}
T {TF} -55 -6 0 0 0.2 0.2 {}
T {CMP} -55 34 0 0 0.2 0.2 {}
T {TST} 55 -86 0 1 0.2 0.2 {}
T {PRE_B} 55 -46 0 1 0.2 0.2 {}
T {EN_F} 55 -6 0 1 0.2 0.2 {}
T {EN_F_B} 55 34 0 1 0.2 0.2 {}
T {TST_B} 55 74 0 1 0.2 0.2 {}
T {@name} -60 -135 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.15 0.15 {}
