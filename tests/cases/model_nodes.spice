* Hand netlist for the model's node sums. By hand, with 2 fF/um2 and an
* edge of 0.15 um: a 22.21 um unit is 2 (22.36)^2 = 999.9392 fF, and the
* 5 by 10 um unit 2 (5.15) (10.15) = 104.545 fF.
* C_f = 999.9392 + 59.3 + 2.1 + 3.0 = 1064.3392 fF
* C_st = 999.9392 + 104.545 + 3.0 + 230.75 + 4.65 + 1.1 = 1343.9842 fF
.subckt stretcher VDD VSS IBIAS PRE TF TST
X0 vst VSS sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X1 VSS vst sky130_fd_pr__cap_mim_m3_1 l=10 w=5
X2 vf VSS sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X3 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X4 vf pre_b VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.10875 pd=1.04 as=0.2175 ps=2.08 w=0.75 l=20
X5 xcmp_s vst xcmp_xb VSS sky130_fd_pr__nfet_01v8_lvt w=3.1 l=3.5
Cw1 vf VSS 59.3f
Cw2 VDD VF 2.1e-15
Cw3 vf vst 3.0e-15
Cw4 VSS vst 2.3075e-13
Cw5 xcmp_s vst 4.65e-15
Cw6 IBIAS VDD 1e-15
Cw7 vf vf 1e-15
Cw8 tst_b
+ vst 1.1e-15
.ends
