Logic of the digital row over one conversion frame and an overlapping TF
* PRE resets the flip-flop while high, the fall of TF sets TST, and CMP ends
* it through the NOR gate. EN_F is TF gated off by PRE, and EN_F_B is its
* inverse. After the frame, TF rises at 104 us and is still high when PRE
* rises at 107 us, and it falls at 109 us inside PRE, so TST stays low. Each
* output drives 5 fF. ok is 1 when TST and EN_F both hold their logic.

Xdut VDD VSS PRE TF CMP TST PRE_B EN_F EN_F_B TST_B hm_digital_row
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vpre PRE 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 107u 0 107.001u {vdd} 111u {vdd} 111.001u 0)
Vtf TF 0 pwl(0 0 6u 0 6.001u {vdd} 14u {vdd} 14.001u 0 104u 0 104.001u {vdd} 109u {vdd} 109.001u 0)
Vcmp CMP 0 pwl(0 0 100u 0 100.001u {vdd} 101u {vdd} 101.001u 0)
Ctst TST 0 5f
Ctstb TST_B 0 5f
Cpreb PRE_B 0 5f
Cenf EN_F 0 5f
Cenfb EN_F_B 0 5f

.tran 1n 113u 0 20n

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
let tst_ok = (reset_high lt 0.1 * supply) and (set_low gt 0.9 * supply) and (end_high lt 0.1 * supply)
print reset_high set_low end_high

* Judge EN_F and EN_F_B while TF is high with PRE low, and while either
* PRE is high or TF is low, leaving out 0.5 us after each edge of either
let en_f = v(EN_F)
let en_f_b = v(EN_F_B)
let on_window = ((time gt 6.5u) and (time lt 13.99u)) or ((time gt 104.5u) and (time lt 106.99u))
let off_window = (time lt 3.99u) or ((time gt 4.5u) and (time lt 5.99u)) or ((time gt 14.5u) and (time lt 103.99u))
let off_window = off_window or ((time gt 107.5u) and (time lt 108.99u)) or ((time gt 109.5u) and (time lt 110.99u)) or (time gt 111.5u)
let en_f_on_low = vecmin(en_f + 10 * (1 - on_window))
let en_f_off_high = vecmax(en_f - 10 * (1 - off_window))
let en_f_b_on_high = vecmax(en_f_b - 10 * (1 - on_window))
let en_f_b_off_low = vecmin(en_f_b + 10 * (1 - off_window))
let en_f_ok = (en_f_on_low gt 0.9 * supply) and (en_f_off_high lt 0.1 * supply)
let en_f_ok = en_f_ok and (en_f_b_on_high lt 0.1 * supply) and (en_f_b_off_low gt 0.9 * supply)
print en_f_on_low en_f_off_high en_f_b_on_high en_f_b_off_low
let ok = tst_ok and en_f_ok
print tst_ok en_f_ok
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

* Time EN_F's fall at the end of the frame and at the PRE rise, where it
* was high 2 ns before the edge's half-way point, from that point. The NOR
* gate turns at a threshold below half the supply, so on the 1 ns edge of
* PRE its output can cross before PRE does and the delay reads negative.
meas tran pre_rise when v(PRE)=$half rise=1
foreach edge tf_fall pre_rise
    let start = $edge
    let before = start - 2e-9
    meas tran en_f_before find v(EN_F) at=$&before
    let later = vecmin(en_f + 10 * (time lt start))
    if (en_f_before gt $half) and (later lt $half)
        let en_f_fall = 0
        meas tran en_f_fall when v(EN_F)=$half fall=1 td=$&before
        let delay_ns = 1e9 * (en_f_fall - start)
        if en_f_fall gt before
            if $edge eq tf_fall
                let en_f_end_ns = delay_ns
                print en_f_end_ns
            else
                let en_f_fall_ns = delay_ns
                print en_f_fall_ns
            end
        end
    end
end
.endc
.end
