Stretcher recovery from out-of-range T_f
* Frames of 192 us at T_f = 8, 8, 150, 8, 177, 8, 184, 8, 189.5, 8, 189.8
* and 8 us in one run.
* Each out-of-range frame is followed by an 8 us frame, which
* benches/frames.tcl compares with frame 1; switch_overrange reads the worst.
*   150 us: V_f collapses to the clamp level, and the next PRE ends TST.
*   177 us: TF falls at 191 us, 1 us before the next PRE, so the mirror's
*           gate has the least time to settle before the next TF.
*   184 us: TF falls 6 us into the next PRE, which holds the flip-flop in
*           reset, so that frame gives no pulse of its own.
*   189.5 and 189.8 us: TF falls 0.5 and 0.2 us before the next PRE ends,
*           so TF and PRE are both high while C_f is precharged.
* The 150 us frame's disturbance has settled through two frames before the
* 177 us one, and likewise before each later one.

Xdut VDD VSS IBIAS PRE TF TST stretcher
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias 0 IBIAS 12.5n

* PRE from 0 to 12 us of every frame
Vpre PRE 0 PULSE(0 {vdd} 0 10n 10n 12u 192u)

* TF from 14 us of each frame
Vtf TF 0 PWL(
+ 14u 0 14.01u {vdd} 22u {vdd} 22.01u 0
+ 206u 0 206.01u {vdd} 214u {vdd} 214.01u 0
+ 398u 0 398.01u {vdd} 548u {vdd} 548.01u 0
+ 590u 0 590.01u {vdd} 598u {vdd} 598.01u 0
+ 782u 0 782.01u {vdd} 959u {vdd} 959.01u 0
+ 974u 0 974.01u {vdd} 982u {vdd} 982.01u 0
+ 1166u 0 1166.01u {vdd} 1350u {vdd} 1350.01u 0
+ 1358u 0 1358.01u {vdd} 1366u {vdd} 1366.01u 0
+ 1550u 0 1550.01u {vdd} 1739.5u {vdd} 1739.51u 0
+ 1742u 0 1742.01u {vdd} 1750u {vdd} 1750.01u 0
+ 1934u 0 1934.01u {vdd} 2123.8u {vdd} 2123.81u 0
+ 2126u 0 2126.01u {vdd} 2134u {vdd} 2134.01u 0)

* Tighten the tolerances for the flip-flop's latches, whose nodes hold a
* few fC. With ngspice's defaults (reltol 1e-3, chgtol 1e-14) the extracted
* flip-flop missed the TF fall at fs, 1.26 V, or lost its state when the
* comparator switched and the time step shrank.
.options reltol=1e-4 chgtol=1e-16

.control
* Print twelve digits. At wrdata's default of eight, time points less than
* 10 ps apart at a breakpoint print as one time.
set numdgt = 12
set wr_singlescale
set wr_vecnames
tran 100n 2304u 0 100n
wrdata frames.dat v(vdd) v(tf) v(tst) v(xdut.cmp)
* V_f, V_st and the comparator's tail node, for benches/overrange_split.tcl
wrdata nodes.dat v(vdd) v(xdut.vf) v(xdut.vst) v(xdut.xcmp.s)
.endc
.end
