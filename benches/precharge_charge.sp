Precharge switches: leakage charge on the ideal node trajectories of a conversion
* A second reading of the precharge_conversion bench, of another kind: the
* sources hold F and ST on the voltages of an ideal T_f = 8 us conversion
* in the same frame (PRE high from 0 to 12 us, V_f falling 0.4 V from 14 to
* 22 us, V_st falling 3.125 mV/us from 22 to 150 us), and read the charge
* that the cell drives into each node from the TF rise to the crossing.
* With C_st = 4 C_f, T_st moves by (Q_st - 4 Q_f) / I_st, which is a share
* of the factor of (Q_st / 4 - Q_f) / (I_f T_f).

Xdut F ST PRE_B PRE VDD hm_precharge
Vdd VDD 0 {vdd}
Vpre PRE 0 pwl(0 {vdd} 12u {vdd} 12.005u 0)
Vpre_b PRE_B 0 pwl(0 0 12u 0 12.005u {vdd})
Vf F 0 pwl(0 {vdd} 14u {vdd} 22u {vdd - 0.4})
Vst ST 0 pwl(0 {vdd} 22u {vdd} 150u {vdd - 0.4})

* The cell's currents are picoamperes; keep the tolerances far below them
.options reltol=1e-7 abstol=1e-15 vntol=1e-12 gmin=1e-15

.control
set numdgt = 8
tran 2n 150u 0 20n
meas tran charge_f integ i(Vf) from=14u to=150u
meas tran charge_st integ i(Vst) from=14u to=150u
let charge_f_fc = 1e15 * charge_f
let charge_st_fc = 1e15 * charge_st
let shift_pct = 100 * (charge_st / 4 - charge_f) / (50e-9 * 8e-6)
print charge_f_fc charge_st_fc shift_pct
.endc
.end
