* Input pair variant weak, written by pair_variants.tcl
.subckt hm_pair GA GB DA DB S VSS
X1 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1
X2 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1
X3 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1
X4 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1
X5 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1
.ends
