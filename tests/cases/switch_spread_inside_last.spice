* Switched cell stand-in spread_inside_last, written by switch_variants.tcl
.subckt hm_switch CAP SINK EN EN_B VCLAMP VDD VSS
Smain CAP SINK EN VSS ideal
Sdump VDD SINK EN_B VSS ideal
Csink SINK VSS 10f
Bswing SWING VSS v = v(EN) * (0 + 4.06 * (v(VDD) - v(CAP)))
Cinject SWING CAP 1f
.model ideal sw vt=0.6 vh=0.01 ron=1k roff=1e18
.ends
