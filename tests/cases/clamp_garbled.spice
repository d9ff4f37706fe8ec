* Clamp stand-in garbled, written by switch_variants.tcl
.subckt hm_switch CAP SINK EN EN_B VCLAMP VDD VSS
Smain CAP SINK EN VSS ideal
Sdump VDD SINK EN_B VSS ideal
.model ideal sw vt=0.6 vh=0.01 ron=1k roff=1e18
.ends
.subckt hm_clamp_bias VCLAMP CB VDD VSS
Rbias VCLAMP
