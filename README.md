# hausmag

hausmag is a library of matched layout primitives for SkyWater SKY130, written as Magic Tcl generators: a guard ring, a ratioed current mirror, an interdigitated input pair, a common-centroid MIM array and a switched current cell. The first block built from it is the time stretcher of a differential capacitance readout for a pair of thin-membrane biosensors. It follows section III of "Differential Capacitance-to-Digital Converter Utilizing Time-Domain Manipulation of Intermediate Signals", scaled to a 1.2 V supply.

The stretcher discharges C_f = 1 pF with I_f = 50 nA for the fine interval T_f, then discharges C_st = 4 pF with I_st = 12.5 nA until a comparator sees V_st pass the held V_f. TST is high for 16 T_f plus a constant pedestal, so a slow counter at 62.5 kHz reads T_f with a fine LSB of 1 us. The sinks are units of one nfet_01v8_lvt mirror, so the factor depends on the mirror ratio and the capacitor ratio alone.

The stretcher is drawn in `xschem/stretcher.sch` and laid out whole by `layout/stretcher.tcl` from the primitives, the comparator `hm_comparator`, the precharge switches `hm_precharge` and the digital row `hm_digital_row`. Each of these passes drc, lvs and pex on its own, and so does the stretcher, whose rows are met at every corner (see Stretcher figures). Row jitter is met at its six corners. The stretch row supply_ripple is met at tt and missed at ss_1v14_m40c and ff_1v14_85c, and the LEF view is not written yet. `signoff/pending` carries both.

## Getting started

You need these tools on PATH: Magic, Netgen, KLayout, xschem, ngspice, OpenVAF, tclsh with tcllib, and `signoff`, the project's sign-off command. The sky130A kit must lie under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` installs the Debian packages that the build uses (make, Tcl, tcllib, GNU time, rsync) at pinned versions and checks for the rest.

Two commands do all the set-up on a fresh machine:

```
make        # builds every layout, netlist and view into build/ and prints the nominal figures
make test   # builds the layouts and netlists, runs the project's tests, then signoff run signoff/stretcher.toml
```

`make mc` runs the 500-sample Monte Carlo of the factor, outside CI (see Monte Carlo of the factor).
`make noise-sources` writes the jitter bench's source table, `make jitter-checks` checks the jitter bench at tt and ff_1v26_85c, and `make corners` runs the jitter and ripple benches at the corners that CI leaves out (see Jitter and Supply ripple). They too run outside CI.

`tclsh tests/run.tcl tests/test_make.tcl` runs `make -n` in a clean copy and checks that plain `make` would build every layout and netlist and print the nominal figures.

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that fails stands on `signoff/pending`, which lists every row, cell and fault of the specification that is not met or not built yet.

The specification names CACE for the datasheet runs. It is served by PyPI (cace 2.13.0) and comes with the datasheet; until then the ngspice decks under `benches/` do the same runs through `signoff sim`.

## Layout

| Folder | Contents |
|---|---|
| `hausmag/` | the primitive generators, one per file, in the namespace `hausmag` |
| `sizing/` | the sizing script of equation (4) |
| `xschem/` | schematics and symbols, netlisted by `xschem/netlist.sh` |
| `layout/` | Magic scripts that build each cell |
| `benches/` | ngspice decks that signoff runs on the extracted netlists, and their post-processing |
| `model/` | the model of equations (3) and (4), which the bench `model` runs |
| `checks/` | the closed guard ring check |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table and the generated reports of `make overrange-split` and `make mc` |
| `tests/` | the test runner, `cases/` written here, `fixtures/` taken from elsewhere, `faults/` patches |

## Generators

Each generator runs inside Magic with the sky130A tech loaded, takes `-key value` options, checks every option before it draws, and leaves no cell behind when it refuses. It returns a dict with the cell name, its bounding box and a dict of ports with their metal boxes, in um.

