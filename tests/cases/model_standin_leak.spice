* Ideal stand-in of the stretcher for the model with leakage into both
* nodes from VDD, 1 nA per pF, as the precharge switches leak. The sinks are
* those of model_standin.spice, so the model must still read 50 and 12.5 nA
* and the factor 16.8, and the transient gives 16.8 since the leak per unit
* capacitance is equal on both nodes.
.subckt stretcher VDD VSS IBIAS PRE TF TST
Cf VF VSS 1p
Cst VST VSS 4p
Cextra VST VSS 0.2p
Rbias IBIAS VSS 1e6
Ileak_f VDD VF 1n
Ileak_st VDD VST 4.2n
Bpre_f VF VSS I = v(PRE) > v(VDD) / 2 ? (v(VF) - v(VDD)) * 1e-3 : 0
Bpre_st VST VSS I = v(PRE) > v(VDD) / 2 ? (v(VST) - v(VDD)) * 1e-3 : 0
Bif VF VSS I = v(TF) > v(VDD) / 2 ? 50n : 0
Bist VST VSS I = v(TST) > v(VDD) / 2 ? 12.5n : 0
Bcmp CMP VSS V = v(VF) - v(VST) > 15m ? v(VDD) : 0
Bflop Q VSS V = (v(PRE) < v(VDD) / 2 && v(TF) < v(VDD) / 2 && v(CMP) < v(VDD) / 2 && v(VF) < v(VDD) - 1m) ? v(VDD) : 0
Rflop Q TST 1k
.ends
