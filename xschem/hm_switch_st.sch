v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=CAP}
C {devices/iopin.sym} -400 -1160 0 0 {name=p2 lab=SINK}
C {devices/iopin.sym} -400 -1120 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -400 -1080 0 0 {name=p4 lab=EN_B}
C {devices/iopin.sym} -400 -1040 0 0 {name=p5 lab=VCLAMP}
C {devices/iopin.sym} -400 -1000 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -960 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=Mmain1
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
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=CAP}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=SINK}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -400 0 0 {name=Mmain2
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
C {devices/lab_pin.sym} 260 -430 0 1 {name=l5 lab=CAP}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 260 -370 0 1 {name=l7 lab=SINK}
C {devices/lab_pin.sym} 260 -400 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -400 0 0 {name=Mmain3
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
C {devices/lab_pin.sym} 500 -430 0 1 {name=l9 lab=CAP}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l10 lab=EN}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l11 lab=SINK}
C {devices/lab_pin.sym} 500 -400 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -400 0 0 {name=Mmain4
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
C {devices/lab_pin.sym} 740 -430 0 1 {name=l13 lab=CAP}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 740 -370 0 1 {name=l15 lab=SINK}
C {devices/lab_pin.sym} 740 -400 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -400 0 0 {name=Mdummy1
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
C {devices/lab_pin.sym} 980 -430 0 1 {name=l17 lab=CAP}
C {devices/lab_pin.sym} 940 -400 0 0 {name=l18 lab=EN_B}
C {devices/lab_pin.sym} 980 -370 0 1 {name=l19 lab=CAP}
C {devices/lab_pin.sym} 980 -400 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -400 0 0 {name=Mdummy2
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
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l21 lab=CAP}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l22 lab=EN_B}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l23 lab=CAP}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 -400 0 0 {name=Mdummy3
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
C {devices/lab_pin.sym} 1460 -430 0 1 {name=l25 lab=CAP}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l26 lab=EN_B}
C {devices/lab_pin.sym} 1460 -370 0 1 {name=l27 lab=CAP}
C {devices/lab_pin.sym} 1460 -400 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -400 0 0 {name=Mdummy4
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
C {devices/lab_pin.sym} 1700 -430 0 1 {name=l29 lab=CAP}
C {devices/lab_pin.sym} 1660 -400 0 0 {name=l30 lab=EN_B}
C {devices/lab_pin.sym} 1700 -370 0 1 {name=l31 lab=CAP}
C {devices/lab_pin.sym} 1700 -400 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 -400 0 0 {name=Mdump1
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
C {devices/lab_pin.sym} 1940 -430 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1900 -400 0 0 {name=l34 lab=EN_B}
C {devices/lab_pin.sym} 1940 -370 0 1 {name=l35 lab=SINK}
C {devices/lab_pin.sym} 1940 -400 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 -400 0 0 {name=Mdump2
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
C {devices/lab_pin.sym} 2180 -430 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 2140 -400 0 0 {name=l38 lab=EN_B}
C {devices/lab_pin.sym} 2180 -370 0 1 {name=l39 lab=SINK}
C {devices/lab_pin.sym} 2180 -400 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -400 0 0 {name=Mdump3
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
C {devices/lab_pin.sym} 2420 -430 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l42 lab=EN_B}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=l43 lab=SINK}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 -400 0 0 {name=Mdump4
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
C {devices/lab_pin.sym} 2660 -430 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 2620 -400 0 0 {name=l46 lab=EN_B}
C {devices/lab_pin.sym} 2660 -370 0 1 {name=l47 lab=SINK}
C {devices/lab_pin.sym} 2660 -400 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 -400 0 0 {name=Mclamp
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
C {devices/lab_pin.sym} 2900 -430 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 2860 -400 0 0 {name=l50 lab=VCLAMP}
C {devices/lab_pin.sym} 2900 -370 0 1 {name=l51 lab=SINK}
C {devices/lab_pin.sym} 2900 -400 0 1 {name=l52 lab=VSS}
