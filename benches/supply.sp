Stretcher supply current
* Two frames of 192 us at T_f = 8 us. The second frame's average current
* from VDD is read, and the 12.5 nA that IBIAS brings is added, so the
* figure holds the whole bias of the block.

Xdut VDD VSS IBIAS PRE TF TST stretcher
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias 0 IBIAS 12.5n

* PRE from 0 to 12 us and TF from 14 to 22 us of each frame
Vpre PRE 0 PULSE(0 {vdd} 0 10n 10n 12u 192u)
Vtf TF 0 PULSE(0 {vdd} 14u 10n 10n 7.99u 192u)

* Tighten the tolerances for the flip-flop's latches, whose nodes hold a
* few fC. With ngspice's defaults (reltol 1e-3, chgtol 1e-14) the extracted
* flip-flop missed the TF fall at fs, 1.26 V, or lost its state when the
* comparator switched and the time step shrank.
.options reltol=1e-4 chgtol=1e-16

.control
set numdgt = 8
tran 100n 384u 0 100n
meas tran ivdd avg i(Vdd) from=192u to=384u
let iavg_ua = 1e6 * (12.5n - ivdd)
print iavg_ua
.endc
.end
