* Comparator stand-in cinn_past, written by comparator_variants.tcl
.subckt hm_comparator INP INN CMP IBIAS VDD VSS
Rbias IBIAS VSS 100k
Bdecide DECIDE VSS V = v(VDD) * (0.5 + 0.5 * tanh((v(INP) - v(INN) - (15m)) / 300u))
Rout DECIDE CMP 1Meg
Cout CMP VSS 1p
Isupply VDD VSS 500n
Cinn INN VSS 20.4f
.ends
