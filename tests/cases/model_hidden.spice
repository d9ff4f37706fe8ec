* Netlist whose capacitor array is a subcircuit, so its capacitance on V_f
* and V_st is hidden from the model's node sums
.subckt stretcher VDD VSS IBIAS PRE TF TST
Xarray vf vst VSS hm_cap_array
Cw1 vf VSS 59.3f
Cw2 vst VSS 230.75f
.ends
