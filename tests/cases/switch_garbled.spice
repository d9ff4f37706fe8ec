* Switched cell stand-in garbled, written by switch_variants.tcl
.subckt hm_switch CAP SINK EN EN_B VCLAMP VDD VSS
Smain CAP SINK EN VSS ideal
Sdump VDD SINK EN_B
