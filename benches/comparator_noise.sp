Comparator input-referred noise at the trip point
* The first stage is held at its balance point (OUT1 at the level of the
* load mirror's diode LD) with V_f at VDD - 0.2 V. The noise is referred to
* INN and integrated from 100 Hz, the span of 50 frames, up to the first
* stage's unity-gain frequency, beyond which the band-limited stage no
* longer amplifies. A stage that cannot be balanced, has no gain, or keeps
* a gain above 1 up to 100 MHz ends the run with exit code 1. The ratio of
* the gain from INN to the gain from a current into XB, the drain of the
* pair's INN side, refers the noise to a current source there, where the
* jitter bench injects it.

Xdut INP INN CMP IBIAS VDD VSS hm_comparator
Ibias 0 IBIAS 12.5n
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vp INP 0 {vdd - 0.2}
Vn INN 0 {vdd - 0.2} ac 1
Iprobe 0 xdut.xb dc 0 ac 0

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
let bandwidth = 0
meas ac bandwidth when vdb(xdut.out1)=0 fall=1
if bandwidth = 0
    echo comparator_noise.sp: the gain of the first stage does not fall to 1 by 100 MHz
    quit 1
end
let gain_db = db(gain[0])
print gain_db
let bandwidth_khz = bandwidth / 1000
print bandwidth_khz
set bandwidth = $&bandwidth
let input_100hz = gain[20]
let input_100khz = gain[80]
set input_100hz = $&input_100hz
set input_100khz = $&input_100khz

* noise density from 100 Hz, 20 points a decade, past the bandwidth and 100 kHz
let stop = 1.2 * max(bandwidth, 100k)
set stop = $&stop
noise v(xdut.out1) Vn dec 20 100 $stop
setplot previous
let density = inoise_spectrum
let vn_100hz_nv = 1e9 * density[0]
let vn_1khz_nv = 1e9 * density[20]
let vn_10khz_nv = 1e9 * density[40]
let vn_100khz_nv = 1e9 * density[60]
print vn_100hz_nv vn_1khz_nv vn_10khz_nv vn_100khz_nv

* integrate the density up to the bandwidth, cutting the last step there.
* ngspice's inoise_total is not used: it refers each step to the gain at
* its upper end, so it overstates the noise wherever the gain falls.
let power = density^2
let total = 0
let k = 1
while k < length(frequency)
    let low = frequency[k - 1]
    if low < $bandwidth
        let high = min(frequency[k], $bandwidth)
        let top = power[k - 1] + (power[k] - power[k - 1]) * (high - low) / (frequency[k] - low)
        let total = total + (high - low) * (power[k - 1] + top) / 2
    end
    let k = k + 1
end
let vn_mv = 1000 * sqrt(total)
print vn_mv

* white part from the 100 kHz floor, flicker part the rest
let white_mv = 1000 * density[60] * sqrt($bandwidth - 100)
let flicker_mv = sqrt(max(0, vn_mv^2 - white_mv^2))
print white_mv flicker_mv

* transconductance from INN to the current into XB, at 100 Hz and 100 kHz
alter vn ac = 0
alter iprobe ac = 1
ac dec 20 10 100Meg
let transimpedance = abs(v(xdut.out1))
let gm_us = 1e6 * $input_100hz / transimpedance[20]
let gm_100khz_us = 1e6 * $input_100khz / transimpedance[80]
print gm_us gm_100khz_us
.endc
.end
