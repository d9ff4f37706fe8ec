v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clamp bias, every device nfet_01v8_lvt: a replica of the I_f cell's main switch (RA, RB at 37.5 nA,
far above the main switch's current density) sets R below the sink's drain; FP, sixteen fingers of the
clamp finger's size at 12.5 nA, lifts VCLAMP above R, and a clamp finger at rest carries 12.5 nA alone, so
the level sits below R by U_T ln 16. S, four units on the comparator's CB, sinks 50 nA from R.} -200 -1000 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -800 0 0 {name=p1 lab=VCLAMP}
C {devices/ipin.sym} -200 -760 0 0 {name=p2 lab=CB}
C {devices/iopin.sym} -200 -720 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 -680 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -600 0 0 {name=MRA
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
C {devices/lab_pin.sym} 220 -630 0 1 {name=lMRAd lab=VDD}
C {devices/lab_pin.sym} 180 -600 0 0 {name=lMRAg lab=VDD}
C {devices/lab_pin.sym} 220 -570 0 1 {name=lMRAs lab=N1}
C {devices/lab_pin.sym} 220 -600 0 1 {name=lMRAb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -450 0 0 {name=MRB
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
C {devices/lab_pin.sym} 220 -480 0 1 {name=lMRBd lab=N1}
C {devices/lab_pin.sym} 180 -450 0 0 {name=lMRBg lab=VDD}
C {devices/lab_pin.sym} 220 -420 0 1 {name=lMRBs lab=R}
C {devices/lab_pin.sym} 220 -450 0 1 {name=lMRBb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 -600 0 0 {name=MFP[15:0]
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
C {devices/lab_pin.sym} 470 -630 0 1 {name=lMFPd lab=VCLAMP}
C {devices/lab_pin.sym} 430 -600 0 0 {name=lMFPg lab=VCLAMP}
C {devices/lab_pin.sym} 470 -570 0 1 {name=lMFPs lab=R}
C {devices/lab_pin.sym} 470 -600 0 1 {name=lMFPb lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -600 0 0 {name=MS1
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
C {devices/lab_pin.sym} 720 -630 0 1 {name=lMS1d lab=R}
C {devices/lab_pin.sym} 680 -600 0 0 {name=lMS1g lab=CB}
C {devices/lab_pin.sym} 720 -570 0 1 {name=lMS1s lab=VSS}
C {devices/lab_pin.sym} 720 -600 0 1 {name=lMS1b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -450 0 0 {name=MS2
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
C {devices/lab_pin.sym} 720 -480 0 1 {name=lMS2d lab=R}
C {devices/lab_pin.sym} 680 -450 0 0 {name=lMS2g lab=CB}
C {devices/lab_pin.sym} 720 -420 0 1 {name=lMS2s lab=VSS}
C {devices/lab_pin.sym} 720 -450 0 1 {name=lMS2b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -300 0 0 {name=MS3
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
C {devices/lab_pin.sym} 720 -330 0 1 {name=lMS3d lab=R}
C {devices/lab_pin.sym} 680 -300 0 0 {name=lMS3g lab=CB}
C {devices/lab_pin.sym} 720 -270 0 1 {name=lMS3s lab=VSS}
C {devices/lab_pin.sym} 720 -300 0 1 {name=lMS3b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -150 0 0 {name=MS4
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
C {devices/lab_pin.sym} 720 -180 0 1 {name=lMS4d lab=R}
C {devices/lab_pin.sym} 680 -150 0 0 {name=lMS4g lab=CB}
C {devices/lab_pin.sym} 720 -120 0 1 {name=lMS4s lab=VSS}
C {devices/lab_pin.sym} 720 -150 0 1 {name=lMS4b lab=VSS}
