* MIM array variant ratio4: four ST units of the F unit's size
.subckt hm_cap_array F ST VSS
XF F VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XS1 ST VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XS2 ST VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XS3 ST VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XS4 ST VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends
