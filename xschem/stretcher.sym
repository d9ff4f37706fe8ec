v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=IBIAS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PRE dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=TF dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=TST dir=out}
T {VDD} -12 -76 0 0 0.2 0.2 {}
T {VSS} -12 56 0 0 0.2 0.2 {}
T {IBIAS} -75 30 0 0 0.2 0.2 {}
T {PRE} -75 -50 0 0 0.2 0.2 {}
T {TF} -75 -10 0 0 0.2 0.2 {}
T {TST} 75 -10 0 1 0.2 0.2 {}
T {@name} -80 -120 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.2 0.2 {}
