* MIM array variant garbled: a unit without its length
.subckt hm_cap_array F ST VSS
XF F VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=
XS1 ST VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XS2 ST VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XS3 ST VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XS4 ST VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends
