Stretcher T_f sweep
* Ten frames of 192 us in one run. The first is a completed conversion at
* T_f = 8 us, so the 0.5 us frame after it starts with CMP high (second
* review, case S1). benches/frames.tcl reads the waveforms and fits T_st
* against T_f over the other nine frames.

Xdut VDD VSS IBIAS PRE TF TST stretcher
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias 0 IBIAS 12.5n

* PRE from 0 to 12 us of every frame
Vpre PRE 0 PULSE(0 {vdd} 0 10n 10n 12u 192u)

* TF from 14 us for T_f = 8, 0.5, 1, 2, 3, 4, 5, 6, 7 and 8 us
Vtf TF 0 PWL(
+ 14u 0 14.01u {vdd} 22u {vdd} 22.01u 0
+ 206u 0 206.01u {vdd} 206.5u {vdd} 206.51u 0
+ 398u 0 398.01u {vdd} 399u {vdd} 399.01u 0
+ 590u 0 590.01u {vdd} 592u {vdd} 592.01u 0
+ 782u 0 782.01u {vdd} 785u {vdd} 785.01u 0
+ 974u 0 974.01u {vdd} 978u {vdd} 978.01u 0
+ 1166u 0 1166.01u {vdd} 1171u {vdd} 1171.01u 0
+ 1358u 0 1358.01u {vdd} 1364u {vdd} 1364.01u 0
+ 1550u 0 1550.01u {vdd} 1557u {vdd} 1557.01u 0
+ 1742u 0 1742.01u {vdd} 1750u {vdd} 1750.01u 0)

* Tighten the tolerances for the flip-flop's latches, whose nodes hold a
* few fC. With ngspice's defaults (reltol 1e-3, chgtol 1e-14) the extracted
* flip-flop missed the TF fall at fs, 1.26 V, or lost its state when the
* comparator switched and the time step shrank.
.options reltol=1e-4 chgtol=1e-16

* Let the step grow to 250 ns on the ramps and hold the truncation error
* tighter (trtol 2 for 7) at the edges. Against a 10 ns step the factor
* moved by at most 0.01% and the INL by at most 0.06 ns at tt, fs_1v14_85c
* and ss_1v14_m40c (0.011% and 0.30 ns with a 100 ns step), and a run takes
* a third less time. KLU solves the same matrix faster.
.options trtol=2 klu

.control
* Print twelve digits. At wrdata's default of eight, time points less than
* 10 ps apart at a breakpoint print as one time.
set numdgt = 12
set wr_singlescale
set wr_vecnames
tran 100n 1920u 0 250n
wrdata frames.dat v(vdd) v(tf) v(tst) v(xdut.cmp)
.endc
.end
