* Mirror variant buffered, written by mirror_variants.tcl
.subckt hm_mirror IBIAS ST F VSS
X1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=20
Ebuffer G VSS IBIAS VSS 1
X2 ST G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=20
X3 F G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=20
.ends
