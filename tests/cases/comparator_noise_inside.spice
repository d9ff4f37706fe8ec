* Comparator noise stand-in inside, written by comparator_variants.tcl
.subckt hm_comparator INP INN CMP IBIAS VDD VSS
Rbias IBIAS VSS 100k
Rcmp CMP VSS 1Meg
Vld ld VSS 0.6
Voffset INP plus 15m
Rin INN gate 152.1Meg
Gstage ld pole plus gate 1e-6
Gload pole ld pole ld 1n
Cpole pole ld 7.95775e-13
Ebuffer out1 ld pole ld 1
.ends
