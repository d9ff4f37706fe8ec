* Ideal stand-in of the stretcher for the ripple bench: ideal capacitors,
* sinks, precharge and comparator, and TST as the flip-flop would give it.
* TST reads the discharge of V_f against a node precharged beside it, not
* against VDD, so a supply step while the nodes are held does not set it.
.subckt stretcher VDD VSS IBIAS PRE TF TST
Cf VF VSS 1p
Cst VST VSS 4p
Cref VREF VSS 1p
Rbias IBIAS VSS 1e6
Bpre_f VF VSS I = v(PRE) > v(VDD) / 2 ? (v(VF) - v(VDD)) * 1e-3 : 0
Bpre_st VST VSS I = v(PRE) > v(VDD) / 2 ? (v(VST) - v(VDD)) * 1e-3 : 0
Bpre_ref VREF VSS I = v(PRE) > v(VDD) / 2 ? (v(VREF) - v(VDD)) * 1e-3 : 0
Bif VF VSS I = v(TF) > v(VDD) / 2 ? 50n : 0
Bist VST VSS I = v(TST) > v(VDD) / 2 ? 12.5n : 0
Bcmp CMP VSS V = v(VF) - v(VST) > 15m ? v(VDD) : 0
Btst TST VSS V = (v(PRE) < v(VDD) / 2 && v(TF) < v(VDD) / 2 && v(CMP) < v(VDD) / 2 && v(VF) < v(VREF) - 1m) ? v(VDD) : 0
.ends
