* devices_cell, in the form that Magic extracts
.subckt devices_cell CAP EN SINK VCLAMP VDD VSS
X0 SINK VCLAMP VDD VSS sky130_fd_pr__nfet_03v3_nvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.5
X1 CAP EN SINK VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.35
X2 VDD EN VCLAMP VDD sky130_fd_pr__pfet_01v8_lvt ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=4
X3 CAP VSS sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Cw0 CAP EN 2.025e-17
Cw1 SINK VSS 9.6991e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends devices_cell
