v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -800 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -200 -760 0 0 {name=p2 lab=G}
C {devices/iopin.sym} -200 -720 0 0 {name=p3 lab=S}
C {devices/ipin.sym} -200 -680 0 0 {name=p4 lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M1
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l1 lab=G}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l2 lab=S}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l3 lab=n1}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=M2
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l5 lab=G}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l6 lab=n1}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l7 lab=D}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l8 lab=B}
