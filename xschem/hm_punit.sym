v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=D dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=G dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=S dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=B dir=in}
T {D} 4 -37.5 0 0 0.2 0.2 {}
T {G} -36 -6 0 0 0.2 0.2 {}
T {S} 4 24 0 0 0.2 0.2 {}
T {B} 36 -6 0 1 0.2 0.2 {}
T {@name} 45 -45 0 0 0.2 0.2 {}
T {@symname} 45 45 0 0 0.15 0.15 {}
T {2 x 0.42 / 20} -30 8 0 0 0.15 0.15 {layer=13}
