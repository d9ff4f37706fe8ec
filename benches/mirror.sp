Mirror ratio at equal drain voltages
* ST and F are held at one voltage, stepped over the stretcher's swing

Xdut IBIAS ST F VSS hm_mirror
Ibias 0 IBIAS 12.5n
Vss VSS 0 0
Vst ST 0 {vdd}
Vf F 0 {vdd}

.control
set numdgt = 10

* drains at VDD
op
let ratio = i(Vf) / i(Vst)
print ratio
let level = v(ST) - 0.2
set level_mid = $&level
let level = v(ST) - 0.4
set level_low = $&level

* drains at VDD - 0.2 V
alter Vst dc = $level_mid
alter Vf dc = $level_mid
op
let ratio = i(Vf) / i(Vst)
let ratio_mid = ratio
print ratio
print ratio_mid

* drains at VDD - 0.4 V
alter Vst dc = $level_low
alter Vf dc = $level_low
op
let ratio = i(Vf) / i(Vst)
print ratio
.endc
.end
