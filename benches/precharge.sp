Precharge switches: settling through one pulse, and leakage while off
* Xdut charges 1 pF on F and 4 pF on ST from VDD - 0.45 V while PRE_B is
* low for 4 us. Xhold keeps its F and ST at VDD - 0.4 V with PRE_B at VDD,
* and its sources read the current that the cell drives into each node,
* positive towards VDD. Equal leakage per pF on both nodes is common mode,
* so only leak_f - leak_st / 4 moves the factor.

Xdut F ST PRE_B VDD hm_precharge
Xhold HF HST VDD VDD hm_precharge
Vdd VDD 0 {vdd}
Vpre PRE_B 0 pwl(0 {vdd} 5n 0 4u 0 4.005u {vdd})
Cf F 0 1p
Cst ST 0 4p
.ic v(F)={vdd - 0.45} v(ST)={vdd - 0.45}
Vhf HF 0 {vdd - 0.4}
Vhst HST 0 {vdd - 0.4}

* Keep the tolerances far below the 10 uV that settling is judged at, and
* the current tolerance far below a picoampere
.options reltol=1e-7 abstol=1e-15 vntol=1e-12 gmin=1e-15

.control
set numdgt = 6
tran 1n 4u 0 5n

* Read the hold currents. They come from the transient, since a plain
* operating point leaves Xdut's F and ST floating on the switches' leakage
* and does not converge at these tolerances.
let leak_f = 1e12 * i(Vhf)
let leak_st = 1e12 * i(Vhst)
meas tran leak_f_read find leak_f at=4u
meas tran leak_st_read find leak_st at=4u
let leak_f_pa = leak_f_read
let leak_st_pa = leak_st_read
let leak_mismatch_pa = leak_f_pa - leak_st_pa / 4
print leak_f_pa leak_st_pa leak_mismatch_pa

* Read how far each node is from VDD at the end of the pulse, taking the
* difference before the measure, which keeps only seven digits
let away_f = 1e6 * abs(v(F) - v(VDD))
let away_st = 1e6 * abs(v(ST) - v(VDD))
meas tran away_f_end find away_f at=4u
meas tran away_st_end find away_st at=4u
let settle_f_uv = away_f_end
let settle_st_uv = away_st_end
let settle_uv = (settle_f_uv + settle_st_uv + abs(settle_f_uv - settle_st_uv)) / 2
print settle_f_uv settle_st_uv settle_uv
.endc
.end
