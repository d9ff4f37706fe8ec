v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -600 0 0 {name=p1 lab=GA}
C {devices/ipin.sym} 40 -560 0 0 {name=p2 lab=GB}
C {devices/iopin.sym} 40 -520 0 0 {name=p3 lab=DA}
C {devices/iopin.sym} 40 -480 0 0 {name=p4 lab=DB}
C {devices/iopin.sym} 40 -440 0 0 {name=p5 lab=S}
C {devices/iopin.sym} 40 -400 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -400 0 0 {name=MD1
W=3.1
L=3.5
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
C {devices/lab_pin.sym} 280 -400 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -400 0 0 {name=MA1
W=3.1
L=3.5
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
C {devices/lab_pin.sym} 500 -400 0 0 {name=l5 lab=GA}
C {devices/lab_pin.sym} 540 -430 0 1 {name=l6 lab=DA}
C {devices/lab_pin.sym} 540 -370 0 1 {name=l7 lab=S}
C {devices/lab_pin.sym} 540 -400 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 -400 0 0 {name=MB1
W=4.05
L=3.5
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
C {devices/lab_pin.sym} 720 -400 0 0 {name=l9 lab=GB}
C {devices/lab_pin.sym} 760 -430 0 1 {name=l10 lab=DB}
C {devices/lab_pin.sym} 760 -370 0 1 {name=l11 lab=S}
C {devices/lab_pin.sym} 760 -400 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -400 0 0 {name=MB2
W=4.05
L=3.5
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
C {devices/lab_pin.sym} 940 -400 0 0 {name=l13 lab=GB}
C {devices/lab_pin.sym} 980 -430 0 1 {name=l14 lab=DB}
C {devices/lab_pin.sym} 980 -370 0 1 {name=l15 lab=S}
C {devices/lab_pin.sym} 980 -400 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 -400 0 0 {name=MA2
W=3.1
L=3.5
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
C {devices/lab_pin.sym} 1160 -400 0 0 {name=l17 lab=GA}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l18 lab=DA}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=l19 lab=S}
C {devices/lab_pin.sym} 1200 -400 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -400 0 0 {name=MD2
W=3.1
L=3.5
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
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l24 lab=VSS}
