* Digital row stand-in garbled: the flip-flop has lost its pins and the subcircuit its end
.subckt hm_digital_row VDD VSS PRE TF CMP TST PRE_B EN_F EN_F_B TST_B
xpre PRE VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__inv_1
xflop TF VDD sky130_fd_sc_hd__dfrtn_1