| Generator | Draws | Main options |
|---|---|---|
| `hausmag::guard_ring` | a closed ring of tap, local interconnect and metal 1 around a box | `-cell`, `-box`, `-kind ptap` or `ntap`, `-width` (at least 0.41 um), `-spacing` (at least 0.27 um, the kit's diffusion to tap rule), `-net` |
| `hausmag::mirror` | a ratioed mirror of series stacks, one row per unit, dummies at both ends: nfet_01v8_lvt inside a ptap ring, or pfet_01v8_lvt inside an ntap ring | `-cell`, `-device`, `-w`, `-l`, `-series`, `-units {IBIAS 1 ST 1 F 4}`, `-diode`, `-gates`, `-source` (VSS for the nfet, VDD for the pfet), `-dummies`, `-spacing` |
| `hausmag::pair` | an nfet_01v8_lvt input pair, one finger per row in the given order, with optional load fingers on B's gate, dummies at both ends, inside a ptap ring | `-cell`, `-w` (finger width of A, on the 0.01 um grid), `-l`, `-pattern` (A, B and L, such as ABBA or LLABBALL), `-ratio` (W_B / W_A, the drawn offset), `-load_w` (width of an L finger, at least 0.42 um on the 0.01 um grid), `-dummies`, `-spacing`, `-ring_width` |
| `hausmag::cap_array` | a common-centroid array of cap_mim_m3_1 units with dummy units, inside a ptap ring | `-cell`, `-w` and `-l` (2 to 30 um, default 22.21), `-map` (rows of net names, first row on top, D for a dummy), `-source`, `-spacing`, `-ring_width` |
| `hausmag::switched_cell` | the steering switches of one sink (main switch to CAP with half-size dummies, dump switch to VDD) and its drain clamp, inside a ptap ring | `-cell`, `-w` (at least 0.84 um), `-l`, `-cap_slices`, `-units`, `-clamp_model` (only nfet_01v8_lvt, the default), `-spacing`, `-ring_width` |
| `hausmag::precharge` | the precharge switches of C_f and C_st: one pfet_01v8_lvt per capacitor unit with an injection dummy on its drain, in the order D ST ST F ST ST D, inside an ntap ring | `-cell`, `-w` (at least 0.42 um, on the 0.01 um grid), `-l` (8 to 20 um, on the 0.01 um grid), `-dummy_l` (the dummy's length, 0.35 um to `-l`, on the 0.01 um grid, default half of `-l`), `-spacing`, `-ring_width` |

The mirror places the rows common-centroid for the outputs (for the stretcher, D R F F S F F D from bottom to top), routes sources to the ring on local interconnect, and brings drains and gates to vertical metal 1 bars on the right, which carry the port labels. The pair is drawn the same way, with its source bar on the left and the bars GA, DA, DB, GB on the right. A load finger (L in the pattern) has its gate on GB and both its source and drain on S, so it adds gate area to B's input without carrying current. Its stubs run to the same bar ends as those of A and B, and a metal 1 strap over its channel ties the drain to the source. A dummy takes the width of the finger beside it.

Every gate of a mirror joins the diode's bar unless `-gates` names another unit's bar for it. In the comparator's load, `-units {LD 1 OUT1 1 OUT2 1} -gates {OUT2 OUT1}` puts the gain device OUT2 in the same row stack as the load it must match, with its gate on OUT1. The diode's own gate cannot be moved. A PMOS mirror's rows lie in the well of its ntap ring, which is one solid box under the ring and every row.

B is the pair's in- device and the wider one, so the pair reads V(GA) - V(GB) = +15 mV at equal drain currents. The offset is drawn as a width ratio with both widths inside one model bin of the kit (3 to 5 um). The kit's models change at W = 1, 3, 5 and 7 um, and in a sizing study on the schematic, which is not kept in the project, pairs whose fingers straddled a bin edge spread over the corners by more than the 12 to 18 mV window allows.

The MIM array gives every unit the same top-plate strap on met4 and routes C_f's lead out through the gaps between units, with grounded met4 shields in the gaps below each unit. The bottom plates and both plates of the dummies go to VSS. The array uses met2 for the bottom-plate straps and one short met5 bridge where the ST bus crosses F.

In the switched cell, `-cap_slices` sets how many main fingers (each with its dummy) sit on CAP, and the dump switch has the same total width, so the sink's drain stays put when the current is steered. `-units` sets the clamp's fingers (W = 1 um, L = 1 um each), so the clamp level is the same for every cell. The fingers are nfet_01v8_lvt like the rest of the cell, and `-clamp_model` refuses any other model: the clamp bias takes its level from current density alone (see Stretcher), so the cell needs no second threshold and no implant gap beside the dump switch. The I_f cell is `-units 4 -cap_slices 1` and the I_st cell `-units 1 -cap_slices 4`, which gives V_st four times V_f's switch diffusion.

`hausmag/common.tcl` also holds the helpers that assemble a block from the generators' results. `hausmag::place_at` places a generator's cell turned by one of Magic's orientations (0, 90, 180, 270, h, v, 90h, 90v) with the lower left corner of its bounding box at a point on the 5 nm grid, and returns the bounding box and ports in the parent's coordinates. `hausmag::via_stack` draws the vias and metal pads from one routing layer to another (li, m1, m2, m3 or m4) at a point.

## Test cells

| Cell | Contents | Area |
|---|---|---|
| `hm_mirror` | the stretcher's mirror: diode, one I_st unit, four I_f units, two dummies; each unit seven devices of W = 2 um, L = 20 um in series | 3731 um² |
| `hm_pair` | the comparator's input pair: A two fingers of W = 3.1 um, B two of 4.05 um (ratio 1.3065), L = 3.5 um, ABBA with a dummy at each end | 288 um² |
| `hm_cap_array` | the stretcher's capacitors: 3 by 3 units of 22.21 um, C_f in the centre, C_st on the edges, dummies in the corners | 6346 um² |
| `hm_switch` | the I_f switched cell: main switch W = 0.84 um, L = 0.35 um with a 0.42 um dummy, dump switch, four clamp fingers of W = 1 um, L = 1 um, all nfet_01v8_lvt | 58 um² |
| `hm_clamp_bias` | the clamp bias, all nfet_01v8_lvt: a replica of the main switch (two of W = 0.42 um, L = 20 um in series), sixteen fingers of the clamp's size as a diode that lifts VCLAMP, and four CB units of W = 2 um, L = 4 um that sink 50 nA, in a ptap ring (`layout/hm_clamp_bias.tcl`) | 438 um² |
| `hm_precharge` | the precharge switches: one F unit and four ST units, each a switch of W = 0.75 um, L = 20 um with an injection dummy of L = 10 um, and an end row tied to VDD at each end | 463 um² |

The areas are figures of `signoff run signoff/stretcher.toml`. Each unit of the mirror carries 280 um² of gate to meet the Monte Carlo margin.

## Precharge switches

`hausmag::precharge` stacks seven identical rows as the mirror does, D ST ST F ST ST D from bottom to top, so F sits at the centroid of the four ST units. Each row holds the switch, a pfet_01v8_lvt of W = 0.75 um and L = 20 um in `hm_precharge`, and on its right an injection dummy of the same width and half the length, whose source and drain are both the node. The dummy's left contact column is the switch's drain column, as the fingers of a two-finger device share their middle column. When PRE falls and PRE_B rises, the dummy's channel forms and takes back from the node the half of the switch's channel charge that the switch releases onto it. Every source runs to the VDD ring on local interconnect, and the five switches' gates run to a PRE_B bar on metal 1 on the left. The dummies' gates join a PRE bar on metal 1 over their gate contacts, and the bar rises to a pad on the top edge. Both devices of an end row have source, drain and gate on the ring. Each unit's drain strap is the same li line from the shared column across the dummy to its far column and on to the ST join, a metal 2 bar on the right. F's strap runs on under the join to its own via, since li couples less to metal 2 than metal 1 would there. The PRE bar crosses every unit's strap once, so it loads each node alike.

| Port | Edge | Layer | Pad centre from the lower left corner |
|---|---|---|---|
| F | right, level with the F unit's drain | metal 2, 1.125 by 0.6 um | (34.0725, 6.255) um |
| ST | right, level with the top ST unit's drain | metal 2, 1.125 by 0.6 um | (34.0725, 9.555) um |
| PRE_B | left, level with the F unit's gate | metal 2, 1.16 by 0.6 um | (0.580, 6.970) um |
| PRE | top, over the PRE bar | metal 2, 0.6 by 1.12 um | (27.030, 12.305) um |
| VDD | the ring | metal 1 | |

The cell is 34.635 by 12.865 um. PRE is high for the first 12 us of each frame (see Stretcher), and a 1 pF node must settle from VDD - 0.45 V to within 10 uV of VDD by its end at every corner. The slowest corners are sf_1v14_85c and ss_1v14_85c, where the extracted cell ends 0.45 uV and 0.42 uV from VDD.

A net leakage onto C_f during the hold shifts the factor by 16 I_leak / I_f, 1% at 31 pA, and the kit's pfet_01v8_lvt leaks most at fs_1v26_85c. `benches/precharge_conversion.sp` runs one frame twice on the extracted cell, with ideal 1 pF and 4 pF capacitors and ideal sinks: PRE high from 0 to 12 us, I_f = 50 nA from F while TF is high from 14 to 22 us, then I_st = 12.5 nA from ST until V_st falls through V_f. In the reference copy the switches' gates rise to VDD + 0.5 V when PRE ends, which stops their leakage. Row precharge_leakage is the first copy's T_st over the reference's, less one, at ff_1v26_85c and fs_1v26_85c. It counts the leakage at the operating point, where V_f is held near VDD - 0.4 V while V_st ramps down from VDD, and the current back through an off switch from a node that the opening switch's channel charge left above VDD.

`benches/precharge_charge.sp` reads the same share in another way. Sources hold F and ST on the voltages of an ideal conversion in the same frame, and the bench integrates the charge that the cell drives into each node from the TF rise to the crossing. T_st then moves by (Q_st - 4 Q_f) / I_st. `tclsh tests/run.tcl tests/test_precharge.tcl` runs both benches on the extracted cell at fs_1v26_85c through `signoff sim`, and requires them to agree within 15%. They read -0.671% and -0.678%.

| Row | Limit | Result |
|---|---|---|
| precharge_settle | at most 10 uV at every corner, at the end of the 12 us PRE | 0.451 uV at sf_1v14_85c |
| precharge_leakage | T_st shift within 1.0% at ff_1v26_85c and fs_1v26_85c | -0.671% at fs_1v26_85c, -0.193% at ff_1v26_85c |

These figures come from `signoff sim signoff/stretcher.toml precharge precharge_conversion precharge_charge --samples 0`. The row is judged without mismatch. With 40 samples at fs_1v26_85c and seed 2027 (`signoff sim signoff/stretcher.toml precharge_conversion --corner fs_1v26_85c --samples 40 --seed 2027`), precharge_conversion reads a mean of -0.648% and a sigma of 0.265%, from -1.378% to +0.048%, and 3 of the 40 samples lie beyond -1.0%. Row stretch_factor_hot holds the factor itself under that mismatch (see Stretcher figures).

The first cell had switches of W = 0.75 um, L = 8 um without dummies, and PRE lasted 4 us. Its leakage and mismatch spread the factor at fs_1v26_85c to a sigma/mean of 1.308%, with 8 of 40 samples below 15.52 (review of the built stretcher, H2). Three changes were tried before the cell above was drawn. Each was run on a schematic-level cell of the given sizes with the kit's models, in the frame of `benches/precharge_conversion.sp` (with PRE of the given length), nominal at ff_1v26_85c and fs_1v26_85c and with 40 samples (seeds 7001 to 7040) at fs_1v26_85c. The study decks are not kept in the project.

| Attempt | Switch W / L | Injection dummy | PRE | Channel charge left on F at fs_1v26_85c | Shift at ff_1v26_85c | Shift at fs_1v26_85c | 40 samples at fs_1v26_85c: mean, sigma, lowest | Settling at sf_1v14_85c |
|---|---|---|---|---|---|---|---|---|
| first cell | 0.75 / 8 um | none | 4 us | +20.9 mV | -0.94% | -3.12% | -3.39%, 1.10%, -5.76% | 3.27 uV |
| 1, W and L scaled at equal settling | 1.88 / 20 um | none | 4 us | +120.6 mV | -5.09% | -11.63% | -11.67%, 0.16%, -11.96% | 8.82 uV |
| 2, longer PRE, weaker switch | 0.75 / 20 um | none | 12 us | +52.8 mV | -0.85% | -2.68% | -2.75%, 0.25%, -3.28% | 0.41 uV |
| 3, as 2 with the injection dummy | 0.75 / 20 um | 0.75 / 10 um | 12 us | -0.14 mV | -0.20% | -0.70% | -0.80%, 0.30%, -1.37% | 0.42 uV |

When a switch opens, about half of its channel charge goes onto the node, which then sits above VDD. The off switch conducts back from it, and in a conversion it does so on ST while TF discharges F, so the node's return to VDD shortens T_st. Scaling W and L together lowers the leakage's mismatch, but it multiplies the channel charge by the gate area, and attempt 1 lost 11.6% this way. The charge on ideal node trajectories, which leaves the channel charge out, read -1.07% for it. A longer PRE lets the switch be weaker, which lowers both the leakage and its mismatch, and the half-size dummy takes the channel charge back. Two more were tried and dropped. A two-device stack of W = 1.5 um, L = 2 x 20 um with one dummy left the middle node 0.8 V above VDD when it opened. The higher-threshold pfet_01v8 and pfet_01v8_hvt at W = 0.75 um, L = 8 um moved T_st by less than 0.001% at fs_1v26_85c, but ended the 4 us PRE 0.41 V and 0.34 V short of VDD at ss_1v14_m40c.

## Comparator

`layout/hm_comparator.tcl` builds the comparator of `xschem/hm_comparator.sch` from the generators and from kit devices. Each part is a sub-cell named `hm_comparator_<part>`: the bias mirror `bias`, the PMOS mirror `pmirror`, the cascode bias diode `pcdiode`, the input pair `pair`, the load mirror `load`, the cascodes MCA and MCB in one ntap ring `cascode`, the inverter's devices `invp` and `invn`, each in a ring of its own, and the band-limit capacitor `cap`.

The PMOS mirror fills the top of a left column. Below it lie MIP, the PC diode and the cascodes in one well, then the load mirror with MIN and CB, and at the bottom the bias mirror, turned to lie flat. The input pair stands upright on the right, with its gate bars on the block's edge and its source bar facing the bias mirror's tail bar. XA and XB leave the pair's drain bars above its ring, so no route crosses the pair's gates. The PMOS mirror's bars stand over the load's bars, so XA, XB, LD, OUT1 and OUT2 drop on metal 3 to the cascodes and the load, with short metal 2 jogs onto the cascodes' columns, and OUT2 keeps 1 um from OUT1. PB and PC rise on metal 3 in a channel left of the PC diode, and OUT2 reaches the inverter along the channel between the two wells. Metal 3 keeps the kit's 1.34 um from CB. Every ptap ring is tied to the bias mirror's ring and every ntap ring to the PMOS mirror's ring on metal 1.

| Port | Edge | Layer |
|---|---|---|
| INP, INN | right, 0.5 um above and below the pair's middle | metal 2 |
| CMP | left, between MIP and MIN | metal 2 |
| IBIAS | left, at the bias mirror's IBIAS bar | metal 2 |
| VDD | top, along the PMOS mirror's ring | metal 1 |
| VSS | bottom, along the bias mirror's ring | metal 1 |

The input pair is `-pattern LLABBALL`: A is two fingers of W = 3.1 um, B two of 4.05 um, and the four load fingers on INN are 5.44 um wide, all with L = 3.5 um. The load fingers bring INN to four times the capacitance of INP, so the comparator loads V_f and V_st in the ratio of their capacitors (the architecture's node loading). On the extracted netlist at tt, with both inputs at VDD - 0.025 V, INP carries 76.3 fF and INN 299.2 fF at 1 kHz. The load fingers were widened from 4.6 um to 5.44 um after extraction, because the wiring inside the pair adds 12.5 fF to INP and only 23.7 fF to INN, which moved the factor by -0.68% at fs_1v14_m40c.

The block is 56.9 by 59.5 um, 3387 um² by `signoff run signoff/stretcher.toml`, with 452 fF of extracted wiring. The pair sets the block's height. Most of the wiring lies inside the generators' cells: the PMOS mirror's gate straps give PB 95 fF to VDD, INP and INN share 2.1 fF, OUT1 carries 15.3 fF besides CB, and OUT1 and OUT2 share 1.5 fF.

## Comparator figures

The rows below are measured by `signoff run signoff/stretcher.toml` on the extracted comparator at all 21 corners, except where the row names fewer. The trip point is V(INP) - V(INN) at which CMP rises, found at common modes VDD - 0.45, VDD - 0.2 and VDD - 0.025 V. The delay runs from the trip crossing to CMP on a 3.125 mV/us ramp, so it leaves out the 4.1 to 5.5 us that the ramp takes to cross the drawn offset.

| Row | Limit | Result |
|---|---|---|
| comparator_trip | positive at every corner and common mode | 12.76 mV at ff_1v14_m40c to 17.32 mV |
| comparator_sense | CMP rises with V_st ramping down through V_f, and not with the inputs swapped | met at every corner |
| comparator_delay | at most 10 us | 5.53 us at fs_1v26_85c |
| comparator_noise | at most 0.72 mV rms at the 85 C corners | 0.322 mV at fs_1v26_85c |
| comparator_current | at most 600 nA at tt | 190.0 nA |
| comparator_trip_spread | sigma at most 3 mV with 40 samples at tt | 1.82 mV |
| comparator_factor_share | factor within 0.5% of 16 with ideal capacitors, switches and sinks | -0.354% at fs_1v14_m40c to -0.245% |
| comparator_recovery | CMP low at least 1 us before TF falls at T_f = 0.5 us | 8.193 us at sf_1v14_m40c, on the extracted stretcher |

Over the common-mode range the trip point moves by at most 0.87 mV (ss_1v14_m40c) and the delay by at most 0.12 us (ff_1v26_m40c). These enter the INL through the trip's drift along the ramp of V_f, which is 0.28 us at the output, or 17 ns at the input. The frame bench (`benches/comparator_frame.sp`) places the comparator between ideal 1 pF and 4 pF capacitors, switches and sinks and runs frames of T_f = 8, 0.5, 2 and 8 us. In it CMP falls at least 9.66 us (ff_1v26_85c) before TF falls in the 0.5 us frame that follows a completed conversion, in the frame of 12 us of PRE. That is the comparator's own share of row comparator_recovery, which the stretcher's tf_sweep measures (see Stretcher figures).

The noise bench (`benches/comparator_noise.sp`) balances the first stage at its trip point at VDD - 0.2 V and integrates the input-referred density from 100 Hz to the first stage's unity-gain frequency, 1.40 MHz at tt. `signoff sim signoff/stretcher.toml comparator_noise --corner tt` prints:

| Frequency | Input-referred density |
|---|---|
| 100 Hz | 368 nV/√Hz |
| 1 kHz | 231 nV/√Hz |
| 10 kHz | 220 nV/√Hz |
| 100 kHz | 220 nV/√Hz |

The total is 0.284 mV rms at tt, of which 0.260 mV is white and 0.113 mV is flicker noise. The jitter bench's sources will be sized from these parts (second review, case S2). A hand estimate of the white floor takes the shot noise 2qI of the input devices (50 nA each), the PMOS current sources (75 nA each) and the NMOS loads (25 nA each), refers it to the input through the input devices' gm = I / (n U_T) with n = 1.3, and gives 209 nV/√Hz at 27 C, against 220 nV/√Hz simulated at tt.

`signoff sim signoff/stretcher.toml mirror_noise --corner tt` prints the short-circuit noise of the stretcher's sinks, the diode's noise included, with each output at VDD - 0.2 V:

| Sink | 100 Hz | 1 kHz | 10 kHz | 100 kHz | rms, 100 Hz to 1 MHz |
|---|---|---|---|---|---|
| I_st, one unit | 71.6 fA/√Hz | 67.3 fA/√Hz | 50.9 fA/√Hz | 61.5 fA/√Hz | 85.1 pA |
| I_f, four units | 226.6 fA/√Hz | 211.0 fA/√Hz | 115.3 fA/√Hz | 114.6 fA/√Hz | 169.8 pA |

For scale, full shot noise of 12.5 nA is 63 fA/√Hz.

`benches/comparator_headroom.sp` prints the voltages that bound the common-mode range. At ss_1v14_m40c on the extracted netlist (`signoff sim signoff/stretcher.toml comparator_headroom --corner ss_1v14_m40c`), the tail sits at 0.223 V at the lowest common mode, VDD - 0.45 V, the input device on the V_f side keeps at least 0.360 V from drain to source, and the PMOS current source on that side keeps 0.192 V from VDD to XA. The bench reads the V_f side only. That last figure is close to the edge of saturation for the PMOS mirror's stack, and it is the first place to look if the comparator is moved to a lower supply.

## Digital row

`layout/hm_digital_row.tcl` lays out the logic of `xschem/hm_digital_row.sch` as one row of sky130_fd_sc_hd cells, loaded from the kit under `$PDK_ROOT` and abutted on the hd site. From left to right the row holds the PRE inverter, the NOR gate of CMP and PRE that drives RESET_B, the TF inverter, the NOR gate of TF_B and PRE that gives EN_F, the inverter of EN_F_B, a tap, the flip-flop dfrtn_1 and the inverter of TST. The tap sits just left of the flip-flop, near the middle of the row, so its n-well contact reaches every cell well within the kit's 15 um. D is tied to the power rail on local interconnect. The wiring runs on local interconnect and metal 1: PRE reaches the enable gate on a metal 1 track just above the ground rail, and RESET_B passes over the flip-flop between its inner straps and its power rail. TF crosses the enable cells and the tap to CLK_N on metal 2.

EN_F = NOR(TF_B, PRE) enables the I_f cell, and EN_F_B, its inverse, drives the cell's dump switch and dummies. EN_F is TF while PRE is low and low while PRE is high, so the I_f sink never draws on C_f while it is precharged, however late TF falls (review R5). TF itself now drives only the row.

A ptap ring encloses the row, and its bottom side is joined to the ground rail on metal 1. The ring's p+ implant keeps the kit's 0.38 um from the cells' p+ implant above the row. Each signal leaves the row on metal 2 and ends in a pad of 0.6 by 0.6 um over the ring's top or bottom side. The script checks that every pad keeps at least 1.35 um from the other nets' metal 2, and the cell has no metal 3, so the level above can drop a via2 on each pad. The cell is 19.78 by 4.95 um in Magic. In GDS the ring's implant adds 0.125 um on the left and right, and `signoff run` reports 99.1 um².

The pad centres below are given from the cell's lower left corner, which is (-0.92, -0.93) in the cell's own coordinates, where the row starts at the origin.

| Port | Edge | Layer | Centre |
|---|---|---|---|
| PRE | bottom | metal 2 | (1.365, 0.300) |
| CMP | bottom | metal 2 | (3.450, 0.300) |
| TF | bottom | metal 2 | (8.520, 0.300) |
| TST | bottom | metal 2 | (17.245, 0.300) |
| PRE_B | top | metal 2 | (1.825, 4.650) |
| EN_F | top | metal 2 | (5.320, 4.650) |
| EN_F_B | top | metal 2 | (7.345, 4.650) |
| TST_B | top | metal 2 | (18.385, 4.650) |
| VDD | inside the ring | metal 1 | the cells' power rail, 0.48 um high, at y = 3.650 |
| VSS | bottom | metal 1 | the ring's bottom side, 0.41 um high, at y = 0.395 |

`benches/digital_row.sp` drives the extracted row through one frame (PRE high from 0 to 4 us, TF high from 6 to 14 us, a CMP pulse at 100 us) and then a TF that rises at 104 us, is still high when PRE rises at 107 us, and falls at 109 us inside PRE. Each output drives 5 fF. Row digital_row_logic requires TST to stay low from the end of PRE to the TF fall, high from the TF fall to CMP, and low after CMP, and EN_F to be high (EN_F_B low) while TF is high with PRE low and low (EN_F_B high) while PRE is high or TF low, 0.5 us after each edge left out. `signoff sim signoff/stretcher.toml digital_row` prints the delays as well. EN_F's fall is timed from the half-way point of the TF fall and of the 1 ns PRE rise:

| Corner | TF fall to TST rise | CMP rise to TST fall | TF fall to EN_F fall | PRE rise to EN_F fall |
|---|---|---|---|---|
| tt | 1.97 ns | 1.1 ns | 0.63 ns | 0.3 ns |
| ss_1v14_m40c | 10.96 ns | 4.2 ns | 1.81 ns | 0.4 ns |
| ff_1v26_85c | 1.05 ns | 0.7 ns | 0.39 ns | 0.3 ns |

Over all 21 corners the slowest TST edges are 16.62 ns and 6.1 ns, and the slowest EN_F fall after TF 1.94 ns, all at sf_1v14_m40c. `tests/test_digital_row.tcl` runs the bench on stand-ins of the kit's cells: the row as drawn passes, and a row whose enable gate ignores PRE, so that EN_F is TF as the I_f cell's EN was before, fails on EN_F alone.

## Stretcher

`xschem/stretcher.sch` holds the whole block, and its ports are:

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.14 to 1.26 V |
| VSS | ground | ground, substrate and every ptap ring |
| IBIAS | input | 12.5 nA into the pin, the only reference |
| PRE | input | precharges both capacitors and resets the flip-flop while high |
| TF | input | high for T_f |
| TST | output | high for T_st |

IBIAS enters the diode of a mirror of the hm_mirror unit (seven nfet_01v8_lvt of W = 2 um, L = 20 um in series). Beside the four I_f units and the I_st unit it has two PB units, which feed a PMOS bias of pfet_01v8_lvt units (W = 0.42 um, L = 2 x 20 um) with its diode on PB. One PMOS unit sources 12.5 nA into the comparator's IBIAS, and one feeds VCLAMP in the clamp bias, `hm_clamp_bias`. The clamp level must follow the sink's drain in normal operation, which is V(TF) less the main switch's gate voltage (architecture, Out-of-range T_f), so the bias starts from a replica of the main switch: two nfet_01v8_lvt of W = 0.42 um and L = 20 um in series, gates and drain on VDD, whose source R sits below the sink's drain. Sixteen nfet_01v8_lvt fingers of a clamp finger's size (W = 1 um, L = 1 um) stand on R as a diode fed 12.5 nA from the PMOS unit, and four nfet_01v8_lvt units of W = 2 um, L = 4 um on the comparator's CB sink 50 nA from R, which leaves the replica 37.5 nA. Every device of the clamp and its bias is nfet_01v8_lvt, so no threshold gap between device types enters (review R4). R sits below the sink's drain because the replica, 0.42 um wide and 40 um long at 37.5 nA, runs at about 170 times the main switch's current per square (0.84 / 0.35 um at 50 nA). A clamp finger at rest carries 12.5 nA alone, sixteen times a diode finger's current, so the level sits below VCLAMP's diode drop by n U_T ln 16, about 70 mV at -40 C and 100 mV at 85 C. Every term follows the drain over supply and temperature, and the margin between the drain and the level grows with U_T, as the clamp's leakage needs. `benches/clamp.sp` runs the extracted bias with the extracted I_f cell: at tt the level is 0.410 V, 0.250 V below the drain, and the clamp takes 0.0138% of I_f (table below). `tests/test_clamp.tcl` computes the level from three lone kit devices at tt, the replica at 37.5 nA, one diode finger at 0.78125 nA on its source and one clamp finger at 12.5 nA on the diode's gate: 0.4132 V, against 0.4096 V on the extracted cells (VCLAMP 0.8449 V against 0.8407 V). The I_f cell is hm_switch and the I_st cell `hm_switch_st`, drawn with `-units 1 -cap_slices 4`.

`layout/stretcher.tcl` reads the cells that the other layout scripts build from their GDS and draws the mirror, the PMOS bias and the I_st cell itself. The mirror lies along the bottom with its bars at the right end (D R PB F F S F F PB D from bottom to top, so the F units stay centred on S). The MIM array stands above its left end, turned so that the leads of C_f and C_st face right into a hub. The hub holds the I_st cell level with C_st's lead, the precharge switches and the I_f cell level with C_f's lead. The clamp bias, 40 um long, stands upright right of the mirror and under the comparator, in the area that was empty, and takes VDD from the PMOS bias's supply line, CB from the comparator's bias line and VCLAMP from the line that feeds both switched cells. The precharge switches lie just below V_f, and a lane from V_f drops to their F pad on their right edge, clear of their ST join. The trim capacitor of V_st, one cap_mim_m3_1 unit of 5.1 by 5.1 um, lies right of the I_st cell under V_st's line. Its top plate joins V_st's lane on metal 4, and its bottom plate reaches the comparator's ring on metal 2. The comparator stands right of the hub, mirrored so that in+ faces the hub level with C_f's lead, and V_f crosses the hub on one metal 2 line. V_st runs below the comparator and up its edge to in-. The PMOS bias sits between the mirror's bars and the comparator, and the digital row lies above the hub, turned over so that its outputs face down. The row stands with EN_F right over the I_f cell's EN, so that EN_F drops straight onto it on metal 3, while EN_F_B, PRE_B and TST_B jog on metal 2 in the gap above the comparator, and TF comes down from the top edge to the row alone. Routes run on metal 2 across and metal 3 up and down. PRE also reaches the precharge switches' injection dummies on metal 4, which nothing else in the hub uses. VDD comes down a trunk on the right edge, and every ptap ring is tied to the mirror's ring, which carries VSS.

| Port | Edge | Layer |
|---|---|---|
| PRE, TF, TST, VDD | top | metal 3 |
| IBIAS | right, 2 um above the bottom | metal 2 |
| VSS | bottom, along the mirror's ring | metal 1 |

The block is 186.8 by 124.4 um, 23281 um² by `signoff run signoff/stretcher.toml`, 58% of the 40000 um² limit. The precharge switches with their dummies are 34.6 um wide, and the comparator moved 25 um to the right to make room for them in the hub. The ring check covers the mirror, the PMOS bias, the clamp's bias, both switched cells, the array, the digital row, the precharge switches and the comparator's five ringed parts on the stretcher's GDS.

The stretcher's frame is 192 us. PRE is high from 0 to 12 us, and TF rises at 14 us. The precharge switches are weak, so that they leak little, and they need the 12 us to settle (see Precharge switches).

After the supply rises, or returns after a dropout, the sinks' mirror gate charges from the 12.5 nA of IBIAS alone, so the first frames convert wrongly. Discard the frames of the first T_wait = 0.75 ms. This is a hand figure. The gate joins eight units of 280 um² each (the diode, two PB units, four I_f units and the I_st unit), 2240 um², which at the kit's oxide capacitance of nfet_01v8_lvt (8.32 fF/um², from its oxide of 4.148 nm) is 18.6 pF. At the diode's gate voltage of 0.498 V at tt it holds 9.3 pC, which 12.5 nA supplies in 743 us. The figure takes the gates' full oxide capacitance and leaves out the wiring. The gate voltage is the operating point of the extracted hm_mirror at 12.5 nA, from the mirror bench (`signoff sim signoff/stretcher.toml mirror --corner tt`) with v(IBIAS) added to its print. No requirement sets a start-up time, and no bench of the project runs a power-up.

The frame benches `benches/tf_sweep.sp`, `benches/tf_short.sp`, `benches/overrange.sp` and `benches/supply.sp` run several such frames in one ngspice process with an explicit largest step. They tighten ngspice's tolerances to reltol = 1e-4 and chgtol = 1e-16. overrange and supply take a largest step of 100 ns. tf_sweep, tf_short and the model's transient let the step grow to 250 ns on the ramps, hold the truncation error tighter at the edges (trtol = 2 for ngspice's 7) and solve with KLU, which takes a third less time. Against the same decks with a largest step of 10 ns and ngspice's trtol, the factor moved by at most 0.010% and the INL by at most 0.06 ns, where a largest step of 100 ns moved them by at most 0.011% and 0.30 ns:

| Corner | Factor, 10 ns | 100 ns | 250 ns, trtol 2 | INL (ns), 10 ns | 100 ns | 250 ns, trtol 2 |
|---|---|---|---|---|---|---|
| tt | 16.03931 | 16.03961 | 16.04014 | 1.68 | 1.75 | 1.66 |
| fs_1v14_85c | 15.97613 | 15.97786 | 15.97688 | 12.58 | 12.51 | 12.53 |
| ss_1v14_m40c | 15.98966 | 15.98970 | 15.99121 | 3.47 | 3.77 | 3.53 |
| fs_1v26_85c, tf_short | 15.98404 | | 15.98477 | 10.74 | | 10.70 |

These come from `signoff sim signoff/stretcher.toml tf_sweep --corner CORNER --samples 0` (and tf_short) on copies of the project whose decks differ only in the step and tolerance. With a largest step of 250 ns and ngspice's own trtol, the factor moved by 0.081% at fs_1v14_85c and the INL by 0.77 ns, since T_st came out about 0.12 us short in seven of the ten frames, so the tighter truncation error is needed with the longer step. A tf_sweep run takes 32 s at fs_1v14_85c on one free core, against 47 s with a largest step of 100 ns. With the defaults, the extracted flip-flop missed the TF fall at fs_1v26_85c in the 0.5 us and 8 us frames, and at ff_1v26_85c it dropped TST while RESET_B was high, just as the comparator began to switch and the time step shrank. The 0.5, 1 and 8 us frames on the extracted row alone pass at reltol = 1e-4 and chgtol = 1e-16 at all 20 corners of the grid outside tt, in a study deck not kept in the project. tf_sweep, tf_short and overrange write their waveforms for `benches/frames.tcl`.

## Stretcher figures

These rows come from `signoff run signoff/stretcher.toml` on the extracted stretcher at all 21 corners, except where a row names fewer. The run that made them is the one inside `.ci/run` on a clean clone of 404f3e1 on two cores (`git clone . /tmp/x && cd /tmp/x && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`). The signoff run took 39 min 39 s of wall time and 78.3 CPU-min, with the equation model and the seven `[[fault]]` entries, and the whole CI run 46 min 55 s. The step of tf_sweep and tf_short was 100 ns until 2a6a0ff, and the same run on dc48b6d took 43 min 0 s and 84.6 CPU-min without the model and four of the faults.

| Row | Limit | Result |
|---|---|---|
| stretch_factor | 15.52 to 16.48 at every corner | 15.977 to 16.049 at ff_1v26_m40c |
| stretch_factor_tt | 15.52 to 16.48 at tt | 16.040 |
| stretch_factor_hot | every one of 40 samples 15.52 to 16.48 at fs_1v26_85c, on tf_short | 15.702 to 16.203 |
| inl | at most 250 ns | 12.5 ns at fs_1v14_85c |
| supply_current | at most 1.5 uA at tt | 0.361 uA |
| area | at most 40000 um² | 23281 um² |
| switch_overrange | at most 250 ns, the worst of five out-of-range schedules | 23.8 ns at fs_1v14_85c |
| switch_clamp_share | at most 0.1% | 0.0335% at fs_1v14_m40c |
| switch_clamp_level | at least 0.3 V at the ten 85 C corners | 0.323 V at ss_1v14_85c |
| comparator_recovery | at least 1 us | 8.205 us at sf_1v14_m40c |
| factor_spread | sigma/mean at most 1.333% with 40 samples at tt | 0.684%, and 0.622% with 500 samples (`make mc`) |
| model_agreement | at most 2% between equations (3) and (4) and ngspice | 0.229% at ff_1v26_85c, 0.146% at tt |
| tst_fall | at most 180 us | 163.4 us at ss_1v26_85c |
| tst_pulses | no frame without exactly one TST pulse | 0 at every corner |
| cmp_to_tst | at most 10 us | 0.025 us at ss_1v14_m40c |

A second draw of 40 samples at tt (`signoff sim signoff/stretcher.toml tf_sweep --corner tt --samples 40 --seed 31337`, at d8396cf, before the clamp bias was redrawn) gives factor_spread 0.660%, with factors from 15.836 to 16.305, and recovery margins from 8.08 us up. Before the precharge switches were redrawn the same draw gave 0.609% and one sample (313370014) with a recovery margin of 0.923 us, below the 1 us of comparator_recovery.

### Clamp bias

The first clamp bias was two nfet_01v8_lvt diodes in series from VSS, fed 12.5 nA, with the fingers (nfet_01v8_lvt) on their top. It was first drawn with W = 1 um, the fingers' own size, and the factor then read 14.59 at fs_1v14_m40c and 15.21 at ss_1v14_m40c. While a sink carries its current onto the capacitor, the main switch works as a cascode and holds the sink's drain at VDD less its gate voltage, about 0.52 V for the I_f cell at 1.14 V and -40 C. The clamp level sat only 60 mV below that, and by the exponential law of weak inversion (e to the power of -60 mV / 26 mV) the four clamp fingers supplied roughly a tenth of I_f from VDD. The I_st cell's four main switches carry a sixteenth of the I_f switch's current each, so its drain sat 70 mV higher and it lost far less. Widening the bias devices lowers the level in steps of n U_T ln W. On the extracted stretcher, from `signoff sim signoff/stretcher.toml tf_sweep overrange --samples 0` at six corners (tt, the two cold corners at 1.14 V and three fs and sf corners at 85 C), and for 1 um from a whole signoff run:

| Bias W | fs_1v14_m40c | ss_1v14_m40c | Worst overrange error |
|---|---|---|---|
| 1 um | 14.59 | 15.21 | 164.8 ns at fs_1v26_85c |
| 2 um | 15.705 | 15.796 | 178.0 ns at fs_1v26_85c |
| 3 um | 15.811 | 15.838 | 184.2 ns at sf_1v26_85c |
| 4 um | 15.839 | 15.849 | 203.5 ns at sf_1v26_85c |

A lower level leaves the I_f sink less drain voltage when V_f collapses, so the overrange error grows. The stretcher used 3 um. These figures were taken with the first precharge switches and PRE of 4 us.

A level taken from VSS moves against the drain over temperature: two gate voltages fall as the devices warm while the drain, VDD less the main switch's gate voltage, rises. With the 3 um bias, the level read 0.19 V at the hot sf corners, and a TF that fell 1 us before the next PRE left 263 ns of error at sf_1v26_85c (review of the built stretcher, R1). In a schematic study of the bias and one cell alone at 20 corners (not kept in the project), the same bias let the clamp take 0.39% of I_f at fs_1v14_m40c and 0.14% at ss_1v14_m40c, where the drain sat only 0.13 V above the level. The bias was therefore redrawn from a replica of the main switch (see Stretcher). In the same schematic study:

| Bias | Margin, drain less level | Level, hot | Largest clamp share |
|---|---|---|---|
| two lvt diodes of W = 3 um from VSS (the first build) | 0.13 to 0.61 V | 0.19 to 0.25 V | 0.39% at fs_1v14_m40c |
| replica lvt 0.84/0.35 at 12.5 nA as VCLAMP, lvt fingers | 0.27 to 0.45 V | 0.28 to 0.51 V, and 0.08 V cold at fs_1v14_m40c | 0.018% |
| replica regular 0.84/0.35, lvt diode, regular fingers | 0.12 to 0.17 V | 0.48 to 0.65 V | 2.6% at ss_1v14_85c |
| replica lvt 0.42/20 at 25 nA, lvt diode, regular fingers | 0.15 to 0.22 V | 0.42 to 0.58 V | 0.31% at fs_1v14_85c |
| replica regular 2 x 0.42/12 at 12.5 nA, lvt diode, regular fingers (built until review R4) | 0.22 to 0.29 V | 0.35 to 0.52 V | 0.032% |

The replica's threshold gap and its current density set the margin; a longer replica lowers the level and raises the margin by U_T ln of the length ratio. 2 x 12 um keeps the level above 0.3 V when hot with 48 mV to spare in the study (46 mV on the extracted cells), and 2 x 16 um would have left 33 mV.

That bias used regular threshold nfet_01v8 for its replica and for the clamp fingers, a device that the specification does not name, and its level rested on the gap between the regular and the low threshold (review R4). It was redrawn from nfet_01v8_lvt alone, with the gap taken from current density: the replica grew from 2 x 12 um to 2 x 20 um at 37.5 nA, so that its gate voltage stands further above the main switch's, and the diode on R became sixteen clamp-size fingers at 12.5 nA in all, so that the level sits n U_T ln 16 below VCLAMP's diode drop. The bias now draws 50 nA from VDD where it drew 25 nA, and supply_current reads 0.361 uA at tt in the run of Stretcher figures, against 0.335 uA before, within the 1.5 uA limit. The studies of the sizes tried on the way were run on a machine whose work folder was lost and are not cited here; the figures below are of the drawn cells only.

On the extracted cells, `benches/clamp.sp` gives, from `signoff sim signoff/stretcher.toml clamp` at all 21 corners (rows switch_clamp_share at every corner and switch_clamp_level at the 85 C corners; the full sign-off run reads the same bench):

| Corner | Level | Drain | Margin | Clamp's share of I_f | Corner | Level | Drain | Margin | Clamp's share of I_f |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.410 V | 0.660 V | 0.250 V | 0.0138% | | | | | |
| tt_1v14_m40c | 0.359 V | 0.553 V | 0.194 V | 0.0171% | tt_1v14_85c | 0.356 V | 0.649 V | 0.293 V | 0.0147% |
| tt_1v26_m40c | 0.461 V | 0.660 V | 0.199 V | 0.0135% | tt_1v26_85c | 0.457 V | 0.756 V | 0.299 V | 0.0123% |
| ss_1v14_m40c | 0.330 V | 0.524 V | 0.194 V | 0.0170% | ss_1v14_85c | 0.323 V | 0.620 V | 0.297 V | 0.0131% |
| ss_1v26_m40c | 0.432 V | 0.631 V | 0.199 V | 0.0135% | ss_1v26_85c | 0.424 V | 0.727 V | 0.302 V | 0.0111% |
| ff_1v14_m40c | 0.387 V | 0.582 V | 0.195 V | 0.0162% | ff_1v14_85c | 0.387 V | 0.677 V | 0.290 V | 0.0165% |
| ff_1v26_m40c | 0.490 V | 0.690 V | 0.200 V | 0.0128% | ff_1v26_85c | 0.488 V | 0.785 V | 0.296 V | 0.0134% |
| sf_1v14_m40c | 0.388 V | 0.596 V | 0.208 V | 0.0087% | sf_1v14_85c | 0.385 V | 0.687 V | 0.302 V | 0.0112% |
| sf_1v26_m40c | 0.490 V | 0.703 V | 0.213 V | 0.0069% | sf_1v26_85c | 0.486 V | 0.796 V | 0.310 V | 0.0089% |
| fs_1v14_m40c | 0.331 V | 0.511 V | 0.179 V | 0.0335% | fs_1v14_85c | 0.327 V | 0.608 V | 0.281 V | 0.0217% |
| fs_1v26_m40c | 0.433 V | 0.617 V | 0.184 V | 0.0266% | fs_1v26_85c | 0.429 V | 0.715 V | 0.286 V | 0.0184% |

The drain is the I_f cell's sink node with its capacitor node at VDD - 0.4 V, the level its sink node at rest with the clamp carrying all of I_f, and the margin the drain less the level. The largest share is 0.0335% at fs_1v14_m40c, against 0.1%, and the lowest hot level 0.323 V at ss_1v14_85c, against 0.3 V. The margin runs from 0.179 V (fs_1v14_m40c) to 0.310 V (sf_1v26_85c). It meets the architecture's 0.25 V at all ten 85 C corners and at tt (0.2502 V), and misses it at all ten -40 C corners, where it is 0.179 to 0.213 V. Both density terms, the replica's some 170 times over the main switch's and the 16 between a clamp finger and a diode finger, scale with U_T, so together they are about 100 mV smaller at -40 C than at 85 C. The margin is there to keep the clamp off in normal operation, and the share that it leaves is at most a third of the 0.1% row at every corner. A longer replica or a larger density ratio would raise the cold margin, but it raises the hot margin too, by half as much again, and the lowest hot level has only 23 mV to spare above 0.3 V, so the cold corners stay below 0.25 V with this bias.

Under mismatch the share spreads more. With 40 samples at fs_1v14_m40c (`signoff sim signoff/stretcher.toml clamp --corner fs_1v14_m40c --samples 40`) it reads 0.0140% to 0.1511% (sigma 0.026%), and two of the 40 samples exceed 0.1%: 0.1002% (sample 19) and 0.1511% (sample 39), with margins down to 0.154 V. At ss_1v14_85c (`signoff sim signoff/stretcher.toml clamp --corner ss_1v14_85c --samples 40`) the hot level reads 0.3106 to 0.3406 V, none below 0.3 V, and the share at most 0.0355%. The rows switch_clamp_share and switch_clamp_level are judged at the 21 corners without mismatch, and these samples are in no row; a share above 0.1% in a sample is a weakness of this bias, named here and in the closing note of the repair.

### Out-of-range frames

`benches/overrange.sp` runs T_f = 8, 8, 150, 8, 177, 8, 184, 8, 189.5, 8, 189.8 and 8 us: after the 150 us frame the next PRE ends TST, the 177 us TF falls 1 us before the next PRE, the 184 us TF falls 6 us into it, where PRE holds the flip-flop in reset, and the 189.5 and 189.8 us TFs fall 0.5 and 0.2 us before that PRE ends, so TF and PRE are both high while C_f is precharged (review R5). switch_overrange reads the worst of the five following 8 us frames against frame 1. From `signoff sim signoff/stretcher.toml overrange` at all 21 corners (4 min 20 s wall on six cores), the worst of each schedule is 14.8 ns after 150 us (ss_1v14_85c), 23.3 ns after 177 us, 23.8 ns after 184 us, 23.8 ns after 189.5 us and 23.8 ns after 189.8 us (all four at fs_1v14_85c), against 250 ns. Before EN_F was gated by PRE, the review measured 653 and 864 ns after the 189.5 and 189.8 us frames at sf_1v14_85c; now the two late schedules read within 0.13 ns of the 184 us one at every corner, since the I_f sink is off from PRE's rise whatever TF does. With the first clamp bias the first three schedules read, on copies of the sign-off's extracted decks at d8396cf at eight corners (not kept in the project), up to 48.7, 78.8 and 80.9 ns, all at ff_1v26_85c; with the regular threshold replica that followed, 15.2, 27.1 and 28.0 ns, all at fs_1v14_m40c.

At 1.14 V and -40 C the comparator's tail (100 nA) is also larger than its folding current (75 nA a side). While TF is high, B takes the whole tail, its folding node collapses onto the tail, and the tail follows V_f down, from 0.61 V to 0.43 V at fs_1v14_m40c, so the held V_st falls 24 mV through the gates of B and the load fingers. A trial comparator with nine folding units a side (112.5 nA) held the tail within 22 mV and V_st within 2.5 mV, yet the factor at the two cold corners did not change, so that change was not taken: it costs 93 nA and brings the trip spread from 1.82 to 2.51 mV (limit 3 mV).

Through an out-of-range frame the comparator's tail collapses (figures from `make overrange-split`, below): V_f rests at the clamp level, B takes the whole tail, and the tail node falls from its idle 0.60 to 0.84 V to between 0.03 V (ss_1v14_m40c) and 0.21 V (ff_1v26_85c). The held V_st follows it down through the gates of B and the load fingers, 87 mV at tt by the next PRE. During that PRE, V_st and then V_f stand above VDD, by at most 6.75 mV on V_st at sf_1v14_85c over the eight corners of the split (5.34 mV at tt, 6.89 mV at ss_1v14_85c in `signoff sim signoff/stretcher.toml overrange`). The cell bench of the precharge switches, which has no comparator, reads -0.14 mV on F. The cause is the comparator's input gates. As PRE lifts V_f by some 0.8 V, the tail climbs back, more slowly than V_f. It couples into V_st through about 104 um² of inverted gate (B's two fingers of 4.05 by 3.5 um and four load fingers of 5.44 by 3.5 um) and into V_f through 22 um² (A's two fingers of 3.1 by 3.5 um), and pushes both nodes up against the weak precharge switches, whose time constant is a few microseconds. This was checked in copies of the tt and ss_1v14_85c overrange decks that signoff wrote, cut to T_f = 8 and 189.5 us (not kept in the project). There the comparator's eight input gates were fed from ideal copies of V_f and V_st, so that no gate charge returned to the nodes. Past the first 0.5 us of PRE, V_st then stood at most 0.13 mV above VDD at tt (0.12 mV at ss_1v14_85c) and V_f 0.75 mV (0.67 mV), against 5.33 and 4.76 mV (6.89 and 6.01 mV) with the gates drawn. By the end of PRE the excess has decayed to 0.40 mV on V_st at tt and 1.85 mV at ss_1v14_85c, common to both nodes to within 0.13 mV, and the next frame's error stays within the figures above. To see whether the collapse moves the next frame, `make overrange-split` runs the overrange bench at eight corners (tt, fs_1v14_m40c, ss_1v14_m40c, ff_1v14_m40c, fs_1v26_85c, ff_1v26_85c, sf_1v14_85c and sf_1v26_85c) and `benches/overrange_split.tcl` splits the T_st error of each 8 us frame after an out-of-range one into the part that I_f's change explains (V_f's fall over TF against frame 1's), the part that I_st's change explains (V_st's slope against frame 1's), and the rest, which holds the comparator's share. The bench writes V_f, V_st and the tail node to `nodes.dat` for it. Its report, `doc/overrange_split.md`, holds all 40 rows; some of them:

| Corner | Schedule | Error | I_f | I_st | Rest | Tail's lowest |
|---|---|---|---|---|---|---|
| tt | 189.8 us | +20.91 ns | +30.38 ns | -16.22 ns | +6.75 ns | 0.087 V |
| fs_1v14_m40c | 184 us | +21.15 ns | +28.22 ns | -14.65 ns | +7.58 ns | 0.036 V |
| ss_1v14_m40c | 184 us | +4.36 ns | +26.50 ns | -11.37 ns | -10.77 ns | 0.030 V |
| fs_1v26_85c | 150 us | +12.27 ns | +15.35 ns | -16.33 ns | +13.24 ns | 0.124 V |
| ff_1v26_85c | 184 us | +21.09 ns | +30.70 ns | -19.33 ns | +9.72 ns | 0.211 V |
| sf_1v14_85c | 189.5 us | +21.95 ns | +35.21 ns | -19.45 ns | +6.19 ns | 0.126 V |

The shared mirror gate lifts both sinks, so the I_st part takes back about half of the I_f part. The rest stays within -10.8 to +13.2 ns over all five schedules at the eight corners, against the 250 ns limit, so the tail's collapse does not move the next frame by more than that, and the folding current was not changed. At tt the split agrees with a second reading by a separate study script, not kept in the project, which finds the edges and levels in the same logs on its own, to 0.05 ns (the target prints the comparison and fails past 0.15 ns, the study's rounding included). The target took 2 min 3 s on six cores.

The factor's shift was split at tt and at fs_1v26_85c by taking parts out of the extracted stretcher's netlist, one at a time, in copies of the tf_sweep deck that signoff wrote: every extracted capacitor on V_f and V_st, the trim capacitor, or the precharge switches' leakage (their gates driven to VDD + 0.5 V while PRE is low). Those decks are not kept in the project. The comparator's own share comes from its frame bench, and it holds its input gates and its inner wiring, which the wiring's share holds too.

| Part | tt | fs_1v26_85c |
|---|---|---|
| whole shift, from tf_sweep | +0.263% (16.042) | -0.048% (15.992) |
| trim capacitor on V_st | +1.185% | +1.116% |
| extracted wiring on V_f and V_st | -0.689% | -0.670% |
| precharge switches' leakage | -0.002% | -0.343% |
| the rest, by difference | -0.231% | -0.151% |
| comparator_factor_share, for comparison | -0.261% | -0.246% |

The wiring leaves V_st short of 1:4. Without the comparator's inner wiring (12.5 fF on in+, 23.7 fF on in-), V_f carries 61.5 fF and V_st 228.0 fF, 18 fF short of four times V_f's. The trim capacitor, 52 fF by the kit's MIM area, makes that up and takes up the comparator's share and the rest of the shift as measured before it was drawn: 15.768 (ss_1v14_m40c) to 15.848 (ff_1v26_m40c), midpoint -1.2% (`signoff sim signoff/stretcher.toml tf_sweep --samples 0` on the layout without it). With it the 21 corners read 15.975 to 16.052, midpoint +0.08%, and the lowest is 2.9% above its limit. Before the precharge switches were redrawn they read 15.670 (fs_1v26_85c) to 15.883 (sf_1v26_m40c), midpoint -1.4%.

tf_short runs T_f = 8, 0.5, 2 and 8 us, and its factor equals tf_sweep's within 0.039% at all 21 corners (tt_1v14_m40c) and 0.012% at fs_1v26_85c (`signoff sim signoff/stretcher.toml tf_sweep tf_short --samples 0`). With 40 samples at fs_1v26_85c (`signoff sim signoff/stretcher.toml tf_sweep tf_short --corner fs_1v26_85c --samples 40`) the two agree within 0.030% in every sample. tf_sweep there reads a mean of 16.005, a sigma/mean of 0.626% and 15.744 to 16.239, none outside the band, against 1.308% and 8 of 40 below 15.52 before. With seed 2027 tf_short reads 16.010, 0.499% and 15.845 to 16.189. At ff_1v26_85c, 40 samples of tf_sweep (`signoff sim signoff/stretcher.toml tf_sweep --corner ff_1v26_85c --samples 40`) read a mean of 16.048, a sigma/mean of 0.535% and 15.809 to 16.226.

Before the precharge switches were redrawn (at f6c89c1), the factor at tt was compared once with equation (4) of the reference paper, from the extracted node capacitances and the mirror's operating-point currents. A MIM unit is 1000 fF (2 fF/um² on 22.36 um square, the kit's nominal area and edge). C_f adds 57.7 fF of the stretcher's wiring (70.2 fF on V_f in the extracted netlist, less the comparator's own 12.5 fF), the comparator's input, 76.3 fF at tt (Comparator), and the I_f cell's 2.07 fF. C_st adds 218.6 fF of wiring, 299.2 fF of comparator input and four times 2.07 fF. The precharge switches' drain diffusion is left out. That gives C_st / C_f = 4525.7 / 1136.0 = 3.984, and with I_f / I_st = 4.0000 from row mirror_ratio, a factor of 15.94, against 15.868 from tf_sweep.

`signoff sim signoff/stretcher.toml tf_sweep overrange supply --corner tt --samples 0` prints the nominal figures, and `tclsh tests/run.tcl tests/test_stretcher.tcl` runs the three decks on ideal stand-ins: the sweep gives 16 and a pedestal of 4.8 us as equation (4) and the 15 mV offset predict, the swapped comparator gives no pulse in any frame with the figures still printed, and the supply bench reads 1.0125 uA for 1 uA through a resistor plus IBIAS.

### Supply ripple

`benches/ripple.sp` is the bench `ripple` of row supply_ripple, a stretch row that is printed and gates nothing. It puts a 100 mVpp, 2.5 kHz square wave on VDD (VDD ± 50 mV, edges of 100 ns) and drives PRE and TF as VDD times a logic pulse of 0 or 1, so their high level follows the supply as the logic that drives them would. The frames last 200 us, half a ripple period, so each frame holds one supply edge at the same phase, falling in even frames and rising in odd ones. PRE and TF keep the timing of the other frame benches. Each run is a completed conversion at T_f = 8 us followed by frames of 2, 2, 8 and 8 us, so each edge sense has a 2 us and an 8 us frame. The deck runs five transients in one ngspice process, with the edge at 6 us (inside PRE), 13 us (after PRE and before TF rises, design review finding 9), 70 us (on the ramp of the 8 us frames, after the TST of every 2 us frame has fallen) and 185 us (after the last TST fall), and then with the square wave altered to a flat 0 V as the reference. The 70 us phase is placed so that a step on the ramp moves only one point of each slope.

`benches/ripple.tcl` reads the five logs, `ripple_6us.dat` to `ripple_185us.dat` and `ripple_flat.dat`, with the procs of `benches/frames.tcl` and a frame of 200 us. You give it the folder, the phases and the scheduled T_f of each frame:

```
tclsh benches/ripple.tcl FOLDER 6,13,70,185 8 2 2 8 8
```

It compares each frame with the same frame of the reference and prints a line per frame and per slope, then its figures:

| Figure | Meaning |
|---|---|
| shift_PHASEus_SENSE_pct | slope of T_st against T_f over the frames of one edge sense at one phase, less the slope of the same frames of the reference, in per cent of the latter, signed |
| factor_shift_pct | the largest magnitude of those, which row supply_ripple holds to 1% |
| tst_shift_ns | the largest change of T_st in a single frame against the same frame of the reference, divided by 16 |
| missing_pulses | frames of all five runs without exactly one TST pulse |

A note names the phase that drops the supply between the end of PRE and the TF fall. If the reference's slope for one edge sense is not positive, that sense's shifts read 1e6, with a note. A run fails with exit code 1 and no figure when a log is missing or garbled (as in Frame post-processing), when T_f does not match the schedule, when a log's supply does not hold exactly one edge per frame at its phase with the frame's sense or does not swing 100 mV within 1 mV, when the reference's supply moves by more than 1 mV or sits more than 1 mV from the ripple's mid level, and when the phases or the schedule cannot be read.

From `signoff sim signoff/stretcher.toml ripple --corner tt,ss_1v14_m40c,ff_1v14_85c -j 2` at 22717e6, with reference factors of 16.035 at tt, 15.979 at ss_1v14_m40c and 16.024 at ff_1v14_85c:

| Phase | Edge | tt | ss_1v14_m40c | ff_1v14_85c |
|---|---|---|---|---|
| 6 us | rising | +0.2916% | +0.5136% | +0.2359% |
| 6 us | falling | -0.2997% | -0.4885% | -0.2386% |
| 13 us | rising | +0.2839% | +0.4668% | +0.3426% |
| 13 us | falling | -0.2640% | -0.3993% | -1.0022% |
| 70 us | rising | -0.8134% | -1.1052% | -0.5448% |
| 70 us | falling | +0.8636% | +1.1579% | +0.7009% |
| 185 us | rising | -0.2221% | -0.3469% | -0.1736% |
| 185 us | falling | +0.2124% | +0.3689% | +0.1712% |
| factor_shift_pct | | 0.8636% | 1.1579% | 1.0022% |
| tst_shift_ns | | 51.09 ns | 78.75 ns | 123.47 ns |

factor_shift_pct is the shift of the slope between the 2 us and 8 us frames. Under a falling edge the T_st shift grows with T_f below 2 us, which this slope leaves out. Over the specified T_f range of 0.5 to 8 us the factor therefore shifts further than the table shows, and the row fails by more at ff_1v14_85c and fs_1v14_85c.

No frame lost its pulse. The row is met at tt and missed at ss_1v14_m40c and ff_1v14_85c. A rising-edge frame at 185 us converts wholly at VDD - 50 mV, since its edge comes after its TST fall and the falling edge came 200 us before, so that row is the factor's sensitivity to a static supply step, about 4.3% per volt at tt. The 8 us frames carry it (-13.5 ns at the input at tt) while the 2 us frames move by less than 0.5 ns. An edge at 6 us also moves the level of the whole conversion, and the precharge has 6 us left to follow it. At 70 us the 8 us frames convert partly at each level and take the step on their ramp, while the 2 us frames have ended: -48.7 and +51.1 ns at tt, -78.7 and +77.9 ns at ss_1v14_m40c, which gives the largest shift at those two corners. In earlier runs at tt, not kept in the project, an edge at 40 us, on the ramps of both T_f, read -0.385% and +0.413%, and one at 100 us -0.725% and +0.775%.

The case of finding 9 is the falling edge at 13 us at ff_1v14_85c: -1.0022%, against -4.6% in the review's stand-in. Its 2 us and 8 us frames read -63.2 and -123.5 ns at the input, where the rising edge at the same phase reads -10.0 and +10.5 ns. A scratch run at ff_1v14_85c, not kept in the project, shows V_f and V_st 96 mV above VDD just after the drop. The same case reads -0.264% at tt and -0.399% at ss_1v14_m40c. A precharge level that does not follow a supply drop is left to the design and to the gate doubler of release 2.

`make corners` runs the bench at all 21 corners and writes `doc/corners.md`, with the jitter of the 15 corners that CI leaves out. The slope between the 2 us and 8 us frames shifts by more than 1% at 9 of the 21 corners. Its worst at the bench's four phases is finding 9's falling edge at 13 us at fs_1v14_85c, -2.475% (327 ns in its 8 us frame), and -2.419% at fs_1v26_85c, where the fast PMOS of the precharge switches conducts most in reverse. Over the specified T_f range of 0.5 to 8 us the factor shifts further there. The row stays on `signoff/pending` as todo:supply_ripple.

Against a largest step of 10 ns with ngspice's trtol, factor_shift_pct at ff_1v14_85c moved from 1.0068% to 1.0022% and tst_shift_ns from 123.86 to 123.47 ns, and no single shift by more than 0.005 points. One corner takes 98 to 111 s on one core (`taskset -c 6 signoff sim signoff/stretcher.toml ripple --corner tt -j 1` reads 1 min 46 s), about 20 s for each of the five transients, so the three corners add about 5 CPU-minutes to the signoff run. The run at 10 ns took 12 min 26 s.

`tclsh tests/run.tcl tests/test_ripple.tcl` checks the script on logs that `tests/cases/ripple_logs.tcl` writes under `build/tests/ripple`, with phases of 13 and 70 us. Adding 0.96 us to the rising-edge 8 us frame must read +1% on that sense and 0 on the other, and 60 ns, and adding it to the rising-edge 2 us frame -1%. Shifts of 0.961 and 0.959 us read 1.0010% and 0.9990%, the worst is picked with the larger shift in either sense and in either phase, a shift common to both frames of a sense reads in tst_shift_ns alone, and frame 0 is not fitted. Every refusal above has a case. The deck itself runs on two stand-ins of ideal parts (`tests/cases/stretcher_ripple.spice`): the plain one reads no shift beyond the 250 ns time step, and one whose I_st follows VDD reads +4.23% and -3.91% at 185 us, within one time step of the +4.35% and -4.00% that 1.2 / 1.15 and 1.2 / 1.25 give by hand.

### Equation model

`model/stretcher_model.tcl` is the command bench `model` of row model_agreement. At each corner it computes the factor from equations (3) and (4) of the reference paper, I_f C_st / (C_f I_st), and compares it with a two-point transient of the same extracted netlist.

- C_f and C_st are the total capacitance on V_f and V_st in `$SIGNOFF_NETLIST`: every cap_mim_m3_1 unit on the node, from the kit's area and edge terms at the corner (read from the parameters_cap file that `$SIGNOFF_HEADER` includes), and every extracted capacitor with one terminal on the node, a coupling to any other net counted whole. The gate and junction capacitance of the devices on the nodes is not in the netlist and is left out.
- I_f and I_st come from two operating points of a copy of the netlist whose V_f and V_st are ports, held at VDD - 0.2 V by sources, with PRE low: one with TF and TST high, so that both cells steer their sinks onto the nodes, and one with both low. Each current is the change of its node's current between the two. The precharge switches' leakage therefore stays out, as it enters both nodes in proportion to their capacitance and cancels in a conversion. The first form took the node currents of the first operating point alone, and read 4.7% at fs_1v14_85c and fs_1v26_85c, where each switch leaks about 0.16 nA.
- The transient runs frames of T_f = 2 and 8 us with tf_sweep's frame timing and step, and its slope comes from the procs of `benches/frames.tcl`. No completed conversion precedes them: the 2 us frame straight after the operating point read T_st within 1.5 ns of the same frame after a conversion at tt, ff_1v26_85c and ss_1v14_m40c.

It prints i_f_na, i_st_na, c_f_ff, c_st_ff, factor_model, factor_sim, error_signed_pct and error_pct, the magnitude that the row judges. In the CI run above the model reads C_f = 1073.9 fF and C_st = 4311.4 fF at every corner, and the error is -0.146% at tt (16.0115 against 16.0349, I_f = 50.231 nA, I_st = 12.595 nA) and at most 0.229% in magnitude, at ff_1v26_85c (16.0065 against 16.0433). The model reads low at 17 of the 21 corners. Its I_f / I_st is 3.988 at tt, against 4.000 from the mirror bench, whose outputs sit at one drain voltage, and C_st / C_f is 4.0146. The error has not been split into its parts.

### Monte Carlo of the factor

`make mc` runs 500 samples of tf_sweep at tt (`signoff sim signoff/stretcher.toml tf_sweep --corner tt --samples 500`, seeds 1 to 500, so the first 40 are those of row factor_spread) and writes `doc/mc.md` with `benches/mc_report.tcl`. The report gives the mean, sigma, sigma/mean with its 95% interval (that of sigma from the chi-square distribution, divided by the mean), the least and greatest factor, the samples outside 16 within 3% and a table of the histogram. `benches/mc_plot.py` draws the histogram into `build/mc/histogram.png` with matplotlib 3.9.2, which the target installs from PyPI into a venv under `build/`. The target takes MC_JOBS cores (all by default) and is not part of CI.

The run of 2a6a0ff (tf_sweep as in the CI run above) took 74 min of wall time on four cores (`taskset -c 4-7 make mc MC_JOBS=4`). Its 500 factors have a mean of 16.0386 and a sigma/mean of 0.622%, with a 95% interval of 0.586% to 0.663%, against the limit of 1.333% and the design's 1.1%. They range from 15.729 to 16.334, none outside 16 within 3%. The first 40 seeds give 0.684% in row factor_spread. The sigma/mean that the report computes equals the figure that signoff prints for factor_spread over the same 500 samples (0.00622164), a second computation from the same factors, and `tests/test_mc_report.tcl` compares the report with a hand calculation.

### Jitter

`benches/jitter.tcl` is the command bench `jitter` of row jitter. It writes a copy of the deck around `$SIGNOFF_NETLIST` with noise sources on the nets that carry them, runs 51 frames at T_f = 8 us with the sweep's frame timing, and prints the sample rms of T_st over the 50 frames after the first, divided by 16, as jitter_ns. The block stays as drawn: every source is an element of the bench that names a net of the instance.

| Source | Net | Density from |
|---|---|---|
| comparator, input-referred | xcmp_xb, the drain of the pair's INN side | `benches/comparator_noise.sp`, times its transconductance to that drain |
| diode of the mirror | IBIAS | `benches/mirror_noise.sp`, the noise at the gate referred to the diode's current |
| I_st sink, its own | sinkst | `benches/mirror_noise.sp`, the output noise less the diode's share |
| I_f sink, its own | sinkf | as I_st |
| kT/C of C_f and C_st | vf, vst | the extracted capacitance of each node and the corner's temperature |

The diode's noise therefore enters once, at the diode, and reaches both sinks through the mirror as drawn. Each density is fitted as white plus flicker over f at 100 Hz, 1, 10 and 100 kHz. The white part is a seeded trrandom source of sigma sqrt(S / (2 ts)) with ts = 2 us. The flicker part is four more trrandom sources, each through an RC pole at 100 Hz, 1, 10 or 100 kHz, weighted so that the poles add up to the flicker density within 11% from 100 Hz to 100 kHz. A transconductance turns each into a current on its net. The comparator's bandwidth is its own. The sample-and-hold source carries the density within 12% up to 100 kHz, the comparator's decision bandwidth on the ramp, and within 3% up to 50 kHz. kT/C enters as a charge drawn once a frame and pushed onto each node in the 1 us after the PRE fall. `make noise-sources` runs the comparator, comparator_noise and mirror_noise benches at all 21 corners and writes the table `benches/noise_sources.txt` with `benches/noise_sources.tcl`. The table is committed, and the bench reads its corner's rows. The comparator_noise bench prints the transconductance for it (gm_us, 1.431 uS at tt), and mirror_noise the diode's density and each sink's own density.

Two traps of ngspice 45 shaped the sources. A trrandom current source with a delay stays at 0, so every source is a voltage source. A breakpoint of a source a rounding error away from an edge of PRE, TF or the kT/C pulse stops ngspice with a time step too small, so the sources change 0.75 us past each 2 us, at least 0.24 us from every such edge, the kT/C draws fall inside PRE, and the bench refuses a table whose step would bring a breakpoint within 0.1 us of an edge. The draws also differ between ngspice's compatibility modes, so a run outside `signoff sim` reads another realization. The deck takes the sweep's tolerances and step (reltol = 1e-4, chgtol = 1e-16, trtol = 2, a largest step of 250 ns). With ngspice's own trtol, T_st came out about 0.2 us short in some frames at the cold corners, as in the sweep, and ss_1v14_m40c read 7.52 ns against 4.69 ns with trtol 2.

With the header's seed 1, in the signoff run of `.ci/run` on a clean clone of 1501beb on two cores:

| Corner | Jitter (ns) | Hand calculation (ns) |
|---|---|---|
| tt | 5.076 | 5.382 |
| tt_1v14_85c | 5.394 | 5.734 |
| ss_1v14_85c | 5.342 | 5.698 |
| ff_1v26_85c | 5.449 | 5.764 |
| sf_1v14_85c | 5.415 | 5.737 |
| fs_1v26_85c | 5.402 | 5.726 |

The limit is 20 ns. At the 15 corners that CI leaves out, `make corners` reads 4.52 to 4.63 ns at -40 C and 5.32 to 5.47 ns at 85 C, at most 5.474 ns at ff_1v14_85c (`doc/corners.md`). `make jitter-checks` reruns the bench at tt with every source at zero, with the comparator's sources alone, without the flicker parts, without the sink and diode sources and with seed 2027, and at ff_1v26_85c with and without the sink and diode sources, and writes `doc/jitter.md` with `benches/noise_report.tcl`. It fails when the floor reaches 1 ns or when the bench and the hand calculation differ by more than 30%. The hand calculation that the bench prints (hand_ns) adds kT/C, each sink's own density through its window (8 us and 128 us), the diode's density through the gate's pole into both windows (16 times in power on I_f, and taken as unrelated in the two, which is the budget's view), and the comparator's density over 1 / (2 t_d), where t_d is the comparator bench's delay on the ramp. mirror_noise prints the gate's pole for it (gate_pole_khz, 3.93 kHz at tt). A first form left the diode out and read 4.49 ns at tt, 15% under the bench. The diode's share is 0.138 mV at tt, next to 0.161 mV for the I_f sink's own noise, 0.092 mV for I_st's, 0.069 mV for the comparator's and 0.069 mV for kT/C. In the run of `doc/jitter.md` at tt, the floor reads 0.0005 ns and the comparator's sources alone 1.713 ns (1.474 ns by hand). The bench without the flicker parts reads 5.082 ns, 0.006 ns above the bench with them, where the hand calculation expects the flicker to add 0.27 ns in quadrature, a change of 0.07 ns that one draw of 50 frames cannot resolve. The flicker parts alone read 0.310 ns against those 0.272 ns. Without the sink and diode sources the bench reads 2.246 ns, and 2.527 ns at ff_1v26_85c against 5.449 ns with them. Seed 2027 reads 4.361 ns against 5.076 ns with seed 1, a spread that an rms over 50 frames (about 10%) allows.

The step was checked once at tt. The same deck, written by the bench with a largest step of 10 ns and run under signoff's ngspice settings, read 5.0725 ns against 5.0760 ns from the bench, and its T_st of the 50 frames differ from the bench's by at most 0.44 ns at the input (0.36 ns rms). It took 25 min 49 s on one core. The source step of 2 us was taken to keep CI within its hour. In that CI run the signoff run took 59 min 6 s of wall time and 112 CPU-min on two cores, with `make jitter-checks` and `make corners` running on the machine's other six cores, and the whole `.ci/run` 59 min 14 s. With a step of 1 us a jitter run took about a quarter more CPU, and the bench read 5.318 ns at tt with another draw of the same densities (against 5.306 ns at a largest step of 10 ns); a draw of other numbers cannot be compared frame by frame, and the two readings differ by what two draws of 50 frames allow. The sample-and-hold of 2 us keeps the densities within 12% up to 100 kHz, where the 1 us step kept them within 3%.

## Guard ring check

`make ringcheck` runs `checks/ring_check.py` (KLayout Python) on every built GDS with the cells that the Makefile names for it in `RINGED_<cell>`, and `make test` runs it too. For every placement of a named cell it prints one line. A placement passes when a tap loop holds all of the cell's diffusion, poly and MIM, when li1 and metal 1 cover that whole loop, and when the diffusion keeps at least 0.27 um from it. A GDS with no `RINGED_` entry fails, so a new cell cannot go unchecked.

## Figures

These come from `signoff run signoff/stretcher.toml` on the extracted layout, and from `signoff sim signoff/stretcher.toml BENCH --corner tt --samples 300` for the larger samples.

| Row | Limit | Result |
|---|---|---|
| mirror_ratio | 3.96 to 4.04 at every corner, outputs at VDD - 0.4 V to VDD | 4.0000 at every corner (worst 3.9999999962 at tt_1v14_85c) |
| mirror_spread | sigma/mean at most 0.8% with 40 samples | 0.704% with 40 samples, 0.596% with 300 |
| pair_offset | 12 to 18 mV (15 mV within 20%) at every corner and at common modes VDD - 0.45, VDD - 0.2 and VDD - 0.025 V | 12.816 mV at ff_1v14_m40c (VDD - 0.45 V) to 17.187 mV at ss_1v14_85c (VDD - 0.025 V) |
| pair_offset_spread | sigma at most 2.5 mV with 40 samples | 1.858 mV with 40 samples, 1.701 mV with 300 |
| cap_ratio | C_st / C_f from 3.988 to 4.012 at every corner | 3.99916 at every corner |
| cap_spread | sigma/mean at most 0.03% with 40 samples | 0.0236% with 40 samples, 0.0227% with 300 |
| switch_injection | spread of the opening step at most 2 mV over VDD - 0.4 V to VDD | 0.0591 mV at sf_1v14_85c |
| switch_leakage | at most 5 pA at ff_1v26_85c | 2.04 pA |

The sizing script predicts 0.593% for the ratio's sigma/mean from gm/Id = 16.3 /V and the kit's mismatch coefficient, which the 300-sample run matches. The kit's MIM mismatch gives 0.0235% for the capacitor ratio by formula, and the pair's threshold mismatch 1.56 mV. The 300-sample run of the pair reads above that formula, which counts threshold mismatch alone.

The pair's gates are large: at tt and VDD - 0.2 V, Cgg is 79.8 fF for A and 100.9 fF for B (the case pair_cgg_ratio of `tclsh tests/run.tcl tests/test_pair.tcl` prints them). V_st must therefore carry about 218 fF of dummy gate beside B to keep the node loading at 1:4, and the comparator's pair carries it as load fingers (see Comparator). hm_switch carries 2.07 fF on CAP with the cell off (`signoff sim signoff/stretcher.toml switch_leakage --corner tt`). The clamp's level comes from `hm_clamp_bias` (see Stretcher), and `signoff sim signoff/stretcher.toml clamp --corner tt` prints it with the I_f cell. `benches/overrange_mirror.sp` keeps the earlier study of the mirror alone, without the clamp: 654 to 802 ns of error over the corners.

## Planted faults

`tests/faults/ring_spacing.patch` draws every guard ring 0.15 um closer to its devices than its checked spacing. Both the ring check (`[[fault]]` ring_spacing_ring_check) and signoff's drc (`[[fault]]` ring_spacing_drc) catch it. In the patched copy, `signoff run signoff/stretcher.toml` finds 48 errors of rule difftap.3 (diffusion to tap spacing) in hm_comparator.

`tests/faults/clamp_regular.patch` draws the clamp bias's upper replica device as nfet_01v8 in the schematic and the layout together, so the cell still extracts and matches. `[[fault]]` clamp_regular_device_set requires `make check-devices` in the patched copy to print that nfet_01v8 is outside the device set; the checker refuses it four times there, in the schematic and the extracted netlist of hm_clamp_bias and of the stretcher. Before the factor faults were planted, `signoff run signoff/stretcher.toml --only faults` caught the three faults of that time in 43 s.

The factor has three planted faults. Signoff simulates the netlist extracted from the layout, so each changes the layout, and `make layouts netlists` (or `make layouts`) rebuilds the copy.

| Patch | Change | Entry | Caught by | Figure under the fault |
|---|---|---|---|---|
| `mirror_doubled.patch` | the stretcher's mirror gets a second I_st unit, in the schematic (XS2 beside XS on SINKST) and the layout (ST 2) | mirror_doubled | spec:stretch_factor_tt | factor 8.029 |
| `pair_swapped.patch` | INP and INN of the comparator come from the other gate bars of its input pair, and the load fingers follow INN's old bar, in the schematic and the layout | pair_swapped | spec:stretch_factor_tt | factor -11.39 |
| `cst_unit_open.patch` | the lower C_st unit of the array is drawn as a dummy, in the layout alone | cst_unit_open_lvs | lvs of hm_cap_array | C_st 1973.1 um² in the schematic against 1479.9 um² in the layout |
| | | cst_unit_open_factor | spec:stretch_factor_tt | factor 12.445 |

Signoff simulates the layout of the opened unit even though it no longer matches its schematic. Under the swapped pair CMP rises once V_f falls below V_st by the offset. No TST pulse comes in frame 0 and in the frames of 3 us and up, and at the TF fall of the 3 us frame CMP is already high, which holds the flip-flop in reset. In the 0.5 us frame TST rises and runs until the next PRE ends it, and in the 1 and 2 us frames it lasts 2.5 and 0.7 us. The fit of these T_st gives a slope of -11.39, which the row fails with a number, and `benches/frames.tcl` prints every figure with exit code 0 (missing_pulses 7, inl_ns 1e6). In the CI run above all seven `[[fault]]` entries were caught, in 110 s. A fault judged by a spec row needs the clean spec results of the same run: `signoff run signoff/stretcher.toml --only faults` starts a whole clean spec run on one core for them instead, which passed signoff's 60-minute limit on two cores and left the three factor entries in error, so run `--only spec,faults` (2682 s on two cores, all seven caught).

## Frame post-processing

`benches/frames.tcl` reads the log that a frame bench writes with ngspice's `wrdata` under `wr_singlescale` and `wr_vecnames`: a header of five names starting with `time`, then one row per time point with the time in s and v(vdd), v(tf), v(tst) and v(xdut.cmp) in V. You give it the mode, the log and the scheduled T_f of each frame in us:

```
tclsh benches/frames.tcl sweep frames.dat 8 0.5 1 2 3 4 5 6 7 8
tclsh benches/frames.tcl overrange frames.dat 8 8 150 8 177 8 184 8
```

Frame k runs from k times 192 us to (k + 1) times 192 us. The script integrates v(tf) / v(vdd) over the whole frame as T_f and v(tst) / v(vdd) from 4 us to the frame end as T_st (the flip-flop is held in reset while PRE is high, so a TST pulse that starts inside the 12 us of PRE is counted too), by the trapezoid rule on the log's own points, and takes every crossing at half of the supply read at that time. A TF pulse still high at its frame's end belongs to the frame in which it rose: the time it stays above half of the supply in the next frame is added to its own frame's T_f, taken off the next one's, and named in a note. In overrange, frame 1 is the reference and must be in range (T_f up to 8 us); every frame after it with a longer T_f must be followed by a frame of frame 1's T_f, whose T_st is compared with frame 1's. A measured T_f more than 50 ns from the schedule means that the log belongs to another schedule, and the run fails. It prints one line per frame, such as `frame 3: tf_us 2.0000 tst_us 37.0000 pulses 1 fall_us 45.0000`, with the number of TST pulses in the window and the last TST fall from the frame's start, and then its figures as `name = number`:

| Figure | Mode | Meaning |
|---|---|---|
| factor, pedestal_us | sweep | slope and intercept of the least-squares line of T_st against T_f over frames 1 onwards |
| inl_ns | sweep | largest residual from that line divided by the slope, or 1e6 with a note when the slope is not positive |
| tst_fall_us | sweep | latest TST fall from its frame's start |
| missing_pulses | both | frames without exactly one TST pulse, all of them in a sweep and those with T_f up to 8 us in overrange |
| recovery_margin_us | sweep | time from CMP's last fall to frame 1's TF fall, negative by the time CMP still needs to fall |
| cmp_to_tst_us | sweep | largest delay from a CMP rise to the next TST fall, or 1e6 with a note when no frame has both; a TST fall up to 0.1 us before the CMP rise counts as its reset, with no delay |
| tst_error_ns | overrange | the largest, over the out-of-range frames, of the next frame's T_st less frame 1's, in magnitude, over the factor of 16; each is also printed as `frame N: error_ns E after T_f T us` |

The NOR gate that resets the flip-flop trips below half of the supply. At sf_1v26_85c, with the precharge switches of L = 20 um, TST fell 2 ns before CMP reached half of the supply in every frame, and cmp_to_tst_us read 1e6 until such a fall was taken as the reset.

Frame 0 of a sweep is a completed conversion that prepares frame 1, so it counts in missing_pulses but not in the fit. A TST that is still high at its frame's end is followed into the next frame's PRE, and fall_us reads its fall there, or the end of the log, so a clipped pulse reads late rather than as no fall. A frame without a TST pulse reads T_st = 0, a valid figure, and the run still prints its figures with exit code 0. A missing or garbled log fails instead, with exit code 1, a message on stderr and no figure. These are refused:

- a missing, unreadable or empty file
- a header that is not five names starting with `time`, or a row that is not five plain numbers
- time that decreases, or a supply that is not positive
- a log that starts more than 1 ns after 0 or ends more than 1 ns before the last scheduled frame ends
- a T_f that is not a positive number, or that the log does not match, TF pulses after the last scheduled frame included
- fewer than 3 frames for sweep or 2 for overrange, a sweep whose fitted frames share one T_f, and an overrange whose frame 1 is out of range, which has no out-of-range frame after frame 1, or which has one that is not followed by a frame of frame 1's T_f

ngspice can write two rows at one time stamp at a breakpoint, so equal consecutive times are read. A zero-width step adds nothing to an integral, and a value read at that time comes from the later row. The frame benches print twelve digits, because at wrdata's default of eight, time points less than 10 ps apart print as one time.

`tclsh tests/run.tcl tests/test_frames.tcl` checks it on the logs that `tests/cases/frames_make.tcl` writes, and on one that ngspice writes itself. `benches/overrange_split.tcl` sources it as a library, reads the overrange bench's `nodes.dat` beside `frames.dat`, and splits each out-of-range schedule's error (see Out-of-range frames); `tclsh tests/run.tcl tests/test_overrange_split.tcl` checks it on the logs that `tests/cases/overrange_split_make.tcl` writes.

## Tests

`tclsh tests/run.tcl` runs every `tests/test_*.tcl` and ends with `N passed, N failed`. A case named in `tests/misses` is reported as a listed miss and does not fail the run.

`tests/test_devices.tcl` checks the device set of every cell that `signoff/stretcher.toml` names, so you must run `make` first. It extracts the cells with `signoff extract` and runs `checks/device_set.tcl` on the schematic netlist (`build/xschem/CELL.spice`) and on the extracted one (`build/extracted/CELL.spice`) of each. The checker refuses every kit device other than nfet_01v8_lvt and pfet_01v8_lvt with L of at least 0.35 um, nfet_03v3_nvt with L from 0.5 to 0.9 um and cap_mim_m3_1, every standard cell outside sky130_fd_sc_hd, a missing netlist and any line that it cannot read, and it prints each refusal with its file and line. Instances of the project's own subcircuits are followed into the netlists checked. Magic's netlist is flat, so the transistors of the standard cells appear in it as kit devices outside the set. They pass only as far as the standard cells of the schematic given with `--schematic` account for them by model, W and L. `make check-devices` extracts the layouts and runs the checker on both netlists of every configured cell, and it exits non-zero on any refusal. Every configured cell passes. The fault `clamp_regular_device_set` of `signoff run` applies `tests/faults/clamp_regular.patch`, a deliberate test bug that draws the clamp bias's upper replica device as nfet_01v8 in the schematic and the layout, to a copy of the project and requires `make check-devices` there to print that nfet_01v8 is outside the device set.

`tests/test_model.tcl` checks `model/stretcher_model.tcl`: the factor of 16 from 50 nA, 12.5 nA, 1 pF and 4 pF, errors just past and just inside 2% on both sides, one MIM unit by hand (999.94 fF), the kit's MIM terms at the nominal and the high capacitor corner, and the sums of V_f and V_st on a hand-written netlist (`tests/cases/model_nodes.spice`) with MIM units, couplings on both nodes and one between them. A missing node, a garbled netlist, a missing netlist or header, a capacitor hidden in a subcircuit, a live process draw of the MIM terms and a failing, garbled or silent ngspice each stop the command with no figure. Two runs of the whole command on ideal stand-ins (`tests/cases/model_standin.spice`, and `model_standin_leak.spice` with 1 nA per pF leaking into both nodes) read I_f = 50 nA, I_st = 12.5 nA and a factor of 16.8 from the model, and within 0.2% of it from their transients.

`tests/test_noise_sources.tcl` checks `benches/noise_sources.tcl` on the figure lines of the tt noise runs (`tests/cases/noise`). The fit must return white and flicker parts of 4e-27 and 8e-24 from their own sum at the four frequencies, fall back to white alone or flicker alone where the other part would be negative, and refuse a zero density. A white source of 2e-26 A²/Hz at a step of 1 us must read 1e-10 A, four times the density must double it, and the flicker poles must follow flicker over f within 12% from 100 Hz to 100 kHz. From the logs, the comparator's white source must read 2.1946e-10 A, the density scaled by 2 and by 2.02 must scale it by exactly that, and the diode's row must carry the gate's pole. A missing corner, a garbled number, a figure printed twice, a step of 0 and a garbled or missing table fail.

`tests/test_jitter.tcl` checks `benches/jitter.tcl` without running the stretcher. Five frames whose T_st move by 0, 1.6, -1.6 and 0 us after the first must read 81.650 ns (the sample rms, sqrt(5.12 / 3) us, over 16). A first frame 2 us off must read 0, and a frame without a pulse, a log of another schedule and a missing log fail. The hand calculation is checked term by term for white densities against kT/C, S T / 2 over C² and the comparator's S / (2 t_d), the diode's share with and without the gate's pole, and its refusal of a diode without a pole. Every mode must write the same 20 trrandom sources, with the floor all at 0, the comparator's alone, and no flicker pole in the white mode. A source on a missing net, an unknown mode, a seed of 0, a missing environment and a corner outside the table fail.

`tests/test_noise_report.tcl` checks `benches/noise_report.tcl` on run logs that `tests/cases/noise_report_make.tcl` writes under `tests/cases/noise_report`. The shares in quadrature must match a hand calculation, a floor of 1.01 ns fails and one of 0.99 ns passes, and a bench reading 6.55 or 3.45 ns against a hand calculation of 5 ns fails where 6.45 and 3.55 ns pass. In the corner report the worst jitter and the worst factor shift are picked in either order, 20.01 ns reads not met and 1.001% past 1%, and both fail the target, where 19.99 ns and 0.999% pass. A missing run and a garbled or nan figure fail.

`tests/test_mc_report.tcl` checks `benches/mc_report.tcl` on sample folders that it writes under `build/tests/mc`. Five factors of 16, 16.1, 15.9, 16.2 and 15.8 must give a sigma/mean of 0.98821% and a 95% interval of 0.592071% to 2.83968%, from the chi-square quantiles of 4 degrees of freedom by hand, in either order. Factors of 15.51 and 16.49 count outside the band and 15.52 and 16.48 inside, and an interval whose upper end is just above or below 1.333% is reported as such. A missing sample, one that prints no factor, a garbled or nan factor, more samples than named, equal samples and a count below 3 fail.
