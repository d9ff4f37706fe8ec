Charge injection of the switched cell against the node voltage
* The cell steers a 50 nA sink onto 1 pF and opens five times, at about
* VDD - 5 mV, VDD - 0.1, - 0.2, - 0.3 and - 0.4 V. EN_B is the exact
* complement of EN. VCLAMP at 0.85 V puts the clamp level near 0.42 V at tt,
* far below SINK in normal operation, so the clamp stays off.

Xdut CAP SINK EN EN_B VCLAMP VDD VSS hm_switch
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclamp VCLAMP 0 0.85
Isink SINK 0 50n
Ccap CAP 0 1p
Ven EN 0 pwl(0 0 1u 0 1.001u {vdd} 1.1u {vdd} 1.101u 0
+ 2.1u 0 2.101u {vdd} 4u {vdd} 4.001u 0
+ 5u 0 5.001u {vdd} 7u {vdd} 7.001u 0
+ 8u 0 8.001u {vdd} 10u {vdd} 10.001u 0
+ 11u 0 11.001u {vdd} 13u {vdd} 13.001u 0)
Benb EN_B 0 v = {vdd} - v(EN)

* Keep junction gmin and the solver's tolerances below the sub-millivolt steps
.options gmin=1e-15 reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18
.ic v(CAP)={vdd} v(SINK)={vdd - 0.4}
.tran 1n 14u 0 5n

.control
set numdgt = 8
run

* Measure the step at each opening: the level 0.3 us after the edge against
* the ramp before it, extended to the middle of the edge
compose edges values 1.1u 4u 7u 10u 13u
let count = length(edges)
let inj = vector(count)
let slope = vector(count)
let drift = vector(count)
let k = 0
while k < count
    let t_edge = edges[k]
    let t1 = t_edge - 60n
    let t2 = t_edge - 10n
    let t3 = t_edge + 300n
    let t4 = t_edge + 600n
    meas tran v1 find v(CAP) at=$&t1
    meas tran v2 find v(CAP) at=$&t2
    meas tran v3 find v(CAP) at=$&t3
    meas tran v4 find v(CAP) at=$&t4
    let rate = (v2 - v1) / (t2 - t1)
    let line = v2 + rate * (t_edge + 0.5n - t2)
    let inj_mv = 1000 * (v3 - line)
    let open_v = v2
    print open_v
    print inj_mv
    let inj[k] = inj_mv
    let slope[k] = rate * 1e-3
    let drift[k] = 1000 * (v4 - v3)
    let k = k + 1
end

* Stop without a figure unless the sink ramps the node before each opening
* and the node holds after it, since no step was measured otherwise
let ramp_low = vecmin(abs(slope))
let ramp_high = vecmax(abs(slope))
let hold_mv = vecmax(abs(drift))
print ramp_low ramp_high hold_mv
if ramp_low < 40
    echo "switch: the node ramps at less than 40 mV/us before an opening"
    quit 1
end
if ramp_high > 60
    echo "switch: the node ramps at more than 60 mV/us before an opening"
    quit 1
end
if hold_mv > 0.05
    echo "switch: the node moves by more than 0.05 mV after an opening"
    quit 1
end
if vecmax(abs(inj)) > 25
    echo "switch: the node jumps by more than 25 mV at an opening, so it is not held"
    quit 1
end
let injection_spread_mv = vecmax(inj) - vecmin(inj)
print injection_spread_mv
.endc
.end
