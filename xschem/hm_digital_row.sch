v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Precharge and reset} 120 -520 0 0 0.4 0.4 {}
T {Flip-flop, clocked on the TF fall} 600 -520 0 0 0.4 0.4 {}
T {Output buffer} 900 -520 0 0 0.4 0.4 {}
T {Sink enable, TF and not PRE} 1120 -520 0 0 0.4 0.4 {}
T {Well tap} 600 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -680 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -640 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -600 0 0 {name=p3 lab=PRE}
C {devices/ipin.sym} -200 -560 0 0 {name=p4 lab=TF}
C {devices/ipin.sym} -200 -520 0 0 {name=p5 lab=CMP}
C {devices/opin.sym} -200 -480 0 0 {name=p6 lab=TST}
C {devices/opin.sym} -200 -440 0 0 {name=p7 lab=PRE_B}
C {devices/opin.sym} -200 -400 0 0 {name=p8 lab=EN_F}
C {devices/opin.sym} -200 -360 0 0 {name=p9 lab=EN_F_B}
C {devices/opin.sym} -200 -320 0 0 {name=p10 lab=TST_B}
C {sky130_stdcells/inv_1.sym} 200 -400 0 0 {name=xpre VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 -400 0 0 {name=l1 lab=PRE}
C {devices/lab_pin.sym} 240 -400 0 1 {name=l2 lab=PRE_B}
C {sky130_stdcells/nor2_1.sym} 420 -400 0 0 {name=xreset VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 -420 0 0 {name=l3 lab=CMP}
C {devices/lab_pin.sym} 360 -380 0 0 {name=l4 lab=PRE}
C {devices/lab_pin.sym} 480 -400 0 1 {name=l5 lab=RESET_B}
C {sky130_stdcells/dfrtn_1.sym} 700 -400 0 0 {name=xflop VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 610 -420 0 0 {name=l6 lab=TF}
C {devices/lab_pin.sym} 610 -400 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 610 -380 0 0 {name=l8 lab=RESET_B}
C {devices/lab_pin.sym} 790 -420 0 1 {name=l9 lab=TST}
C {sky130_stdcells/inv_1.sym} 960 -400 0 0 {name=xtst VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 920 -400 0 0 {name=l10 lab=TST}
C {devices/lab_pin.sym} 1000 -400 0 1 {name=l11 lab=TST_B}
C {sky130_stdcells/inv_1.sym} 1160 -400 0 0 {name=xtf VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l12 lab=TF}
C {devices/lab_pin.sym} 1200 -400 0 1 {name=l13 lab=TF_B}
C {sky130_stdcells/nor2_1.sym} 1360 -400 0 0 {name=xen_f VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1300 -420 0 0 {name=l14 lab=PRE}
C {devices/lab_pin.sym} 1300 -380 0 0 {name=l15 lab=TF_B}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l16 lab=EN_F}
C {sky130_stdcells/inv_1.sym} 1560 -400 0 0 {name=xen_f_b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l17 lab=EN_F}
C {devices/lab_pin.sym} 1600 -400 0 1 {name=l18 lab=EN_F_B}
C {sky130_stdcells/tapvpwrvgnd_1.sym} 700 -250 0 0 {name=xtap VGND=VSS VPWR=VDD prefix=sky130_fd_sc_hd__ }
