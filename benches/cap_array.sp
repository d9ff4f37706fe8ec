MIM array capacitance at F and ST
* Each node is driven in turn with the other held at AC ground, both biased at VDD - 0.2 V

Xdut F ST VSS hm_cap_array
Vss VSS 0 0
Vf F 0 dc {vdd - 0.2} ac 1
Vst ST 0 dc {vdd - 0.2} ac 0

.control
set numdgt = 10

* F driven, ST at AC ground
ac lin 1 1e6 1e6
let c_f = -imag(i(vf)) / (2 * pi * 1e6) * 1e15
let c_sf = imag(i(vst)) / (2 * pi * 1e6) * 1e15
set c_f_value = $&c_f
set c_sf_value = $&c_sf

* ST driven, F at AC ground
alter vf ac = 0
alter vst ac = 1
ac lin 1 1e6 1e6
let c_f_ff = $c_f_value
let c_st_ff = -imag(i(vst)) / (2 * pi * 1e6) * 1e15
let c_fs_ff = (imag(i(vf)) / (2 * pi * 1e6) * 1e15 + $c_sf_value) / 2
let ratio = c_st_ff / c_f_ff
print c_f_ff
print c_st_ff
print c_fs_ff
print ratio
.endc
.end
