* Comparator stand-in delay_rising, written by comparator_variants.tcl
.subckt hm_comparator INP INN CMP IBIAS VDD VSS
Rbias IBIAS VSS 100k
Bdecide DECIDE VSS V = v(VDD) * (0.5 + 0.5 * tanh((v(INP) - v(INN) - (15m)) / 300u))
Bout DECIDE CMP I = (v(DECIDE) - v(CMP)) / (5.77078e+06 * (1 + 2 * (v(INP) - v(VDD) + 0.2)))
Cout CMP VSS 1p
Isupply VDD VSS 500n
.ends
