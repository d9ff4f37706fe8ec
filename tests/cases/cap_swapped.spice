* MIM array variant swapped: F and ST exchanged
.subckt hm_cap_array F ST VSS
XF ST VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XS1 F VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XS2 F VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XS3 F VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XS4 F VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends
