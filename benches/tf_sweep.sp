Stretcher T_f sweep
* Ten frames of 192 us in one run. The first is a completed conversion at
* T_f = 8 us, so the 0.5 us frame after it starts with CMP high (second
* review, case S1). benches/frames.tcl reads the waveforms and fits T_st
* against T_f over the other nine frames.

Xdut VDD VSS IBIAS PRE TF TST stretcher
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias 0 IBIAS 12.5n

* PRE from 0 to 4 us of every frame
Vpre PRE 0 PULSE(0 {vdd} 0 10n 10n 4u 192u)

* TF from 6 us for T_f = 8, 0.5, 1, 2, 3, 4, 5, 6, 7 and 8 us
Vtf TF 0 PWL(
+ 6u 0 6.01u {vdd} 14u {vdd} 14.01u 0
+ 198u 0 198.01u {vdd} 198.5u {vdd} 198.51u 0
+ 390u 0 390.01u {vdd} 391u {vdd} 391.01u 0
+ 582u 0 582.01u {vdd} 584u {vdd} 584.01u 0
+ 774u 0 774.01u {vdd} 777u {vdd} 777.01u 0
+ 966u 0 966.01u {vdd} 970u {vdd} 970.01u 0
+ 1158u 0 1158.01u {vdd} 1163u {vdd} 1163.01u 0
+ 1350u 0 1350.01u {vdd} 1356u {vdd} 1356.01u 0
+ 1542u 0 1542.01u {vdd} 1549u {vdd} 1549.01u 0
+ 1734u 0 1734.01u {vdd} 1742u {vdd} 1742.01u 0)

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
tran 100n 1920u 0 100n
wrdata frames.dat v(vdd) v(tf) v(tst) v(xdut.cmp)
.endc
.end
