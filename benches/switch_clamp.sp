Drain clamp of the switched cell
* The cell is on throughout. Xlow starts with its capacitor at 0 V and Xhigh
* with it at VDD, so the first is lifted and the second discharged to the
* clamp level. Xheld keeps its node at VDD - 0.4 V, the lowest node voltage of
* normal operation, where the clamp must stay off.

.param vclamp=0.85

Xlow CAP_LOW SINK_LOW VDD VSS VCLAMP VDD VSS hm_switch
Xhigh CAP_HIGH SINK_HIGH VDD VSS VCLAMP VDD VSS hm_switch
Xheld CAP_HELD SINK_HELD VDD VSS VCLAMP VDD_HELD VSS hm_switch
Vdd VDD 0 {vdd}
Vdd_held VDD_HELD 0 {vdd}
Vss VSS 0 0
Vclamp VCLAMP 0 {vclamp}
Ilow SINK_LOW 0 50n
Ihigh SINK_HIGH 0 50n
Iheld SINK_HELD 0 50n
Clow CAP_LOW 0 1p
Chigh CAP_HIGH 0 1p
Vheld CAP_HELD 0 {vdd - 0.4}

.options gmin=1e-15
.ic v(CAP_LOW)=0 v(CAP_HIGH)={vdd}
.tran 10n 80u 0 100n

.control
set numdgt = 6
run

* Read the levels at the end, and their drift over the last 20 us
meas tran clamp_rest_v find v(SINK_LOW) at=80u
meas tran clamp_rest_from_vdd_v find v(SINK_HIGH) at=80u
meas tran early_v find v(SINK_LOW) at=60u
let clamp_drift_mv = 1000 * (clamp_rest_v - early_v)
let clamp_normal_na = -1e9 * i(Vdd_held)[length(i(Vdd_held)) - 1]
print clamp_rest_v clamp_rest_from_vdd_v clamp_drift_mv clamp_normal_na
.endc
.end
