* Mirror variant swapped, written by mirror_variants.tcl
.subckt hm_mirror IBIAS ST F VSS
X1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=20
X2 F IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=20
X3 ST IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=20
X4 ST IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=20
X5 ST IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=20
X6 ST IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=20
.ends
