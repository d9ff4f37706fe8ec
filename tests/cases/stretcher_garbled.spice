* Stretcher stand-in garbled on purpose: the subcircuit never ends
.subckt stretcher VDD VSS IBIAS PRE TF TST
Rload VDD VSS 1.2e6 oops
