* Stand-in of the stretcher without a V_st node: C_st sits on VS
.subckt stretcher VDD VSS IBIAS PRE TF TST
Cf VF VSS 1p
Cst VS VSS 4p
Cextra VS VSS 0.2p
Rbias IBIAS VSS 1e6
Bpre_f VF VSS I = v(PRE) > v(VDD) / 2 ? (v(VF) - v(VDD)) * 1e-3 : 0
Bpre_st VS VSS I = v(PRE) > v(VDD) / 2 ? (v(VS) - v(VDD)) * 1e-3 : 0
Bif VF VSS I = v(TF) > v(VDD) / 2 ? 50n : 0
Bist VS VSS I = v(TST) > v(VDD) / 2 ? 12.5n : 0
Bcmp CMP VSS V = v(VF) - v(VS) > 15m ? v(VDD) : 0
Bflop Q VSS V = (v(PRE) < v(VDD) / 2 && v(TF) < v(VDD) / 2 && v(CMP) < v(VDD) / 2 && v(VF) < v(VDD) - 1m) ? v(VDD) : 0
Rflop Q TST 1k
.ends
