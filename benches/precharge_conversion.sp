Precharge switches: factor shift from their leakage in a T_f = 8 us conversion
* Two copies of the frame, each with the cell, 1 pF on F, 4 pF on ST and
* ideal sinks: PRE is high from 0 to 12 us, the I_f sink takes 50 nA from F
* while TF is high from 14 to 22 us, and the I_st sink takes 12.5 nA from
* ST from the TF fall on. T_st ends where V_st falls through V_f. Xdut's
* switches are off with PRE_B at VDD, as in the stretcher. Xref's PRE_B
* rises to VDD + 0.5 V, which stops its switches' leakage, both below VDD
* and, after the channel charge of the opening switch, above it. The
* leakage's share of the factor is Xdut's T_st over Xref's, less one.

Xdut F ST PRE_B PRE VDD hm_precharge
Xref RF RST REF_B PRE VDD hm_precharge
Vdd VDD 0 {vdd}
Vpre PRE 0 pwl(0 {vdd} 12u {vdd} 12.005u 0)
Vpre_b PRE_B 0 pwl(0 0 12u 0 12.005u {vdd})
Vref_b REF_B 0 pwl(0 0 12u 0 12.005u {vdd + 0.5})
Cf F 0 1p
Cst ST 0 4p
Crf RF 0 1p
Crst RST 0 4p
.ic v(F)={vdd - 0.45} v(ST)={vdd - 0.45} v(RF)={vdd - 0.45} v(RST)={vdd - 0.45}
If F 0 pwl(0 0 14u 0 14.001u 50n 22u 50n 22.001u 0)
Ist ST 0 pwl(0 0 22u 0 22.001u 12.5n)
Irf RF 0 pwl(0 0 14u 0 14.001u 50n 22u 50n 22.001u 0)
Irst RST 0 pwl(0 0 22u 0 22.001u 12.5n)

* A shift of 0.01% is 13 ns of T_st; keep the tolerances far below it
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15

.control
set numdgt = 8
tran 2n 170u 0 20n

* T_st of each copy, from the TF fall at 22 us
meas tran cross when v(ST)=v(F) td=22.1u fall=1
meas tran cross_ref when v(RST)=v(RF) td=22.1u fall=1
let tst_us = 1e6 * cross - 22.0005
let tst_ref_us = 1e6 * cross_ref - 22.0005
let shift_pct = 100 * (tst_us / tst_ref_us - 1)
print tst_us tst_ref_us shift_pct

* How far the channel charge left each node from VDD when TF rises
let kick = 1000 * (v(F) - v(VDD))
let kick_st = 1000 * (v(ST) - v(VDD))
meas tran kick_f_mv find kick at=14u
meas tran kick_st_mv find kick_st at=14u
.endc
.end
