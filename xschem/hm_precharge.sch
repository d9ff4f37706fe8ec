v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -60 -640 0 0 {name=p1 lab=F}
C {devices/iopin.sym} -60 -600 0 0 {name=p2 lab=ST}
C {devices/ipin.sym} -60 -560 0 0 {name=p3 lab=PRE_B}
C {devices/ipin.sym} -60 -520 0 0 {name=p4 lab=PRE}
C {devices/iopin.sym} -60 -480 0 0 {name=p5 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=Mend1
W=0.75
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
C {devices/lab_pin.sym} 220 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=Mend1_dummy
W=0.75
L=10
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
C {devices/lab_pin.sym} 220 -230 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -400 0 0 {name=Mst1
W=0.75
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
C {devices/lab_pin.sym} 460 -430 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l10 lab=PRE_B}
C {devices/lab_pin.sym} 460 -370 0 1 {name=l11 lab=ST}
C {devices/lab_pin.sym} 460 -400 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -200 0 0 {name=Mst1_dummy
W=0.75
L=10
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
C {devices/lab_pin.sym} 460 -230 0 1 {name=l13 lab=ST}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l14 lab=PRE}
C {devices/lab_pin.sym} 460 -170 0 1 {name=l15 lab=ST}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -400 0 0 {name=Mst2
W=0.75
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
C {devices/lab_pin.sym} 700 -430 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 660 -400 0 0 {name=l18 lab=PRE_B}
C {devices/lab_pin.sym} 700 -370 0 1 {name=l19 lab=ST}
C {devices/lab_pin.sym} 700 -400 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -200 0 0 {name=Mst2_dummy
W=0.75
L=10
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
C {devices/lab_pin.sym} 700 -230 0 1 {name=l21 lab=ST}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l22 lab=PRE}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l23 lab=ST}
C {devices/lab_pin.sym} 700 -200 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -400 0 0 {name=Mf
W=0.75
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
C {devices/lab_pin.sym} 940 -430 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 900 -400 0 0 {name=l26 lab=PRE_B}
C {devices/lab_pin.sym} 940 -370 0 1 {name=l27 lab=F}
C {devices/lab_pin.sym} 940 -400 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -200 0 0 {name=Mf_dummy
W=0.75
L=10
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
C {devices/lab_pin.sym} 940 -230 0 1 {name=l29 lab=F}
C {devices/lab_pin.sym} 900 -200 0 0 {name=l30 lab=PRE}
C {devices/lab_pin.sym} 940 -170 0 1 {name=l31 lab=F}
C {devices/lab_pin.sym} 940 -200 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -400 0 0 {name=Mst3
W=0.75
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
C {devices/lab_pin.sym} 1180 -430 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1140 -400 0 0 {name=l34 lab=PRE_B}
C {devices/lab_pin.sym} 1180 -370 0 1 {name=l35 lab=ST}
C {devices/lab_pin.sym} 1180 -400 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -200 0 0 {name=Mst3_dummy
W=0.75
L=10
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
C {devices/lab_pin.sym} 1180 -230 0 1 {name=l37 lab=ST}
C {devices/lab_pin.sym} 1140 -200 0 0 {name=l38 lab=PRE}
C {devices/lab_pin.sym} 1180 -170 0 1 {name=l39 lab=ST}
C {devices/lab_pin.sym} 1180 -200 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -400 0 0 {name=Mst4
W=0.75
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
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l42 lab=PRE_B}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l43 lab=ST}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -200 0 0 {name=Mst4_dummy
W=0.75
L=10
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
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l45 lab=ST}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l46 lab=PRE}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l47 lab=ST}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -400 0 0 {name=Mend2
W=0.75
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
C {devices/lab_pin.sym} 1660 -430 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1660 -370 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1660 -400 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -200 0 0 {name=Mend2_dummy
W=0.75
L=10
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
C {devices/lab_pin.sym} 1660 -230 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1660 -170 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1660 -200 0 1 {name=l56 lab=VDD}
