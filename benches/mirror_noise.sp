Mirror output noise of the I_st and I_f sinks
* Each output is held at VDD - 0.2 V, and its short-circuit noise current,
* the diode's included, is read through a 1 ohm current-controlled source,
* so that a density in V per root hertz reads as A per root hertz.

Xdut IBIAS ST F VSS hm_mirror
Ibias 0 IBIAS dc 12.5n ac 1
Vss VSS 0 0
Vst ST 0 {vdd - 0.2}
Vf F 0 {vdd - 0.2}
Hst SENSE_ST 0 Vst 1
Hf SENSE_F 0 Vf 1

.control
set numdgt = 8

* I_st sink, one unit
noise v(SENSE_ST) Ibias dec 20 100 1Meg
let ist_rms_pa = 1e12 * onoise_total
print ist_rms_pa
setplot previous
let density = onoise_spectrum
let ist_100hz_fa = 1e15 * density[0]
let ist_1khz_fa = 1e15 * density[20]
let ist_10khz_fa = 1e15 * density[40]
let ist_100khz_fa = 1e15 * density[60]
print ist_100hz_fa ist_1khz_fa ist_10khz_fa ist_100khz_fa

* I_f sink, four units
noise v(SENSE_F) Ibias dec 20 100 1Meg
let if_rms_pa = 1e12 * onoise_total
print if_rms_pa
setplot previous
let density = onoise_spectrum
let if_100hz_fa = 1e15 * density[0]
let if_1khz_fa = 1e15 * density[20]
let if_10khz_fa = 1e15 * density[40]
let if_100khz_fa = 1e15 * density[60]
print if_100hz_fa if_1khz_fa if_10khz_fa if_100khz_fa
.endc
.end
