v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -60 -640 0 0 {name=p1 lab=CAP}
C {devices/iopin.sym} -60 -600 0 0 {name=p2 lab=SINK}
C {devices/iopin.sym} -60 -560 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -60 -520 0 0 {name=p4 lab=EN_B}
C {devices/iopin.sym} -60 -480 0 0 {name=p5 lab=VCLAMP}
C {devices/iopin.sym} -60 -440 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -60 -400 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -400 0 0 {name=Mmain
W=0.84
L=0.35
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
C {devices/lab_pin.sym} 220 -430 0 1 {name=l1 lab=CAP}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l3 lab=SINK}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -400 0 0 {name=Mdummy
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 460 -430 0 1 {name=l5 lab=CAP}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l6 lab=EN_B}
C {devices/lab_pin.sym} 460 -370 0 1 {name=l7 lab=CAP}
C {devices/lab_pin.sym} 460 -400 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 -400 0 0 {name=Mdump
W=0.84
L=0.35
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
C {devices/lab_pin.sym} 700 -430 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 660 -400 0 0 {name=l10 lab=EN_B}
C {devices/lab_pin.sym} 700 -370 0 1 {name=l11 lab=SINK}
C {devices/lab_pin.sym} 700 -400 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -400 0 0 {name=Mclamp1
W=1
L=1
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
C {devices/lab_pin.sym} 940 -430 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 900 -400 0 0 {name=l14 lab=VCLAMP}
C {devices/lab_pin.sym} 940 -370 0 1 {name=l15 lab=SINK}
C {devices/lab_pin.sym} 940 -400 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 -400 0 0 {name=Mclamp2
W=1
L=1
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
C {devices/lab_pin.sym} 1180 -430 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1140 -400 0 0 {name=l18 lab=VCLAMP}
C {devices/lab_pin.sym} 1180 -370 0 1 {name=l19 lab=SINK}
C {devices/lab_pin.sym} 1180 -400 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -400 0 0 {name=Mclamp3
W=1
L=1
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
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l22 lab=VCLAMP}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l23 lab=SINK}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 -400 0 0 {name=Mclamp4
W=1
L=1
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
C {devices/lab_pin.sym} 1660 -430 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l26 lab=VCLAMP}
C {devices/lab_pin.sym} 1660 -370 0 1 {name=l27 lab=SINK}
C {devices/lab_pin.sym} 1660 -400 0 1 {name=l28 lab=VSS}
