v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -60 -520 0 0 {name=p1 lab=F}
C {devices/iopin.sym} -60 -480 0 0 {name=p2 lab=ST}
C {devices/iopin.sym} -60 -440 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -520 0 0 {name=CD1
model=cap_mim_m3_1
W=22.21
L=22.21
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -550 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 200 -490 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -520 0 0 {name=CS1
model=cap_mim_m3_1
W=22.21
L=22.21
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -550 0 0 {name=l3 lab=ST}
C {devices/lab_pin.sym} 400 -490 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -520 0 0 {name=CD2
model=cap_mim_m3_1
W=22.21
L=22.21
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -550 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 600 -490 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -360 0 0 {name=CS2
model=cap_mim_m3_1
W=22.21
L=22.21
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -390 0 0 {name=l7 lab=ST}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -360 0 0 {name=CF
model=cap_mim_m3_1
W=22.21
L=22.21
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -390 0 0 {name=l9 lab=F}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -360 0 0 {name=CS3
model=cap_mim_m3_1
W=22.21
L=22.21
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -390 0 0 {name=l11 lab=ST}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=CD3
model=cap_mim_m3_1
W=22.21
L=22.21
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=CS4
model=cap_mim_m3_1
W=22.21
L=22.21
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l15 lab=ST}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=CD4
model=cap_mim_m3_1
W=22.21
L=22.21
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l18 lab=VSS}
