* Switched cell stand-in leak_past_low, written by switch_variants.tcl
.subckt hm_switch CAP SINK EN EN_B VCLAMP VDD VSS
Smain CAP SINK EN VSS ideal
Sdump VDD SINK EN_B VSS ideal
Csink SINK VSS 10f
Rleak CAP VDD 78.43G
.model ideal sw vt=0.6 vh=0.01 ron=1k roff=1e18
.ends
