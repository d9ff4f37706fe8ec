* Comparator stand-in loaded, written by comparator_variants.tcl
.subckt hm_comparator INP INN CMP IBIAS VDD VSS
Rbias IBIAS VSS 100k
Bdecide DECIDE VSS V = v(VDD) * (0.5 + 0.5 * tanh((v(INP) - v(INN) - (15m)) / 300u))
Rout DECIDE CMP 1Meg
Cout CMP VSS 1p
Bsupply VDD VSS I = 400n + 100n * v(CMP) / v(VDD)
Cinp INP VSS 61f
Cinn INN VSS 244f
.ends
