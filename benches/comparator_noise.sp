Comparator input-referred noise at the trip point
* The first stage is held at its balance point (OUT1 at the level of the
* load mirror's diode LD) with V_f at VDD - 0.2 V. The noise is referred to
* INN and integrated from 100 Hz, the span of 50 frames, up to the first
* stage's unity-gain frequency, beyond which the band-limited stage no
* longer amplifies.

Xdut INP INN CMP IBIAS VDD VSS hm_comparator
Ibias 0 IBIAS 12.5n
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vp INP 0 {vdd - 0.2}
Vn INN 0 {vdd - 0.2} ac 1

.control
set numdgt = 8

* read the supply back
op
let common = v(INP)
set common = $&common

* balance the first stage: bisect V_st between 10 mV above and 60 mV below V_f
let above = $common + 0.01
let below = $common - 0.06
set above = $&above
set below = $&below
alter Vn dc = $above
op
if v(xdut.out1) >= v(xdut.ld)
    echo comparator_noise.sp: the first stage is not low with V_st above V_f
    quit 1
end
alter Vn dc = $below
op
if v(xdut.out1) < v(xdut.ld)
    echo comparator_noise.sp: the first stage does not rise with V_st 60 mV below V_f
    quit 1
end
repeat 24
    let middle = ($above + $below) / 2
    set middle = $&middle
    alter Vn dc = $middle
    op
    if v(xdut.out1) >= v(xdut.ld)
        set below = $middle
    else
        set above = $middle
    end
end
let balance_mv = 1000 * ($common - ($above + $below) / 2)
print balance_mv

* bandwidth: the first stage's unity-gain frequency
ac dec 20 10 100Meg
let gain = abs(v(xdut.out1))
if gain[0] <= 1
    echo comparator_noise.sp: the first stage has no gain at 10 Hz
    quit 1
end
meas ac bandwidth when vdb(xdut.out1)=0 fall=1
let gain_db = db(gain[0])
print gain_db
let bandwidth_khz = bandwidth / 1000
print bandwidth_khz
set bandwidth = $&bandwidth

* noise from 100 Hz to the bandwidth, 20 points a decade
noise v(xdut.out1) Vn dec 20 100 $bandwidth
let vn_mv = 1000 * inoise_total
print vn_mv
set vn = $&inoise_total
setplot previous
let density = inoise_spectrum
let vn_100hz_nv = 1e9 * density[0]
let vn_1khz_nv = 1e9 * density[20]
let vn_10khz_nv = 1e9 * density[40]
let vn_100khz_nv = 1e9 * density[60]
print vn_100hz_nv vn_1khz_nv vn_10khz_nv vn_100khz_nv

* white part from the 100 kHz floor, flicker part the rest
let white_mv = 1000 * density[60] * sqrt($bandwidth - 100)
let flicker_mv = sqrt(max(0, ($vn * 1000)^2 - white_mv^2))
print white_mv flicker_mv
.endc
.end
