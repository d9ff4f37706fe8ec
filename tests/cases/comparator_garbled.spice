* Comparator stand-in garbled, written by comparator_variants.tcl
.subckt hm_comparator INP INN CMP IBIAS VDD VSS
Rbias IBIAS VSS 100k
Bdecide DECIDE VSS V = v(VDD) * (0.5 + 0.5 * tanh((v(INP) - v(INN
