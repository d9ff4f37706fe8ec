* Mirror noise stand-in resistors, written by comparator_variants.tcl
.subckt hm_mirror IBIAS ST F VSS
Rbias IBIAS VSS 10Meg
Rst ST VSS 1G
Rf F VSS 250Meg
.ends
