Design review
=============

This table lists the findings of the review of the plan, the fix that the plan takes for each, and the test, make target or signoff row that covers it. A second table below lists three cases from a second review of the plan. Where the covering test belongs to a part that is not built yet, the row names that part, and you will find its rows on the pending list until it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With V_f on in- and V_st on in+, CMP rose 0.3 us after TF rose and held RESET_B low at the TF fall, and TST never rose (T_f = 4 us, every corner).
     - serious
     - V_f drives in+ and V_st drives in-. CMP rises when V_f - V_st exceeds the built-in offset of about 15 mV, and the schematic, the model and the fault patch share this definition.
     - Row comparator_sense on the extracted comparator: CMP rises with V_st ramping down through V_f and stays low with the inputs swapped, at every corner. Row comparator_trip holds the trip point positive (12.76 mV at ff_1v14_m40c to 17.32 mV). On the extracted stretcher, tf_sweep finds exactly one TST pulse in every frame at every corner (row tst_pulses). On the extracted digital row TST rises 2.02 ns after the TF fall at tt and at most 13.11 ns after it over the corners (``benches/digital_row.sp``).
   * - 2
     - A schematic-only patch for the doubled I_st multiplicity or the swapped pair left the extracted factor at 16 and failed only LVS, so the fault counted as not caught.
     - serious
     - Both patches edit the schematic and the layout together, so LVS passes and stretch_factor_tt catches them. The opened C_st unit is a layout patch with separate ``[[fault]]`` entries for lvs and for the factor.
     - ``tests/faults/mirror_doubled.patch`` and ``tests/faults/pair_swapped.patch`` edit the schematic and the layout together, and ``tests/faults/cst_unit_open.patch`` the layout alone. In ``signoff run`` inside ``.ci/run`` (404f3e1, two cores) stretch_factor_tt read 8.029 under mirror_doubled, -11.39 under pair_swapped and 12.445 under cst_unit_open_factor, and lvs refused hm_cap_array under cst_unit_open_lvs. All seven ``[[fault]]`` entries were caught, in 110 s.
   * - 3
     - Under the swapped-pair fault TST never rose, the edge measures failed and the post-processing stopped with an error, which signoff counts as no catch.
     - serious
     - T_st is measured in each frame as the integral of v(TST) / VDD over a fixed window, so a missing pulse reads zero. The post-processing tells a valid zero from a missing or garbled log and prints the number of frames without exactly one TST pulse.
     - ``benches/frames.tcl`` integrates v(TST) / VDD in each frame and counts pulses. ``tests/test_frames.tcl`` gives a log with no pulse factor 0 and exit 0, and fails truncated or garbled logs. ``tests/test_stretcher.tcl`` runs tf_sweep on an ideal stand-in with the comparator's inputs swapped: every frame reads zero and the figures still print. Under the swapped-pair ``[[fault]]`` pair_swapped the extracted stretcher gives TST pulses only in the 0.5, 1 and 2 us frames, the fit reads a factor of -11.39, frames.tcl prints every figure with exit code 0 (missing_pulses 7), and stretch_factor_tt fails with that number.
   * - 4
     - Node loading that is not 1:4 moved the factor by -0.6% to -3.7% in a schematic stand-in at tt, with no budget line for it. Equations (3) and (4) fed MIM values alone were about 2% off.
     - serious
     - A budget line of 0.5% for node loading and coupling. vst carries four times the switch diffusion and comparator gate area of vf, the tail must not couple into vf through the off device, and the model takes the total extracted node capacitance. The half-size dummy needs a switch of at least 0.84 um.
     - The switched cell sets the diffusion on its capacitor node with ``-cap_slices``: the I_f cell has one main finger and its dummy on V_f, the I_st cell four on V_st. hm_switch, the I_f cell, carries 2.07 fF on CAP with the cell off (``signoff sim signoff/stretcher.toml switch_leakage --corner tt``). The input pair's gates are 79.8 fF (A, on V_f) and 100.9 fF (B, on V_st) at tt, so V_st needs about 218 fF more gate to keep 1:4. The comparator carries it as four load fingers on INN, so its extracted inputs are 76.3 fF (INP) and 299.2 fF (INN) at tt. Row comparator_factor_share places the extracted comparator between ideal 1 pF and 4 pF capacitors and holds the factor's shift to 0.5% (-0.354% at fs_1v14_m40c). On the extracted stretcher the wiring outside the comparator is 61.5 fF on V_f and 228.0 fF on V_st, 18 fF short of 1:4, and a trim MIM of 5.1 by 5.1 um (52 fF) on V_st makes that up and centres the factor: tf_sweep reads 16.042 at tt and 15.975 to 16.052 over the corners (see the README's Stretcher figures). Row model_agreement runs ``model/stretcher_model.tcl``, which feeds equations (3) and (4) the total extracted capacitance of V_f and V_st (1073.9 and 4311.4 fF, MIM units and wiring) and the sink currents at the operating point. It agrees with a two-point transient within 0.229% at every corner (ff_1v26_85c) and reads -0.146% at tt.
   * - 5
     - The Monte Carlo budget summed to a true sigma/mean of 1.28 to 1.32% against 1.333%, and a fixed set of 40 seeds read above the limit in 33 to 42% of resampled trials.
     - serious
     - The design is held to a true 1.1%, with 0.8% for the mirror and 0.7% for the rest. The mirror unit is seven nfet_01v8_lvt devices of W = 2 um and L = 20 um in series (280 um² of gate). Its gm/Id is 16.3 /V at 12.5 nA in the sizing script, which gives a ratio sigma/mean of 0.59% by the sizing formula.
     - Signoff row mirror_spread (40 samples, sigma/mean at most 0.8%) with the bench ``benches/mirror.sp``, which reads 0.704%, and 0.596% with 300 samples (``signoff sim signoff/stretcher.toml mirror --samples 300``). ``tests/test_sizing.tcl`` covers the 0.7% target of the sizing script. Row factor_spread reads 0.684% for the stretcher's factor with 40 samples at tt (404f3e1), and row stretch_factor_hot holds every one of 40 samples at fs_1v26_85c in the band (case H2). ``make mc`` gives a sigma/mean of 0.622% (95% interval 0.586% to 0.663%) from 500 samples at tt, none outside the band (``doc/mc.md``).
   * - 6
     - The jitter budget left out the sink and diode noise, which brought the total to 19.5 ns. The bench injected noise at the comparator alone, trnoise does not repeat, and an rms over 50 frames spreads by about 10%, so the row would flake.
     - serious
     - Comparator noise is held to 0.72 mV and the total to 16.5 ns. The jitter bench adds noise currents across each sink and at the diode, uses seeded trrandom so that the figure repeats, and runs at least 50 frames (see also S2).
     - Row comparator_noise integrates the extracted comparator's input-referred noise over its bandwidth, flicker included, at the 85 C corners: 0.322 mV at fs_1v26_85c. Row jitter runs ``benches/jitter.tcl`` on the extracted stretcher at its six corners with seeded trrandom sources at the comparator's pair, at each sink, at the diode and for kT/C, over 51 frames (README, Jitter). It reads 5.076 ns at tt against 20 ns (``make jitter-checks``). Without the sink and diode sources it reads 2.246 ns at tt and 2.527 ns at ff_1v26_85c, against 5.076 and 5.449 ns with them, so the sinks carry most of the jitter, as the finding said (``make jitter-checks``, ``doc/jitter.md``).
   * - 7
     - CI on two cores needed 110 to 125 core-minutes, or 55 to 62 minutes of wall time before the build. With ngspice's default largest step, tf_sweep alone took about 190 core-minutes.
     - serious
     - Every transient sets its largest step (100 ns, with one comparison run at 10 ns), and all frames of a run share one ngspice process. The jitter row runs at tt and five 85 C corners, with the reason written in the locked limits. Signoff is held to 80 core-minutes.
     - ``make test``, which ``.ci/run`` calls, prints the wall and CPU time of the signoff run into the CI log. The rule of an explicit largest step applies to every transient bench (the mirror bench is DC only). tf_sweep (ten frames), overrange (eight) and supply (two) each run in one ngspice process with a largest step of 100 ns. Once at tt, signoff's tf_sweep deck, rerun by hand with ngspice and a largest step of 10 ns, read a factor of 15.8628 against 15.8679 at 100 ns (0.03% apart), an INL of 0.66 ns against 0.94 ns and a recovery margin of 2.0425 us against 2.0432 us. It took 4 min 41 s against 34 s. A whole ``signoff run`` of 6ea34de took 7 min 23 s of wall time and 56 core-minutes on eight cores, and 28 min 9 s on two cores inside ``.ci/run`` (``taskset -c 2,3``, f9d16ca), whose whole run took 33 min 14 s. With the short sweep's 40 samples at fs_1v26_85c added (a9ad7d3), ``signoff run`` took 8 min 32 s of wall time and 66 core-minutes on eight cores, and 29 min 13 s and 58 core-minutes on two cores inside ``.ci/run`` (``taskset -c 0,1``), whose whole run took 33 min 36 s. With the overrange bench's eight frames and the clamp bench (c7e2d44), ``signoff run`` took 38 min 41 s and 77 core-minutes on two cores inside ``.ci/run`` (``taskset -c 0,1``), whose whole run took 44 min 40 s; on six cores, shared with other work, it took 15 min 20 s and 89.7 core-minutes. With the overrange bench's twelve frames, the redrawn clamp bias and the device-set fault (bf70d30), ``signoff run`` took 47 min 49 s and 94.1 core-minutes on two cores inside ``.ci/run`` (``taskset -c 0,1``), whose whole run took 55 min 5 s; on six cores, shared with other work, it took 17 min 55 s and 104.1 core-minutes. That was over the 80 core-minutes that this fix set for signoff, and it left CI 4 min 55 s under its 60 minutes on two cores. tf_sweep, tf_short and the model's transient then took a largest step of 250 ns with trtol = 2 and KLU, which moved the factor by at most 0.010% and the INL by at most 0.06 ns against a 10 ns step at tt, fs_1v14_85c and ss_1v14_m40c, where 100 ns moved them by at most 0.011% and 0.30 ns (README, Stretcher). With that, the equation model at 21 corners and seven faults (404f3e1), ``signoff run`` took 39 min 39 s and 78.3 core-minutes on two cores inside ``.ci/run`` (``taskset -c 0,1``), whose whole run took 46 min 55 s. tf_sweep's 61 runs there took 37.8 core-minutes against 47.8 before, overrange's 21 runs 18.4 and the model's 3.2. With the jitter row at six corners and the ripple bench at three (1501beb), the tests moved beside the signoff run and the nominal figures left ``make test``, ``signoff run`` took 59 min 6 s and 112 core-minutes on two cores inside ``.ci/run`` (``taskset -c 0,1``, with other simulations on the remaining six cores), whose whole run took 59 min 14 s. The jitter sources are drawn every 2 us for it, where 1 us took about a quarter more CPU. That is over the 80 core-minutes that this fix set, and CI then has under a minute to spare on two busy cores.
   * - 8
     - At T_f = 8 us TST fell at 155 to 165 us, and the next PRE at 160 us cut it. The clip lowered the fitted factor, raised INL by 38 ns per us and made the jitter bench measure the PRE edge.
     - serious
     - The frame is 192 us (twelve clock periods), PRE lasts 12 us and TF rises at 14 us (4 us and 6 us until the precharge switches were weakened, case H2). The comparator's delay on the ramp stays below 10 us. The benches print the latest TST fall and the CMP-to-TST delay, which are held below 180 us and 10 us.
     - Row comparator_delay holds the delay from the trip crossing to CMP to 10 us at every corner: 5.53 us at fs_1v26_85c on the extracted comparator, plus 4.1 to 5.5 us for the ramp to cross the drawn offset. tf_sweep prints the latest TST fall, at most 163.3 us (ss_1v26_85c, row tst_fall, limit 180 us), and the CMP-to-TST delay, at most 0.025 us (ss_1v14_m40c, row cmp_to_tst, limit 10 us), at every corner. A TST fall up to 0.1 us before CMP reaches half of the supply counts as its reset, since the NOR gate trips lower (``tests/test_frames.tcl``, cases cmp_after50 and cmp_after150). The jitter bench's frames read T_st of 140.2 to 141.3 us on average at its six corners, so TST falls near 162 us, well inside the frame.
   * - 9
     - A 100 mV supply drop just after PRE (ff_1v14_85c) left V_st above VDD. The precharge PMOS then conducted in reverse on vst only and moved the factor by -4.6% in a stand-in. No edge of the ripple bench fell in that phase.
     - minor (stretch row)
     - The ripple bench places edges at several phases of the frame, one of them between the end of PRE and the end of TF. A precharge level that does not follow a VDD drop is left to the design and to the gate doubler of release 2.
     - The ripple bench (``benches/ripple.sp``, README, Supply ripple) puts the edge at 6, 13, 70 and 185 us of its 200 us frames, and 13 us falls between the end of PRE and the TF rise. The bench fits the slope between a 2 us and an 8 us frame. At ff_1v14_85c the falling edge there shifts that slope by -1.002%, against -4.6% in the stand-in, and V_f and V_st stand 96 mV above VDD just after the drop. It reads -0.264% at tt and -0.399% at ss_1v14_m40c. ``make corners`` reads -2.475% at fs_1v14_85c and -2.419% at fs_1v26_85c for the same edge, where the fast PMOS switches conduct most in reverse (``doc/corners.md``), the worst of that slope at the bench's four phases. Under a falling edge the T_st shift grows with T_f below 2 us, which the slope leaves out, so over the specified 0.5 to 8 us the factor shifts further. The row stays on the pending list (``todo:supply_ripple``).

Second review of the plan
-------------------------

The three cases below were found by reading the plan. S1, S2 and S3 are measured on the extracted stretcher.

.. list-table::
   :header-rows: 1
   :widths: 4 38 32 26

   * - \#
     - Failing case
     - Fix
     - Covered by
   * - S1
     - After a completed conversion CMP is high, and while PRE equalises the inputs only the built-in offset of about 15 mV drives it low again. A band-limited stage that needs up to about 127 mV·us to slew back has at most about 104 mV·us by the TF fall at T_f = 0.5 us. The flip-flop can then still be in reset, and TST never rises. tf_sweep hides this because its 0.5 us frame comes first, from a clean operating point.
     - CMP must be low, with margin, before TF falls at T_f = 0.5 us after a completed conversion. tf_sweep runs a completed conversion before the measured 0.5 us frame at every corner.
     - Row comparator_recovery on the extracted stretcher: tf_sweep runs a completed conversion at T_f = 8 us before its 0.5 us frame, and CMP falls at least 8.193 us (sf_1v14_m40c) before the TF fall, with PRE of 12 us (1.387 us with PRE of 4 us). The comparator's frame bench, with ideal capacitors, switches and sinks, reads 9.66 us at ff_1v26_85c.
   * - S2
     - trrandom gives white samples, so sources sized to the white floor drop the comparator's flicker noise. For example, 0.5 mV white, 0.9 mV flicker and 0.38 mV from the rest add to 1.10 mV (22 ns), while a white-only bench reads 0.63 mV (12.6 ns).
     - Each source is sized to the rms integrated from about 100 Hz (50 frames) to the comparator's bandwidth, flicker included, at each jitter corner. Seeded trnoise with its 1/f term is the alternative.
     - The noise bench prints the white and flicker parts and the densities from 100 Hz up: at tt 0.260 mV white and 0.113 mV flicker, 368 nV/√Hz at 100 Hz and 220 nV/√Hz at 100 kHz (``signoff sim signoff/stretcher.toml comparator_noise --corner tt``). The jitter bench fits each density as white plus flicker over f and carries the flicker part in four filtered trrandom sources per net, from 100 Hz to 100 kHz (README, Jitter). At tt the flicker parts alone read 0.310 ns, where the hand calculation expects 0.272 ns. With every source the bench reads 5.076 ns with the flicker parts and 5.082 ns without: a share that small sits within the spread of one draw. In this comparator the flicker corner lies near 1 kHz, so the example of the case does not arise (``doc/jitter.md``).
   * - S3
     - At T_f = 150 us V_f collapses and the I_f sink leaves saturation. When TF falls the sink saturates again and disturbs the shared mirror gate, which recovers slowly. I_f is then several percent high in the next valid conversion (over 250 ns at the input at T_f = 8 us).
     - The drain of the I_f sink is clamped so that the sink stays saturated when V_f collapses. A bench with T_f = 150 us followed by T_f = 8 us holds the second T_st to the INL limit.
     - Row switch_overrange on the extracted stretcher: ``benches/overrange.sp`` runs T_f = 8, 8, 150, 8, 177, 8, 184 and 8 us, and the 8 us frame after each out-of-range one differs from the second frame by at most 28.0 ns at the input (fs_1v14_m40c), against 250 ns. The clamp's bias is a replica of the main switch (``hm_clamp_bias``), so the level follows the sink's drain: 0.289 to 0.508 V over the corners, 0.22 to 0.29 V below the drain, and the clamp takes at most 0.036% of I_f in normal operation (rows switch_clamp_level and switch_clamp_share). The first bias, two diodes of the fingers' length from VSS, left 184.2 ns at sf_1v26_85c on the 150 us schedule with PRE of 4 us, and up to 80.9 ns on the three schedules with PRE of 12 us. Without the clamp, the mirror alone gave 654 to 802 ns (``benches/overrange_mirror.sp``, kept as a study).

Review of the built stretcher
-----------------------------

The built stretcher was probed once more with new Monte Carlo seeds and with decks derived from the sign-off's overrange deck. H1, H2 and R1 are fixed, and the ripple and jitter benches cover R2 and R3.

.. list-table::
   :header-rows: 1
   :widths: 4 38 32 26

   * - \#
     - Failing case
     - Fix
     - Covered by
   * - H1
     - With seed 31337 (40 samples at tt) factor_spread read "not measured". In sample 313370035 two time points 43 fs apart at 1356.01 us, the end of frame 7's TF fall, printed as one time at wrdata's eight digits, and ``benches/frames.tcl`` refused time that did not increase.
     - Equal consecutive times are read, and only time that decreases is refused. The frame benches print twelve digits.
     - ``tests/test_frames.tcl``: a row written twice, the last row written twice and edges turned into steps at one time stamp all read the ideal figures, and time that decreases by 10 ps is refused.
   * - H2
     - At fs_1v26_85c with 40 samples the factor's sigma/mean is 1.308%, and 8 of 40 samples fall below 15.52. The precharge switches' leakage mismatch dominates.
     - The precharge switches are W = 0.75 um, L = 20 um, each with a half-size injection dummy on its node, and PRE lasts 12 us (TF rises at 14 us). Row precharge_leakage is now the shift of T_st that the extracted switches' leakage causes in a T_f = 8 us conversion with ideal capacitors and sinks, at most 1.0% at ff_1v26_85c and fs_1v26_85c. Row stretch_factor_hot holds every one of 40 samples at fs_1v26_85c in the band, on ``benches/tf_short.sp`` (T_f = 8, 0.5, 2 and 8 us). A trim MIM of 5.1 by 5.1 um on V_st centres the factor.
     - precharge_leakage reads -0.671% at fs_1v26_85c and -0.193% at ff_1v26_85c, and ``benches/precharge_charge.sp``, the charge on ideal node trajectories, reads -0.678% at fs_1v26_85c (``tests/test_precharge.tcl``). stretch_factor_hot reads 15.741 to 16.236 in ``signoff run signoff/stretcher.toml``. With 40 samples of the full sweep at fs_1v26_85c the factor's sigma/mean is 0.626% (15.744 to 16.239), and at ff_1v26_85c 0.535% (15.809 to 16.226), none outside the band. The attempts and their figures are in the README (Precharge switches).
   * - R1
     - Frames of T_f = 8, 8, 185 and 8 us at sf_1v26_85c give 263 ns of error against 250 ns. The clamp holds the I_f sink's drain near 0.19 V when hot.
     - The clamp bias is a replica of the main switch: two regular threshold nfet_01v8 of W = 0.42 um, L = 12 um in series from VDD, a low threshold diode that lifts VCLAMP above the replica's source, and regular threshold clamp fingers, so that the level follows V(TF) less the main switch's gate voltage. The overrange bench runs three out-of-range schedules. The regular threshold devices were replaced under R4, and the figures in the next column are those of that first replica.
     - switch_overrange reads 15.2 ns after 150 us, 27.1 ns after 177 us (TF falls 1 us before the next PRE) and 28.0 ns after 184 us (TF falls inside it), all at fs_1v14_m40c. ``benches/clamp.sp`` prints the level at every corner, at least 0.346 V when hot (fs_1v14_85c), and the clamp's share of I_f, at most 0.036% (ss_1v14_85c); ``tests/test_clamp.tcl`` compares the level at tt with a calculation from three lone devices (0.4027 V against 0.4058 V).
   * - R2
     - A 2.5 kHz square wave drifts against the 192 us frame, so a ripple bench would mix edge phase with the order of T_f.
     - The ripple bench locks its edges to its frames and fits rising-edge and falling-edge frames apart.
     - ``benches/ripple.sp`` runs frames of 200 us, one edge each at a fixed phase, rising and falling in turn, with PRE and TF swung to the rippled supply, and ``benches/ripple.tcl`` fits each edge sense apart against the same frames without ripple. Row supply_ripple reads 0.864% at tt, 1.158% at ss_1v14_m40c (the edge on the 8 us frames' ramp) and 1.002% at ff_1v14_85c (finding 9's case), with the worst single frame 51, 79 and 123 ns at the input. ``make corners`` runs it at all 21 corners (``doc/corners.md``).
   * - R3
     - The comparator decides with a bandwidth near 100 kHz, so white sources sized to the in-band rms of its .noise row would read its share low, and the diode's noise would be counted twice.
     - Each source carries its density's shape, and the diode enters once.
     - The jitter bench injects the comparator's density, flicker included, as a current at the drain of the pair's INN side, scaled by the pair's transconductance that the noise bench prints, so the comparator's own dynamics set its bandwidth. The diode's noise enters once, at IBIAS, and each sink carries its output noise less the diode's share. With the comparator's sources alone the bench reads 1.713 ns at tt, against 1.474 ns from its density over 1 / (2 t_d) = 98.9 kHz. With every source it reads 5.076 ns (4.361 ns with seed 2027) against a hand calculation of 5.382 ns, inside the 30% that ``make jitter-checks`` holds (``doc/jitter.md``). The hand calculation first left the diode out, as if its noise cancelled between the windows, and read 4.491 ns; through the gate's pole of 3.9 kHz the diode adds 0.138 mV at the comparator, next to 0.161 mV from the I_f sink's own noise.

Review after the repairs
------------------------

After the pending list, the hot-corner factor and the clamp were repaired, the built block was probed again. R4 and R5 broke the specification, and both are fixed. The figures come from the commands named in each row, on the extracted stretcher or its extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 4 38 32 26

   * - \#
     - Failing case
     - Fix
     - Covered by
   * - R4
     - The clamp fingers of both switched cells and the replica in hm_clamp_bias were nfet_01v8, a regular threshold device that the specification does not name, and the clamp level rested on the gap between the regular and the low threshold. No check read the models of the drawn cells.
     - Every device of the clamp and its bias is nfet_01v8_lvt. The replica is two of W = 0.42 um, L = 20 um in series at 37.5 nA, sixteen clamp-size fingers stand on its source as a diode at 12.5 nA in all, and four CB units sink 50 nA, so the level comes from current density alone: the replica's density over the main switch's, and n U_T ln 16 between a diode finger and a clamp finger. ``hausmag::switched_cell`` refuses any ``-clamp_model`` other than nfet_01v8_lvt.
     - ``tests/test_devices.tcl`` and ``make check-devices`` run ``checks/device_set.tcl`` on the schematic and the extracted netlist of every configured cell, and the fault ``clamp_regular_device_set`` (``tests/faults/clamp_regular.patch``, one nfet_01v8 in the clamp bias's schematic) must fail it. ``tests/cases/hausmag_switch.tcl`` checks the lvt clamp fingers and the refusal of nfet_01v8, and ``tests/test_netlist.tcl`` requires nfet_01v8_lvt throughout. ``signoff sim signoff/stretcher.toml clamp``: switch_clamp_share at most 0.0335% (fs_1v14_m40c), switch_clamp_level at least 0.323 V when hot (ss_1v14_85c). The margin, drain less level, is 0.179 V (fs_1v14_m40c) to 0.310 V (sf_1v26_85c): below the architecture's 0.25 V at the ten -40 C corners (README, Clamp bias). With 40 mismatch samples at fs_1v14_m40c two exceed a share of 0.1%, which no row judges.
   * - R5
     - The I_f cell's EN was TF itself, so a TF still high while the next PRE is high drew 50 nA from C_f through the weak precharge switch. Frames whose TF falls 0.5 and 0.2 us before PRE ends left the next 8 us frame up to 864 ns in error (sf_1v14_85c).
     - The digital row gives EN_F = NOR(TF_B, PRE) and its inverse EN_F_B, which drive the I_f cell's EN and EN_B. TF drives only the row. The overrange bench adds T_f = 189.5 and 189.8 us, whose TFs fall 0.5 and 0.2 us before the next PRE ends.
     - switch_overrange over five schedules at all 21 corners (``signoff sim signoff/stretcher.toml overrange``): 23.8 ns at fs_1v14_85c, and after the 189.5 and 189.8 us frames 23.84 and 23.83 ns there, against 250 ns. Row digital_row_logic judges EN_F and EN_F_B through a TF that overlaps PRE, and ``tests/test_digital_row.tcl`` fails a stand-in whose EN_F ignores PRE.

Tests of the primitives
-----------------------

Each primitive has a test cell that passes signoff's drc, lvs and pex, and rows of its own that guard the part of the plan it carries. The figures come from ``signoff run signoff/stretcher.toml`` unless another command is named.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Row or check
     - What it guards
     - Result
   * - pair_offset
     - The comparator's built-in offset, drawn into hm_pair as a width ratio, stays within 12 to 18 mV at every corner and at common modes VDD - 0.45, VDD - 0.2 and VDD - 0.025 V, so equal inputs read "not crossed" (finding 1).
     - 12.816 mV at ff_1v14_m40c to 17.187 mV at ss_1v14_85c.
   * - pair_offset_spread
     - The pair's random offset, sigma at most 2.5 mV with 40 samples. At four sigma the comparator's random offset must stay below the least drawn offset of 12 mV, so the comparator may have 3 mV, of which the pair takes 2.5 mV and the folding loads 1.66 mV.
     - 1.858 mV with 40 samples, 1.701 mV with 300 (``signoff sim signoff/stretcher.toml pair --corner tt --samples 300``).
   * - cap_ratio
     - C_st / C_f of hm_cap_array after extraction, routing and the F-ST coupling included, 4 within 0.3%.
     - 3.99916 at every corner. The coupling between F and ST is 0.425 fF (``signoff sim signoff/stretcher.toml cap_array --corner tt``).
   * - cap_spread
     - The capacitor ratio's Monte Carlo share, sigma/mean at most 0.03%.
     - 0.0236% with 40 samples and 0.0227% with 300, against 0.0235% from the kit's mismatch coefficient.
   * - switch_injection
     - The part of the opening step of a 1 pF node that depends on its voltage, over VDD - 0.4 V to VDD. The factor budget gives injection 0.5%, which is 2 mV over the 0.4 V swing.
     - 0.0591 mV at sf_1v14_85c.
   * - switch_leakage
     - The off-state current into the capacitor node at ff_1v26_85c, at most 5 pA. It moves the factor by 16 I_leak / I_f, 0.16% at the limit.
     - 2.04 pA.
   * - ring check
     - Every mirror, pair and capacitor array sits inside a closed ring of tap, li1 and metal 1, with its diffusion at least 0.27 um from the tap (``make ringcheck``).
     - Passes on every built GDS: the test cells, the five ringed parts of hm_comparator, hm_digital_row, hm_precharge, and the 13 ringed cells of the stretcher. The planted fault ``tests/faults/ring_spacing.patch`` fails it, and it fails signoff's drc too (rule difftap.3 in hm_comparator), so both ``[[fault]]`` entries are caught.

Comparator
----------

The comparator ``hm_comparator`` passes signoff's drc, lvs and pex, and its rows below are measured on the extracted netlist by ``signoff run signoff/stretcher.toml`` at all 21 corners, except where a row names fewer.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Row
     - What it guards
     - Result
   * - comparator_trip
     - V(INP) - V(INN) at which CMP rises stays positive at common modes VDD - 0.45, VDD - 0.2 and VDD - 0.025 V, so equal inputs read "not crossed" (finding 1).
     - 12.76 mV at ff_1v14_m40c to 17.32 mV. Over the common-mode range it moves by at most 0.87 mV (ss_1v14_m40c).
   * - comparator_sense
     - CMP rises with V_st ramping down through V_f and stays low with the inputs swapped (finding 1).
     - Met at every corner.
   * - comparator_delay
     - The delay from the trip crossing to CMP on a 3.125 mV/us ramp, at most 10 us, so that TST ends inside the frame (finding 8).
     - 5.53 us at fs_1v26_85c. Over the common-mode range it moves by at most 0.12 us (ff_1v26_m40c).
   * - comparator_noise
     - The input-referred noise at the trip point, flicker included, from 100 Hz to the first stage's unity-gain frequency, at most 0.72 mV at the 85 C corners (finding 6, case S2).
     - 0.322 mV at fs_1v26_85c.
   * - comparator_current
     - The current from VDD at tt, at most 600 nA.
     - 190.0 nA.
   * - comparator_trip_spread
     - The trip point's Monte Carlo sigma at VDD - 0.2 V, at most 3 mV with 40 samples, so that four sigma stays below the least drawn offset.
     - 1.82 mV.
   * - comparator_factor_share
     - The factor's shift from 16 with the extracted comparator between ideal 1 pF and 4 pF capacitors, switches and sinks, within 0.5% (finding 4).
     - -0.354% at fs_1v14_m40c to -0.245%. The frame bench also shows CMP falling at least 9.66 us (ff_1v26_85c) before the TF fall of a 0.5 us frame after a completed conversion (case S1).
   * - comparator_recovery
     - CMP low at least 1 us before TF falls at T_f = 0.5 us after a completed conversion, on the whole stretcher (case S1).
     - 8.193 us at sf_1v14_m40c on the extracted stretcher (tf_sweep).

At ss_1v14_m40c and the lowest common mode, VDD - 0.45 V, the tail sits at 0.223 V, the input device on the V_f side keeps at least 0.360 V from drain to source, and the PMOS current source on that side keeps 0.192 V from VDD to XA (``signoff sim signoff/stretcher.toml comparator_headroom --corner ss_1v14_m40c``). The bench reads the V_f side only, and the last figure leaves that PMOS current source's stack near the edge of saturation.
