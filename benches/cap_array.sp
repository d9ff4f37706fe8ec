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
let c_st_from_f = imag(i(vst)) / (2 * pi * 1e6) * 1e15
set first = $curplot

* ST driven, F at AC ground
* Values from the first run are read from its plot, since a variable keeps only six digits
alter vf ac = 0
alter vst ac = 1
ac lin 1 1e6 1e6
let c_f_ff = {$first}.c_f
let c_st_ff = -imag(i(vst)) / (2 * pi * 1e6) * 1e15
let c_fs_ff = (imag(i(vf)) / (2 * pi * 1e6) * 1e15 + {$first}.c_st_from_f) / 2
let ratio = c_st_ff / c_f_ff
print c_f_ff
print c_st_ff
print c_fs_ff
print ratio
.endc
.end
