* Comparator stand-in never, written by comparator_variants.tcl
.subckt hm_comparator INP INN CMP IBIAS VDD VSS
Rbias IBIAS VSS 100k
Rcmp CMP VSS 1Meg
.ends
