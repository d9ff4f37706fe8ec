* A top cell whose subcircuit is in devices_split_cells.spice
.subckt devices_top D G S VSS
X1 D G S VSS devices_outer
.ends
