v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -60 -520 0 0 {name=p1 lab=IBIAS}
C {devices/iopin.sym} -60 -480 0 0 {name=p2 lab=ST}
C {devices/iopin.sym} -60 -440 0 0 {name=p3 lab=F}
C {devices/iopin.sym} -60 -400 0 0 {name=p4 lab=VSS}
C {hm_mirror_unit.sym} 200 -400 0 0 {name=XD1}
C {devices/lab_pin.sym} 200 -460 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 140 -400 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 200 -340 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 260 -400 0 1 {name=l4 lab=VSS}
C {hm_mirror_unit.sym} 440 -400 0 0 {name=XR}
C {devices/lab_pin.sym} 440 -460 0 0 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 440 -340 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 500 -400 0 1 {name=l8 lab=VSS}
C {hm_mirror_unit.sym} 680 -400 0 0 {name=XF1}
C {devices/lab_pin.sym} 680 -460 0 0 {name=l9 lab=F}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 680 -340 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 740 -400 0 1 {name=l12 lab=VSS}
C {hm_mirror_unit.sym} 920 -400 0 0 {name=XF2}
C {devices/lab_pin.sym} 920 -460 0 0 {name=l13 lab=F}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l14 lab=IBIAS}
C {devices/lab_pin.sym} 920 -340 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 980 -400 0 1 {name=l16 lab=VSS}
C {hm_mirror_unit.sym} 1160 -400 0 0 {name=XS}
C {devices/lab_pin.sym} 1160 -460 0 0 {name=l17 lab=ST}
C {devices/lab_pin.sym} 1100 -400 0 0 {name=l18 lab=IBIAS}
C {devices/lab_pin.sym} 1160 -340 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l20 lab=VSS}
C {hm_mirror_unit.sym} 1400 -400 0 0 {name=XF3}
C {devices/lab_pin.sym} 1400 -460 0 0 {name=l21 lab=F}
C {devices/lab_pin.sym} 1340 -400 0 0 {name=l22 lab=IBIAS}
C {devices/lab_pin.sym} 1400 -340 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1460 -400 0 1 {name=l24 lab=VSS}
C {hm_mirror_unit.sym} 1640 -400 0 0 {name=XF4}
C {devices/lab_pin.sym} 1640 -460 0 0 {name=l25 lab=F}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l26 lab=IBIAS}
C {devices/lab_pin.sym} 1640 -340 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1700 -400 0 1 {name=l28 lab=VSS}
C {hm_mirror_unit.sym} 1880 -400 0 0 {name=XD2}
C {devices/lab_pin.sym} 1880 -460 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1820 -400 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1880 -340 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1940 -400 0 1 {name=l32 lab=VSS}
