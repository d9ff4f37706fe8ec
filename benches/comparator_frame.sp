Comparator in a frame of ideal capacitors and sinks
* C_f, C_st, the precharge switches and the sinks are ideal, so the factor
* would be exactly 16 with an ideal comparator. The shift from 16 is the
* comparator's own share: its input loading and its trip point and delay
* over the common-mode range. Frames of 192 us run T_f = 8, 0.5, 2 and 8 us;
* the first is a completed conversion, so that the 0.5 us frame starts with
* CMP high and shows the comparator's recovery. A frame in which CMP does not
* rise ends the run with exit code 1 and no figure.

Xdut VF VST CMP IBIAS VDD VSS hm_comparator
Ibias 0 IBIAS 12.5n
Vdd VDD 0 {vdd}
Vss VSS 0 0
Cf VF 0 1p
Cst VST 0 4p

* Precharge from 0 to 12 us of each frame
Vpre PRE 0 PULSE(0 1 0 1n 1n 12u 192u)
Sf VDD VF PRE 0 precharge
Sst VDD VST PRE 0 precharge
.model precharge sw vt=0.5 vh=0.1 ron=1k roff=1e15

* I_f while TF is high, from 14 us of each frame for T_f
If VF 0 PWL(0 0 14u 0 14.001u 50n 22u 50n 22.001u 0
+ 206u 0 206.001u 50n 206.5u 50n 206.501u 0
+ 398u 0 398.001u 50n 400u 50n 400.001u 0
+ 590u 0 590.001u 50n 598u 50n 598.001u 0)

* I_st from the TF fall until CMP rises or the frame ends
Vwin WIN 0 PWL(0 0 22u 0 22.001u 1 191.9u 1 192u 0
+ 206.5u 0 206.501u 1 383.9u 1 384u 0
+ 400u 0 400.001u 1 575.9u 1 576u 0
+ 598u 0 598.001u 1 767.9u 1 768u 0)
Bst VST 0 I = 12.5n * v(WIN) * (v(CMP) < {vdd / 2} ? 1 : 0)

.control
set numdgt = 8
tran 100n 768u 0 100n
let half = v(VDD)[0] / 2

* T_st of the frames at T_f = 0.5, 2 and 8 us, each inside its own frame.
* A measure that finds no edge leaves its vector untouched, so each starts at 0.
let rise1 = 0
let rise2 = 0
let rise3 = 0
meas tran rise1 when v(CMP)=half rise=1 from=206.5u to=384u
meas tran rise2 when v(CMP)=half rise=1 from=400u to=576u
meas tran rise3 when v(CMP)=half rise=1 from=598u to=768u
if rise1 * rise2 * rise3 = 0
    echo comparator_frame.sp: CMP does not rise in every frame
    quit 1
end
let tf = vector(3)
let tf[0] = 0.5
let tf[1] = 2
let tf[2] = 8
let tst = vector(3)
let tst[0] = 1e6 * (rise1 - 206.5u)
let tst[1] = 1e6 * (rise2 - 400u)
let tst[2] = 1e6 * (rise3 - 598u)
print tst[0] tst[1] tst[2]

* least-squares line through the three frames
let xbar = mean(tf)
let ybar = mean(tst)
let factor = mean((tf - xbar) * (tst - ybar)) / mean((tf - xbar) ^ 2)
let pedestal_us = ybar - factor * xbar
let factor_shift_pct = 100 * (factor / 16 - 1)
let inl_ns = 1000 * maximum(abs(tst - pedestal_us - factor * tf)) / factor
print factor pedestal_us factor_shift_pct inl_ns

* recovery: CMP falls after the precharge that follows a completed conversion
meas tran falls when v(CMP)=half fall=1 from=192u
let recovery_margin_us = 1e6 * (206.5u - falls)
print recovery_margin_us
.endc
.end
