Comparator trip point, sense, delay, current and input capacitance
* V_f drives INP and V_st drives INN. The trip point is V_f - V_st at which
* CMP rises. A trip search or a ramp that does not cross ends the run with
* exit code 1 and no figure.

Xdut INP INN CMP IBIAS VDD VSS hm_comparator
Ibias 0 IBIAS 12.5n
Vdd VDD 0 {vdd}
Vss VSS 0 0

* Each input ramps linearly between two levels, set by the control script.
* The sources are altered rather than the circuit reset, since a reset
* reloads the models.
Vp INP 0 ac 0 PWL(0 {vdd - 0.2} 1 {vdd - 0.2})
Vn INN 0 ac 0 PWL(0 {vdd - 0.2} 1 {vdd - 0.2})

.control
set numdgt = 8

* read the supply back
op
let supply = v(VDD)
set supply = $&supply
let half = $supply / 2
set half = $&half

foreach depth 0.45 0.2 0.025
    let common = $supply - $depth
    set common = $&common

    * trip point: bisect V_st between 10 mV above and 60 mV below V_f.
    * The search uses single operating points, since a DC sweep runs
    * far slower under the sign-off simulator settings.
    alter @Vp[pwl] = [ 0 $common 1 $common ]
    let above = $common + 0.01
    let below = $common - 0.06
    set above = $&above
    set below = $&below
    alter @Vn[pwl] = [ 0 $above 1 $above ]
    op
    if v(CMP) >= $half
        echo comparator.sp: CMP is high with V_st above V_f at VDD - $depth V
        quit 1
    end
    alter @Vn[pwl] = [ 0 $below 1 $below ]
    op
    if v(CMP) < $half
        echo comparator.sp: CMP does not rise with V_st 60 mV below V_f at VDD - $depth V
        quit 1
    end
    repeat 17
        let middle = ($above + $below) / 2
        set middle = $&middle
        alter @Vn[pwl] = [ 0 $middle 1 $middle ]
        op
        if v(CMP) >= $half
            set below = $middle
        else
            set above = $middle
        end
    end
    let trip_mv = 1000 * ($common - ($above + $below) / 2)
    set trip = $&trip_mv
    set trip_$depth = $trip
    print trip_mv
    if $depth = 0.2
        let trip_mid_mv = trip_mv
        print trip_mid_mv
    end

    * delay on the stretch ramp from VDD, from the moment V_f - V_st reaches the trip point
    let bottom = $common - 0.06
    let ramp = ($supply - bottom) / 3125
    set ramp = $&ramp
    set bottom = $&bottom
    alter @Vn[pwl] = [ 0 $supply $ramp $bottom ]
    tran 100n $ramp
    let level = v(CMP)
    if level[length(level) - 1] < $half
        echo comparator.sp: CMP does not rise on the ramp at VDD - $depth V
        quit 1
    end
    meas tran rises when v(CMP)=$half rise=1
    let crossing = ($supply - $common + $trip / 1000) / 3125
    let delay_us = 1e6 * (rises - crossing)
    set delay_$depth = $&delay_us
    print delay_us
end

* spreads over the common-mode range, which enter the INL
let trips = vector(3)
let trips[0] = $trip_0.45
let trips[1] = $trip_0.2
let trips[2] = $trip_0.025
let trip_spread_mv = maximum(trips) - minimum(trips)
print trip_spread_mv
let delays = vector(3)
let delays[0] = $delay_0.45
let delays[1] = $delay_0.2
let delays[2] = $delay_0.025
let delay_spread_us = maximum(delays) - minimum(delays)
print delay_spread_us

* sense: from equal inputs, V_st ramps 60 mV below V_f, then V_f below V_st
let common = $supply - 0.2
set common = $&common
let low = $common - 0.06
set low = $&low
alter @Vp[pwl] = [ 0 $common 1 $common ]
alter @Vn[pwl] = [ 0 $common 19.2u $low ]
tran 100n 19.2u
let level = v(CMP)
set rises = 0
if level[length(level) - 1] >= $half
    set rises = 1
end
alter @Vp[pwl] = [ 0 $common 19.2u $low ]
alter @Vn[pwl] = [ 0 $common 1 $common ]
tran 100n 19.2u
let level = v(CMP)
set stays_low = 1
if maximum(level) >= $half
    set stays_low = 0
end
let sense = $rises * $stays_low
echo "CMP rises with V_st below V_f: $rises, stays low with the inputs swapped: $stays_low"
print sense

* supply current, not crossed and crossed
alter @Vp[pwl] = [ 0 $common 1 $common ]
op
let current_na = -1e9 * i(Vdd)
print current_na
let crossed = $common + 0.05
set crossed = $&crossed
alter @Vp[pwl] = [ 0 $crossed 1 $crossed ]
op
let current_na = -1e9 * i(Vdd)
print current_na

* input capacitance at equal inputs, from the input current at 1 kHz
alter @Vp[pwl] = [ 0 $common 1 $common ]
alter @Vp[acmag] = 1
ac lin 1 1k 1k
let cinp_ff = 1e15 * abs(imag(i(Vp))) / (2 * pi * 1k)
print cinp_ff
alter @Vp[acmag] = 0
alter @Vn[acmag] = 1
ac lin 1 1k 1k
let cinn_ff = 1e15 * abs(imag(i(Vn))) / (2 * pi * 1k)
print cinn_ff
.endc
.end
