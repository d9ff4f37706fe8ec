Precharge switches: settling through one PRE pulse
* Xdut charges 1 pF on F and 4 pF on ST from VDD - 0.45 V while PRE_B is
* low and PRE high for 12 us, the PRE pulse of the frame. The leakage of
* the switches is read in a conversion by benches/precharge_conversion.sp.

Xdut F ST PRE_B PRE VDD hm_precharge
Vdd VDD 0 {vdd}
Vpre_b PRE_B 0 pwl(0 {vdd} 5n 0 12u 0 12.005u {vdd})
Vpre PRE 0 pwl(0 0 5n {vdd} 12u {vdd} 12.005u 0)
Cf F 0 1p
Cst ST 0 4p
.ic v(F)={vdd - 0.45} v(ST)={vdd - 0.45}

* Keep the tolerances far below the 10 uV that settling is judged at
.options reltol=1e-7 abstol=1e-15 vntol=1e-12 gmin=1e-15

.control
set numdgt = 6
tran 1n 12u 0 5n

* Read how far each node is from VDD at the end of the pulse, taking the
* difference before the measure, which keeps only seven digits
let away_f = 1e6 * abs(v(F) - v(VDD))
let away_st = 1e6 * abs(v(ST) - v(VDD))
meas tran away_f_end find away_f at=12u
meas tran away_st_end find away_st at=12u
let settle_f_uv = away_f_end
let settle_st_uv = away_st_end
let settle_uv = (settle_f_uv + settle_st_uv + abs(settle_f_uv - settle_st_uv)) / 2
print settle_f_uv settle_st_uv settle_uv
.endc
.end
