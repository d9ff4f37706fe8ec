* A cell name that the hd library does not hold
.subckt devices_cell A Y VDD VSS
x1 A VSS VSS VDD VDD Y sky130_fd_sc_hd__nokit_1
.ends
