Stretcher recovery from an out-of-range T_f
* Frames of 192 us at T_f = 8, 8, 150 and 8 us in one run. The 150 us frame
* collapses V_f to the clamp level and its TST is ended by the next PRE.
* benches/frames.tcl compares the last frame's T_st with the second's.

Xdut VDD VSS IBIAS PRE TF TST stretcher
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias 0 IBIAS 12.5n

* PRE from 0 to 4 us of every frame
Vpre PRE 0 PULSE(0 {vdd} 0 10n 10n 4u 192u)

* TF from 6 us of each frame
Vtf TF 0 PWL(
+ 6u 0 6.01u {vdd} 14u {vdd} 14.01u 0
+ 198u 0 198.01u {vdd} 206u {vdd} 206.01u 0
+ 390u 0 390.01u {vdd} 540u {vdd} 540.01u 0
+ 582u 0 582.01u {vdd} 590u {vdd} 590.01u 0)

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
