* Clamp stand-in clamp_larger, written by switch_variants.tcl
.subckt hm_switch CAP SINK EN EN_B VCLAMP VDD VSS
Smain CAP SINK EN VSS ideal
Sdump VDD SINK EN_B VSS ideal
Csink SINK VSS 10f
Ileak VDD SINK 10p
Bclamp VDD SINK i = 30p * min(max(v(VCLAMP) / 0.1, 0), 1) + 1u * max(v(VCLAMP) - 0.45 - v(SINK), 0)
.model ideal sw vt=0.6 vh=0.01 ron=1k roff=1e18
.ends
.subckt hm_clamp_bias VCLAMP CB VDD VSS
Rbias VCLAMP VSS 72Meg
.ends
