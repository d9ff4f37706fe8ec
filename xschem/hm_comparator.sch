v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IBIAS mirror, 2 / 4} 0 -1000 0 0 0.4 0.4 {}
T {PMOS mirror, units of 2 x 0.42 / 20} 0 -700 0 0 0.4 0.4 {}
T {Cascode bias, 0.42 / 20} 1100 -700 0 0 0.4 0.4 {}
T {Input pair, L = 3.5, B wider by the drawn offset, L fingers load V_st} 0 -380 0 0 0.4 0.4 {}
T {Cascodes, 2 / 1} 700 -380 0 0 0.4 0.4 {}
T {Load mirror and gain device, 0.42 / 20} 0 -120 0 0 0.4 0.4 {}
T {Band limit} 700 -120 0 0 0.4 0.4 {}
T {Output inverter} 900 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 -800 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -200 -760 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -200 -720 0 0 {name=p3 lab=IBIAS}
C {devices/opin.sym} -200 -680 0 0 {name=p4 lab=CMP}
C {devices/iopin.sym} -200 -640 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 -600 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -880 0 0 {name=MND
W=2
L=4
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
C {devices/lab_pin.sym} 20 -880 0 0 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 60 -910 0 1 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 60 -850 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 60 -880 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -880 0 0 {name=MNT[7:0]
W=2
L=4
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
C {devices/lab_pin.sym} 180 -880 0 0 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 220 -910 0 1 {name=l6 lab=S}
C {devices/lab_pin.sym} 220 -850 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 -880 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -880 0 0 {name=MNPB[1:0]
W=2
L=4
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
C {devices/lab_pin.sym} 340 -880 0 0 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} 380 -910 0 1 {name=l10 lab=PB}
C {devices/lab_pin.sym} 380 -850 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 380 -880 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -880 0 0 {name=MNPC
W=2
L=4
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
C {devices/lab_pin.sym} 500 -880 0 0 {name=l13 lab=IBIAS}
C {devices/lab_pin.sym} 540 -910 0 1 {name=l14 lab=PC}
C {devices/lab_pin.sym} 540 -850 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 540 -880 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 -880 0 0 {name=MNBD[1:0]
W=2
L=4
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
C {devices/lab_pin.sym} 660 -880 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 700 -910 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 700 -850 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 700 -880 0 1 {name=l20 lab=VSS}
C {hm_punit.sym} 60 -560 0 0 {name=XPD[1:0]}
C {devices/lab_pin.sym} 60 -620 0 0 {name=l21 lab=PB}
C {devices/lab_pin.sym} 0 -560 0 0 {name=l22 lab=PB}
C {devices/lab_pin.sym} 60 -500 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 120 -560 0 1 {name=l24 lab=VDD}
C {hm_punit.sym} 260 -560 0 0 {name=XPA[5:0]}
C {devices/lab_pin.sym} 260 -620 0 0 {name=l25 lab=XA}
C {devices/lab_pin.sym} 200 -560 0 0 {name=l26 lab=PB}
C {devices/lab_pin.sym} 260 -500 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l28 lab=VDD}
C {hm_punit.sym} 460 -560 0 0 {name=XPB[5:0]}
C {devices/lab_pin.sym} 460 -620 0 0 {name=l29 lab=XB}
C {devices/lab_pin.sym} 400 -560 0 0 {name=l30 lab=PB}
C {devices/lab_pin.sym} 460 -500 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 520 -560 0 1 {name=l32 lab=VDD}
C {hm_punit.sym} 660 -560 0 0 {name=XPG[1:0]}
C {devices/lab_pin.sym} 660 -620 0 0 {name=l33 lab=OUT2}
C {devices/lab_pin.sym} 600 -560 0 0 {name=l34 lab=PB}
C {devices/lab_pin.sym} 660 -500 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 720 -560 0 1 {name=l36 lab=VDD}
C {hm_punit.sym} 860 -560 0 0 {name=XPDM[1:0]}
C {devices/lab_pin.sym} 860 -620 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 800 -560 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 860 -500 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 920 -560 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -560 0 0 {name=MPC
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
C {devices/lab_pin.sym} 1120 -560 0 0 {name=l41 lab=PC}
C {devices/lab_pin.sym} 1160 -590 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1160 -530 0 1 {name=l43 lab=PC}
C {devices/lab_pin.sym} 1160 -560 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -560 0 0 {name=MPCD[1:0]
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
C {devices/lab_pin.sym} 1280 -560 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1320 -590 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1320 -560 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -260 0 0 {name=MA[1:0]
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
C {devices/lab_pin.sym} 20 -260 0 0 {name=l49 lab=INP}
C {devices/lab_pin.sym} 60 -290 0 1 {name=l50 lab=XA}
C {devices/lab_pin.sym} 60 -230 0 1 {name=l51 lab=S}
C {devices/lab_pin.sym} 60 -260 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -260 0 0 {name=MB[1:0]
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
C {devices/lab_pin.sym} 180 -260 0 0 {name=l53 lab=INN}
C {devices/lab_pin.sym} 220 -290 0 1 {name=l54 lab=XB}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l55 lab=S}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -260 0 0 {name=ML[3:0]
W=5.44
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
C {devices/lab_pin.sym} 340 -260 0 0 {name=l57 lab=INN}
C {devices/lab_pin.sym} 380 -290 0 1 {name=l58 lab=S}
C {devices/lab_pin.sym} 380 -230 0 1 {name=l59 lab=S}
C {devices/lab_pin.sym} 380 -260 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -260 0 0 {name=MPDM[1:0]
W=5.44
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
C {devices/lab_pin.sym} 500 -260 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 540 -290 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 540 -230 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 540 -260 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -260 0 0 {name=MCA
W=2
L=1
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
C {devices/lab_pin.sym} 720 -260 0 0 {name=l65 lab=PC}
C {devices/lab_pin.sym} 760 -290 0 1 {name=l66 lab=XA}
C {devices/lab_pin.sym} 760 -230 0 1 {name=l67 lab=LD}
C {devices/lab_pin.sym} 760 -260 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -260 0 0 {name=MCB
W=2
L=1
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
C {devices/lab_pin.sym} 880 -260 0 0 {name=l69 lab=PC}
C {devices/lab_pin.sym} 920 -290 0 1 {name=l70 lab=XB}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l71 lab=OUT1}
C {devices/lab_pin.sym} 920 -260 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 0 0 0 {name=MLD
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 0 0 0 {name=l73 lab=LD}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l74 lab=LD}
C {devices/lab_pin.sym} 60 30 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 60 0 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MLO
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 0 0 0 {name=l77 lab=LD}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l78 lab=OUT1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 0 0 0 {name=MG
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 340 0 0 0 {name=l81 lab=OUT1}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l82 lab=OUT2}
C {devices/lab_pin.sym} 380 30 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 380 0 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MLDM[1:0]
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 500 0 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 540 30 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 540 0 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 0 0 0 {name=CB
model=cap_mim_m3_1
W=3.9
L=3.9
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l89 lab=OUT1}
C {devices/lab_pin.sym} 740 30 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -20 0 0 {name=MIP
W=0.42
L=4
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
C {devices/lab_pin.sym} 920 -20 0 0 {name=l91 lab=OUT2}
C {devices/lab_pin.sym} 960 -50 0 1 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 960 10 0 1 {name=l93 lab=CMP}
C {devices/lab_pin.sym} 960 -20 0 1 {name=l94 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 100 0 0 {name=MIN
W=0.42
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
C {devices/lab_pin.sym} 920 100 0 0 {name=l95 lab=OUT2}
C {devices/lab_pin.sym} 960 70 0 1 {name=l96 lab=CMP}
C {devices/lab_pin.sym} 960 130 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 960 100 0 1 {name=l98 lab=VSS}
