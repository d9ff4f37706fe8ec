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
L 4 -80 -30 -60 -30 {}
L 4 -80 0 -60 0 {}
L 4 -80 30 -60 30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 77.5 -22.5 82.5 -17.5 {name=CAP dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=SINK dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=EN dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN_B dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=VCLAMP dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {CAP} 55 -26 0 1 0.2 0.2 {}
T {SINK} 55 14 0 1 0.2 0.2 {}
T {EN} -55 -36 0 0 0.2 0.2 {}
T {EN_B} -55 -6 0 0 0.2 0.2 {}
T {VCLAMP} -55 24 0 0 0.2 0.2 {}
T {VDD} -10 -56 0 0 0.2 0.2 {}
T {VSS} -10 40 0 0 0.2 0.2 {}
T {@name} -60 -95 0 0 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.15 0.15 {}
