Stretcher recovery from an out-of-range T_f
* Frames of 192 us at T_f = 8, 8, 150 and 8 us in one run. The 150 us frame
* collapses V_f to the clamp level and its TST is ended by the next PRE.
* benches/frames.tcl compares the last frame's T_st with the second's.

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
+ 590u 0 590.01u {vdd} 598u {vdd} 598.01u 0)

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
tran 100n 768u 0 100n
wrdata frames.dat v(vdd) v(tf) v(tst) v(xdut.cmp)
.endc
.end
