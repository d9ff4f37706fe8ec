* Input pair variant garbled, written by pair_variants.tcl
.subckt hm_pair GA GB DA DB S VSS
X1 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=3.1 l=3.5
X2 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=4.05 l=
.ends
