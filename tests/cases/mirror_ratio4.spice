* Mirror variant ratio4, written by mirror_variants.tcl
.subckt hm_mirror IBIAS ST F VSS
X1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=20
X2 ST IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=20
X3 F IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=20
X4 F IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=20
X5 F IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=20
X6 F IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=20
.ends
