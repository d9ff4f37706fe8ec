v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 -770 220 -750 {lab=n1}
N 220 -750 220 -730 {lab=n1}
N 220 -670 220 -650 {lab=n2}
N 220 -650 220 -630 {lab=n2}
N 220 -570 220 -550 {lab=n3}
N 220 -550 220 -530 {lab=n3}
N 220 -470 220 -450 {lab=n4}
N 220 -450 220 -430 {lab=n4}
N 220 -370 220 -350 {lab=n5}
N 220 -350 220 -330 {lab=n5}
N 220 -270 220 -250 {lab=n6}
N 220 -250 220 -230 {lab=n6}
N 140 -800 180 -800 {lab=G}
N 220 -800 340 -800 {lab=B}
N 140 -700 180 -700 {lab=G}
N 220 -700 340 -700 {lab=B}
N 140 -600 180 -600 {lab=G}
N 220 -600 340 -600 {lab=B}
N 140 -500 180 -500 {lab=G}
N 220 -500 340 -500 {lab=B}
N 140 -400 180 -400 {lab=G}
N 220 -400 340 -400 {lab=B}
N 140 -300 180 -300 {lab=G}
N 220 -300 340 -300 {lab=B}
N 140 -200 180 -200 {lab=G}
N 220 -200 340 -200 {lab=B}
N 140 -800 140 -700 {lab=G}
N 340 -800 340 -700 {lab=B}
N 140 -700 140 -600 {lab=G}
N 340 -700 340 -600 {lab=B}
N 140 -600 140 -500 {lab=G}
N 340 -600 340 -500 {lab=B}
N 140 -500 140 -400 {lab=G}
N 340 -500 340 -400 {lab=B}
N 140 -400 140 -300 {lab=G}
N 340 -400 340 -300 {lab=B}
N 140 -300 140 -200 {lab=G}
N 340 -300 340 -200 {lab=B}
N 80 -500 140 -500 {lab=G}
N 340 -500 400 -500 {lab=B}
N 220 -870 220 -830 {lab=D}
N 80 -870 220 -870 {lab=D}
N 220 -170 220 -130 {lab=S}
N 80 -130 220 -130 {lab=S}
C {devices/iopin.sym} 80 -870 0 1 {name=p1 lab=D}
C {devices/ipin.sym} 80 -500 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 80 -130 0 1 {name=p3 lab=S}
C {devices/ipin.sym} 400 -500 0 1 {name=p4 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -800 0 0 {name=M1
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -700 0 0 {name=M2
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -600 0 0 {name=M3
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -500 0 0 {name=M4
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -400 0 0 {name=M5
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=M6
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M7
W=2
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -750 0 0 {name=l1 lab=n1}
C {devices/lab_pin.sym} 220 -650 0 0 {name=l2 lab=n2}
C {devices/lab_pin.sym} 220 -550 0 0 {name=l3 lab=n3}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l4 lab=n4}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l5 lab=n5}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l6 lab=n6}
