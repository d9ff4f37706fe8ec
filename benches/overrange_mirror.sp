Mirror recovery after an out-of-range fine interval
* The I_f output collapses to near 0 V for a T_f of 150 us and returns to VDD
* when TF falls, as the dump switch takes the current. The next frame's
* T_f = 8 us starts at 198 us, and its I_st ramp runs until 326 us.

Xdut IBIAS ST F VSS hm_mirror
Ibias 0 IBIAS 12.5n
Vss VSS 0 0
Vst ST 0 {vdd - 0.2}
Vf F 0 pwl(0 {vdd} 6u {vdd} 30u 0.02 156u 0.02 156.1u {vdd})

.tran 0.1u 330u 0 0.1u

.control
set numdgt = 8
run

* currents before the disturbance and in the next frame
meas tran if_rest find i(Vf) at=5u
meas tran ist_rest find i(Vst) at=5u
meas tran if_next avg i(Vf) from=198u to=206u
meas tran ist_next avg i(Vst) from=206u to=326u

* error of the next T_st, referred to the input at T_f = 8 us
let if_error = if_next / if_rest - 1
let ist_error = ist_next / ist_rest - 1
let tst_error_ns = abs(8000 * ((1 + if_error) / (1 + ist_error) - 1))
let if_error_pct = 100 * if_error
print if_error_pct
print tst_error_ns
.endc
.end
