* Stand-in of the stretcher that draws 1 uA from VDD at 1.2 V
.subckt stretcher VDD VSS IBIAS PRE TF TST
Rload VDD VSS 1.2e6
Rbias IBIAS VSS 1e6
Rtst TST VSS 1e6
.ends
