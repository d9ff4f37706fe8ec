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
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -20 -80 -20 -60 {}
L 4 20 60 20 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=GA dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=GB dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=DA dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=DB dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=S dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
T {GA} -55 -26 0 0 0.2 0.2 {}
T {GB} -55 14 0 0 0.2 0.2 {}
T {DA} 55 -26 0 1 0.2 0.2 {}
T {DB} 55 14 0 1 0.2 0.2 {}
T {S} -25 -55 0 0 0.2 0.2 {}
T {VSS} 10 38 0 0 0.2 0.2 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
