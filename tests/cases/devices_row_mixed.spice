* devices_row as drawn in xschem, with a regular threshold nfet of the inverter's size beside it
.subckt devices_row A Y VDD VSS
x1 A VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1
XM2 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1
.ends
