Logic of the digital row over one conversion frame
* PRE resets the flip-flop while high, the fall of TF sets TST, and CMP ends
* it through the NOR gate. Each output drives 5 fF. ok is 1 when TST stays
* low from the end of PRE to the TF fall, high from the TF fall to CMP, and
* low from the CMP pulse to the end of the run.

Xdut VDD VSS PRE TF CMP TST PRE_B TF_B TST_B hm_digital_row
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vpre PRE 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)
Vtf TF 0 pwl(0 0 6u 0 6.001u {vdd} 14u {vdd} 14.001u 0)
Vcmp CMP 0 pwl(0 0 100u 0 100.001u {vdd} 101u {vdd} 101.001u 0)
Ctst TST 0 5f
Ctstb TST_B 0 5f
Cpreb PRE_B 0 5f
Ctfb TF_B 0 5f

.tran 1n 110u 0 20n

.control
set numdgt = 6
run

let supply = v(VDD)[0]
let half = supply / 2
set half = $&half

* Find the extremes of TST in each window, leaving out 0.5 us after each
* edge. A point outside a window is moved 10 V out of reach, since TST
* overshoots the rails by tens of millivolts at its edges.
let tst = v(TST)
let reset_window = (time gt 4.5u) and (time lt 13.99u)
let set_window = (time gt 14.5u) and (time lt 99.99u)
let end_window = (time gt 101u)
let reset_high = vecmax(tst - 10 * (1 - reset_window))
let set_low = vecmin(tst + 10 * (1 - set_window))
let end_high = vecmax(tst - 10 * (1 - end_window))
let ok = (reset_high lt 0.1 * supply) and (set_low gt 0.9 * supply) and (end_high lt 0.1 * supply)
print reset_high set_low end_high
print ok

* Time the edges that took place
meas tran tf_fall when v(TF)=$half fall=1
meas tran cmp_rise when v(CMP)=$half rise=1
meas tran tst_at_tf_fall find v(TST) at=$&tf_fall
let rose = vecmax(tst - 10 * (time lt tf_fall))
if (tst_at_tf_fall lt $half) and (rose gt $half)
    meas tran tst_rise when v(TST)=$half rise=1 td=$&tf_fall
    let tst_rise_ns = 1e9 * (tst_rise - tf_fall)
    print tst_rise_ns
    let fell = vecmin(tst + 10 * (time lt tst_rise))
    if fell lt $half
        meas tran tst_fall when v(TST)=$half fall=1 td=$&tst_rise
        let reset_ns = 1e9 * (tst_fall - cmp_rise)
        print reset_ns
    end
end
.endc
.end
