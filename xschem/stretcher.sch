v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -1160 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -1120 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -400 -1080 0 0 {name=p4 lab=PRE}
C {devices/ipin.sym} -400 -1040 0 0 {name=p5 lab=TF}
C {devices/opin.sym} -400 -1000 0 0 {name=p6 lab=TST}
C {hm_mirror_unit.sym} 0 -800 0 0 {name=XD1}
C {devices/lab_pin.sym} 0 -860 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} -60 -800 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 0 -740 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 60 -800 0 1 {name=l4 lab=VSS}
C {hm_mirror_unit.sym} 200 -800 0 0 {name=XR}
C {devices/lab_pin.sym} 200 -860 0 0 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 140 -800 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 200 -740 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 260 -800 0 1 {name=l8 lab=VSS}
C {hm_mirror_unit.sym} 400 -800 0 0 {name=XPB1}
C {devices/lab_pin.sym} 400 -860 0 0 {name=l9 lab=PB}
C {devices/lab_pin.sym} 340 -800 0 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 400 -740 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 460 -800 0 1 {name=l12 lab=VSS}
C {hm_mirror_unit.sym} 600 -800 0 0 {name=XF1}
C {devices/lab_pin.sym} 600 -860 0 0 {name=l13 lab=SINKF}
C {devices/lab_pin.sym} 540 -800 0 0 {name=l14 lab=IBIAS}
C {devices/lab_pin.sym} 600 -740 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 660 -800 0 1 {name=l16 lab=VSS}
C {hm_mirror_unit.sym} 800 -800 0 0 {name=XF2}
C {devices/lab_pin.sym} 800 -860 0 0 {name=l17 lab=SINKF}
C {devices/lab_pin.sym} 740 -800 0 0 {name=l18 lab=IBIAS}
C {devices/lab_pin.sym} 800 -740 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 860 -800 0 1 {name=l20 lab=VSS}
C {hm_mirror_unit.sym} 1000 -800 0 0 {name=XS}
C {devices/lab_pin.sym} 1000 -860 0 0 {name=l21 lab=SINKST}
C {devices/lab_pin.sym} 940 -800 0 0 {name=l22 lab=IBIAS}
C {devices/lab_pin.sym} 1000 -740 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1060 -800 0 1 {name=l24 lab=VSS}
C {hm_mirror_unit.sym} 1200 -800 0 0 {name=XF3}
C {devices/lab_pin.sym} 1200 -860 0 0 {name=l25 lab=SINKF}
C {devices/lab_pin.sym} 1140 -800 0 0 {name=l26 lab=IBIAS}
C {devices/lab_pin.sym} 1200 -740 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1260 -800 0 1 {name=l28 lab=VSS}
C {hm_mirror_unit.sym} 1400 -800 0 0 {name=XF4}
C {devices/lab_pin.sym} 1400 -860 0 0 {name=l29 lab=SINKF}
C {devices/lab_pin.sym} 1340 -800 0 0 {name=l30 lab=IBIAS}
C {devices/lab_pin.sym} 1400 -740 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1460 -800 0 1 {name=l32 lab=VSS}
C {hm_mirror_unit.sym} 1600 -800 0 0 {name=XPB2}
C {devices/lab_pin.sym} 1600 -860 0 0 {name=l33 lab=PB}
C {devices/lab_pin.sym} 1540 -800 0 0 {name=l34 lab=IBIAS}
C {devices/lab_pin.sym} 1600 -740 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1660 -800 0 1 {name=l36 lab=VSS}
C {hm_mirror_unit.sym} 1800 -800 0 0 {name=XD2}
C {devices/lab_pin.sym} 1800 -860 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1740 -800 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1800 -740 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1860 -800 0 1 {name=l40 lab=VSS}
C {hm_punit.sym} 0 -500 0 0 {name=XPDM1}
C {devices/lab_pin.sym} 0 -560 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -60 -500 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 0 -440 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 60 -500 0 1 {name=l44 lab=VDD}
C {hm_punit.sym} 200 -500 0 0 {name=XPD1}
C {devices/lab_pin.sym} 200 -560 0 0 {name=l45 lab=PB}
C {devices/lab_pin.sym} 140 -500 0 0 {name=l46 lab=PB}
C {devices/lab_pin.sym} 200 -440 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 260 -500 0 1 {name=l48 lab=VDD}
C {hm_punit.sym} 400 -500 0 0 {name=XPD2}
C {devices/lab_pin.sym} 400 -560 0 0 {name=l49 lab=PB}
C {devices/lab_pin.sym} 340 -500 0 0 {name=l50 lab=PB}
C {devices/lab_pin.sym} 400 -440 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 460 -500 0 1 {name=l52 lab=VDD}
C {hm_punit.sym} 600 -500 0 0 {name=XPCB}
C {devices/lab_pin.sym} 600 -560 0 0 {name=l53 lab=CB}
C {devices/lab_pin.sym} 540 -500 0 0 {name=l54 lab=PB}
C {devices/lab_pin.sym} 600 -440 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 660 -500 0 1 {name=l56 lab=VDD}
C {hm_punit.sym} 800 -500 0 0 {name=XPCL}
C {devices/lab_pin.sym} 800 -560 0 0 {name=l57 lab=VCLAMP}
C {devices/lab_pin.sym} 740 -500 0 0 {name=l58 lab=PB}
C {devices/lab_pin.sym} 800 -440 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 860 -500 0 1 {name=l60 lab=VDD}
C {hm_punit.sym} 1000 -500 0 0 {name=XPDM2}
C {devices/lab_pin.sym} 1000 -560 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 940 -500 0 0 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 1000 -440 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1060 -500 0 1 {name=l64 lab=VDD}
C {hm_clamp_bias.sym} 1500 -500 0 0 {name=XCL}
C {devices/lab_pin.sym} 1580 -520 0 1 {name=l65 lab=VCLAMP}
C {devices/lab_pin.sym} 1420 -520 0 0 {name=l66 lab=CB}
C {devices/lab_pin.sym} 1500 -580 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1500 -420 0 0 {name=l68 lab=VSS}
C {hm_switch.sym} 0 -200 0 0 {name=XSF}
C {devices/lab_pin.sym} 80 -220 0 1 {name=l73 lab=VF}
C {devices/lab_pin.sym} 80 -180 0 1 {name=l74 lab=SINKF}
C {devices/lab_pin.sym} -80 -230 0 0 {name=l75 lab=EN_F}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l76 lab=EN_F_B}
C {devices/lab_pin.sym} -80 -170 0 0 {name=l77 lab=VCLAMP}
C {devices/lab_pin.sym} 0 -280 0 0 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l79 lab=VSS}
C {hm_switch_st.sym} 300 -200 0 0 {name=XSS}
C {devices/lab_pin.sym} 380 -220 0 1 {name=l80 lab=VST}
C {devices/lab_pin.sym} 380 -180 0 1 {name=l81 lab=SINKST}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l82 lab=TST}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l83 lab=TST_B}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l84 lab=VCLAMP}
C {devices/lab_pin.sym} 300 -280 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l86 lab=VSS}
C {hm_cap_array.sym} 600 -200 0 0 {name=XC}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l87 lab=VF}
C {devices/lab_pin.sym} 680 -200 0 1 {name=l88 lab=VST}
C {devices/lab_pin.sym} 600 -140 0 0 {name=l89 lab=VSS}
C {hm_precharge.sym} 900 -200 0 0 {name=XP}
C {devices/lab_pin.sym} 980 -220 0 1 {name=l90 lab=VF}
C {devices/lab_pin.sym} 980 -180 0 1 {name=l91 lab=VST}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l92 lab=PRE_B}
C {devices/lab_pin.sym} 820 -160 0 0 {name=l109 lab=PRE}
C {devices/lab_pin.sym} 900 -280 0 0 {name=l93 lab=VDD}
C {hm_comparator.sym} 1200 -200 0 0 {name=XCMP}
C {devices/lab_pin.sym} 1120 -240 0 0 {name=l94 lab=VF}
C {devices/lab_pin.sym} 1120 -160 0 0 {name=l95 lab=VST}
C {devices/lab_pin.sym} 1280 -200 0 1 {name=l96 lab=CMP}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l97 lab=CB}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l99 lab=VSS}
C {hm_digital_row.sym} 1500 -200 0 0 {name=XDR}
C {devices/lab_pin.sym} 1500 -320 0 0 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 1500 -80 0 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 1420 -240 0 0 {name=l102 lab=PRE}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l103 lab=TF}
C {devices/lab_pin.sym} 1420 -160 0 0 {name=l104 lab=CMP}
C {devices/lab_pin.sym} 1580 -280 0 1 {name=l105 lab=TST}
C {devices/lab_pin.sym} 1580 -240 0 1 {name=l106 lab=PRE_B}
C {devices/lab_pin.sym} 1580 -200 0 1 {name=l107 lab=EN_F}
C {devices/lab_pin.sym} 1580 -160 0 1 {name=l108 lab=EN_F_B}
C {devices/lab_pin.sym} 1580 -120 0 1 {name=l110 lab=TST_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -40 0 0 {name=CT
model=cap_mim_m3_1
W=5.1
L=5.1
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l110 lab=VST}
C {devices/lab_pin.sym} 700 -10 0 0 {name=l111 lab=VSS}
