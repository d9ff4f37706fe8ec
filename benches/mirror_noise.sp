Mirror output noise of the I_st and I_f sinks
* Each output is held at VDD - 0.2 V, and its short-circuit noise current,
* the diode's included, is read through a 1 ohm current-controlled source,
* so that a density in V per root hertz reads as A per root hertz. The
* diode's own noise is read at the gate, where no sink's noise reaches, and
* each sink's own noise is its output noise less the diode's share through
* the mirror. The jitter bench injects the diode's noise once, at the diode.
* The gain to the I_st unit at 10 kHz gives the gate's pole, for the jitter
* bench's hand calculation.

Xdut IBIAS ST F VSS hm_mirror
Ibias 0 IBIAS dc 12.5n ac 1
Vss VSS 0 0
Vst ST 0 {vdd - 0.2}
Vf F 0 {vdd - 0.2}
Hst SENSE_ST 0 Vst 1
Hf SENSE_F 0 Vf 1

.control
set numdgt = 8

* diode, referred to its own drain current
noise v(IBIAS) Ibias dec 20 100 1Meg
setplot previous
let density = inoise_spectrum
let diode_100hz_fa = 1e15 * density[0]
let diode_1khz_fa = 1e15 * density[20]
let diode_10khz_fa = 1e15 * density[40]
let diode_100khz_fa = 1e15 * density[60]
print diode_100hz_fa diode_1khz_fa diode_10khz_fa diode_100khz_fa
set diode = ( $&diode_100hz_fa $&diode_1khz_fa $&diode_10khz_fa $&diode_100khz_fa )

* I_st sink, one unit
noise v(SENSE_ST) Ibias dec 20 100 1Meg
let ist_rms_pa = 1e12 * onoise_total
print ist_rms_pa
setplot previous
let density = onoise_spectrum
let gain = onoise_spectrum / inoise_spectrum
let ist_100hz_fa = 1e15 * density[0]
let ist_1khz_fa = 1e15 * density[20]
let ist_10khz_fa = 1e15 * density[40]
let ist_100khz_fa = 1e15 * density[60]
print ist_100hz_fa ist_1khz_fa ist_10khz_fa ist_100khz_fa
let ist_own_100hz_fa = sqrt(max(0, ist_100hz_fa^2 - (gain[0] * $diode[0])^2))
let ist_own_1khz_fa = sqrt(max(0, ist_1khz_fa^2 - (gain[20] * $diode[1])^2))
let ist_own_10khz_fa = sqrt(max(0, ist_10khz_fa^2 - (gain[40] * $diode[2])^2))
let ist_own_100khz_fa = sqrt(max(0, ist_100khz_fa^2 - (gain[60] * $diode[3])^2))
print ist_own_100hz_fa ist_own_1khz_fa ist_own_10khz_fa ist_own_100khz_fa

* pole of the shared gate, from the gain to one unit at 10 kHz
let gate_pole_khz = 10 / sqrt(1 / gain[40]^2 - 1)
print gate_pole_khz

* I_f sink, four units
noise v(SENSE_F) Ibias dec 20 100 1Meg
let if_rms_pa = 1e12 * onoise_total
print if_rms_pa
setplot previous
let density = onoise_spectrum
let gain = onoise_spectrum / inoise_spectrum
let if_100hz_fa = 1e15 * density[0]
let if_1khz_fa = 1e15 * density[20]
let if_10khz_fa = 1e15 * density[40]
let if_100khz_fa = 1e15 * density[60]
print if_100hz_fa if_1khz_fa if_10khz_fa if_100khz_fa
let if_own_100hz_fa = sqrt(max(0, if_100hz_fa^2 - (gain[0] * $diode[0])^2))
let if_own_1khz_fa = sqrt(max(0, if_1khz_fa^2 - (gain[20] * $diode[1])^2))
let if_own_10khz_fa = sqrt(max(0, if_10khz_fa^2 - (gain[40] * $diode[2])^2))
let if_own_100khz_fa = sqrt(max(0, if_100khz_fa^2 - (gain[60] * $diode[3])^2))
print if_own_100hz_fa if_own_1khz_fa if_own_10khz_fa if_own_100khz_fa
.endc
.end
