Leakage of the switched cell into its capacitor node while off
* The sink's 50 nA goes to VDD through the dump switch, and VCLAMP is at the
* injection bench's 0.85 V. CAP is held at nine levels from VDD - 0.4 V to
* VDD, and the current into the cell is read at each.

Xdut CAP SINK EN EN_B VCLAMP VDD VSS hm_switch
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclamp VCLAMP 0 0.85
Ven EN 0 0
Venb EN_B 0 {vdd}
Isink SINK 0 50n
Vcap CAP 0 dc {vdd} ac 1

* Keep junction gmin and the current tolerance well below a picoampere
.options gmin=1e-15 abstol=1e-18 reltol=1e-6

.control
set numdgt = 6
op
let top = v(VDD)
set top = "$&top"

* Carry the largest reading in a variable, since each op opens a new plot.
* It starts negative, so a run that reads nothing cannot pass.
set leak_max = -1
foreach offset 0.4 0.35 0.3 0.25 0.2 0.15 0.1 0.05 0
    let level = $top - $offset
    alter Vcap dc = $&level
    op
    let node_v = v(CAP)
    let leak_into_cap_pa = -1e12 * i(Vcap)
    print node_v leak_into_cap_pa
    let magnitude = abs(leak_into_cap_pa)
    if magnitude > $leak_max
        set leak_max = "$&magnitude"
    end
end
let leak_pa = $leak_max
print leak_pa

* Read the cell's capacitance on CAP at VDD - 0.2 V from the current at 1 kHz
let level = $top - 0.2
alter Vcap dc = $&level
ac lin 1 1k 1k
let cap_ff = 1e15 * imag(-i(Vcap)) / (2 * pi * 1k)
print cap_ff
.endc
.end
