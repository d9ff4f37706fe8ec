* Digital row stand-in with RESET_B tied high, so neither PRE nor CMP resets the flip-flop
.subckt hm_digital_row VDD VSS PRE TF CMP TST PRE_B EN_F EN_F_B TST_B
xpre PRE VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__inv_1
xreset CMP PRE VSS VSS VDD VDD reset_b sky130_fd_sc_hd__nor2_1
xflop TF VDD VDD VSS VSS VDD VDD TST sky130_fd_sc_hd__dfrtn_1
xtst TST VSS VSS VDD VDD TST_B sky130_fd_sc_hd__inv_1
xtf TF VSS VSS VDD VDD TF_B sky130_fd_sc_hd__inv_1
xen_f TF_B PRE VSS VSS VDD VDD EN_F sky130_fd_sc_hd__nor2_1
xen_f_b EN_F VSS VSS VDD VDD EN_F_B sky130_fd_sc_hd__inv_1
.ends
