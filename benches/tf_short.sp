Stretcher T_f sweep, short form
* Four frames of 192 us in one run: a completed conversion at T_f = 8 us,
* then T_f = 0.5, 2 and 8 us. benches/frames.tcl fits T_st against T_f over
* the last three. It serves the Monte Carlo row at a hot corner, where the
* ten frames of benches/tf_sweep.sp would cost two and a half times as much.

Xdut VDD VSS IBIAS PRE TF TST stretcher
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias 0 IBIAS 12.5n

* PRE from 0 to 12 us of every frame
Vpre PRE 0 PULSE(0 {vdd} 0 10n 10n 12u 192u)

* TF from 14 us for T_f = 8, 0.5, 2 and 8 us
Vtf TF 0 PWL(
+ 14u 0 14.01u {vdd} 22u {vdd} 22.01u 0
+ 206u 0 206.01u {vdd} 206.5u {vdd} 206.51u 0
+ 398u 0 398.01u {vdd} 400u {vdd} 400.01u 0
+ 590u 0 590.01u {vdd} 598u {vdd} 598.01u 0)

* Tighten the tolerances for the flip-flop's latches, whose nodes hold a
* few fC. With ngspice's defaults (reltol 1e-3, chgtol 1e-14) the extracted
* flip-flop missed the TF fall at fs, 1.26 V, or lost its state when the
* comparator switched and the time step shrank.
.options reltol=1e-4 chgtol=1e-16

* Let the step grow to 250 ns on the ramps and hold the truncation error
* tighter (trtol 2 for 7) at the edges, as tf_sweep does. Against a 10 ns
* step the factor moved by 0.005% and the INL by 0.04 ns at fs_1v26_85c.
* KLU solves the same matrix faster.
.options trtol=2 klu

.control
* Print twelve digits. At wrdata's default of eight, time points less than
* 10 ps apart at a breakpoint print as one time.
set numdgt = 12
set wr_singlescale
set wr_vecnames
tran 100n 768u 0 250n
wrdata frames.dat v(vdd) v(tf) v(tst) v(xdut.cmp)
.endc
.end
