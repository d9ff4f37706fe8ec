* MIM array variant ratio4p013: ST units longer by 0.325% of the modelled side, C_st / C_f = 4.013
.subckt hm_cap_array F ST VSS
XF F VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XS1 ST VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.28267
XS2 ST VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.28267
XS3 ST VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.28267
XS4 ST VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.28267
.ends
