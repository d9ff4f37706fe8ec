* Comparator stand-in stuck, written by comparator_variants.tcl
.subckt hm_comparator INP INN CMP IBIAS VDD VSS
Rbias IBIAS VSS 100k
Bcmp CMP VSS V = v(VDD)
.ends
