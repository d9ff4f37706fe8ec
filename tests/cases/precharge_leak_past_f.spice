* Precharge stand-in leak_past_f, written by precharge_variants.tcl
.subckt hm_precharge F ST PRE_B PRE VDD
Vnear_f VDD NEAR_F 0
Vnear_st VDD NEAR_ST 0
Sf NEAR_F F VDD PRE_B closed
Sst NEAR_ST ST VDD PRE_B closed
Bleak_f VDD F I = 30.2p * (v(PRE_B) < v(VDD) + 0.25 ? 1 : 0)
Bleak_st VDD ST I = 0 * (v(PRE_B) < v(VDD) + 0.25 ? 1 : 0)
.model closed sw vt=0.6 vh=0.01 ron=1k roff=1e18
.ends
