Stretcher supply ripple
* Frames of 200 us against a 2.5 kHz square wave on VDD, so each frame holds
* one supply edge at the same phase, falling in even frames and rising in
* odd ones. Frame 0 is a completed conversion at T_f = 8 us, and T_f = 2, 2,
* 8 and 8 us follow, a 2 us and an 8 us frame for each edge sense. The edge
* sits at 70 us in the third run because there it falls on the 8 us frames'
* ramp after every 2 us frame's TST has ended, so the step moves one point of
* each slope; at 40 us it lands on both ramps and partly cancels.

Xdut VDD VSS IBIAS PRE TF TST stretcher
Vdd VDD RIPPLE {vdd}
Vss VSS 0 0
Ibias 0 IBIAS 12.5n

* Supply ripple, starting high so that frame 0 holds the falling edge.
* Edges of 100 ns are short against the 2 us from the end of PRE to the TF
* rise, so each acts as a step at its phase, yet slow enough for a
* decoupled supply.
Vrip RIPPLE 0 PULSE(0.05 -0.05 6u 100n 100n 199.9u 400u)

* PRE and TF swing to the rippled supply, as the logic that drives them
Vpre_logic PRE_LOGIC 0 PULSE(0 1 0 10n 10n 12u 200u)
Bpre PRE 0 V = v(VDD) * v(PRE_LOGIC)

* TF from 14 us for T_f = 8, 2, 2, 8 and 8 us
Vtf_logic TF_LOGIC 0 PWL(
+ 14u 0 14.01u 1 22u 1 22.01u 0
+ 214u 0 214.01u 1 216u 1 216.01u 0
+ 414u 0 414.01u 1 416u 1 416.01u 0
+ 614u 0 614.01u 1 622u 1 622.01u 0
+ 814u 0 814.01u 1 822u 1 822.01u 0)
Btf TF 0 V = v(VDD) * v(TF_LOGIC)

* Tighten the tolerances for the flip-flop's latches, as tf_sweep does
.options reltol=1e-4 chgtol=1e-16

* Let the step grow to 250 ns on the ramps, with trtol 2 at the edges, as
* tf_sweep does. Against a 10 ns step and ngspice's trtol at ff_1v14_85c,
* factor_shift_pct moved from 1.0068% to 1.0022%, no shift by more than
* 0.005 points, and tst_shift_ns from 123.86 to 123.47 ns. That run took
* seven times as long.
.options trtol=2 klu

.control
* Print twelve digits, as the other frame benches do
set numdgt = 12
set wr_singlescale
set wr_vecnames

* Run the edge inside PRE, after PRE (design review, finding 9), on the
* ramp and after the last TST fall
tran 100n 1000u 0 250n
wrdata ripple_6us.dat v(vdd) v(tf) v(tst) v(xdut.cmp)
destroy all
alter @vrip[pulse] = [ 0.05 -0.05 13u 100n 100n 199.9u 400u ]
tran 100n 1000u 0 250n
wrdata ripple_13us.dat v(vdd) v(tf) v(tst) v(xdut.cmp)
destroy all
alter @vrip[pulse] = [ 0.05 -0.05 70u 100n 100n 199.9u 400u ]
tran 100n 1000u 0 250n
wrdata ripple_70us.dat v(vdd) v(tf) v(tst) v(xdut.cmp)
destroy all
alter @vrip[pulse] = [ 0.05 -0.05 185u 100n 100n 199.9u 400u ]
tran 100n 1000u 0 250n
wrdata ripple_185us.dat v(vdd) v(tf) v(tst) v(xdut.cmp)
destroy all

* Run the reference at the mid level
alter @vrip[pulse] = [ 0 0 185u 100n 100n 199.9u 400u ]
tran 100n 1000u 0 250n
wrdata ripple_flat.dat v(vdd) v(tf) v(tst) v(xdut.cmp)
.endc
.end
