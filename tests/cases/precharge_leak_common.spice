* Precharge stand-in leak_common, written by precharge_variants.tcl
.subckt hm_precharge F ST PRE_B VDD
Vnear_f VDD NEAR_F 0
Vnear_st VDD NEAR_ST 0
Sf NEAR_F F VDD PRE_B closed
Sst NEAR_ST ST VDD PRE_B closed
Ileak_f VDD F 120p
Ileak_st VDD ST 480p
.model closed sw vt=0.6 vh=0.01 ron=1k roff=1e18
.ends
