* Mirror noise stand-in garbled, written by comparator_variants.tcl
.subckt hm_mirror IBIAS ST F VSS
Rbias IBIAS VSS 10Meg
Rst ST
