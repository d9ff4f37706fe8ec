* An inverter of the hdll library beside one of hd
.subckt devices_cell A Y Z VDD VSS
x1 A VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1
x2 Y VSS VSS VDD VDD Z sky130_fd_sc_hdll__inv_1
.ends
