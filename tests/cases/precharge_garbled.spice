* Precharge stand-in garbled, written by precharge_variants.tcl
.subckt hm_precharge F ST PRE_B PRE VDD
Vnear_f VDD NEAR_F 0
Sf NEAR_F F VDD
