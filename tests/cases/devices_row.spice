* A row of one hd inverter and a low threshold nfet, as drawn in xschem
.subckt devices_row A Y VDD VSS
x1 A VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1
.ends
