# hausmag

hausmag is a library of matched layout primitives for SkyWater SKY130, written as Magic Tcl generators: a guard ring, a ratioed current mirror, and in coming steps an interdigitated input pair, a common-centroid MIM array and a switched current cell. The first block built from it is the time stretcher of a differential capacitance readout for a pair of thin-membrane biosensors. It follows section III of "Differential Capacitance-to-Digital Converter Utilizing Time-Domain Manipulation of Intermediate Signals", scaled to a 1.2 V supply.

The stretcher discharges C_f = 1 pF with I_f = 50 nA for the fine interval T_f, then discharges C_st = 4 pF with I_st = 12.5 nA until a comparator sees V_st pass the held V_f. TST is high for 16 T_f plus a constant pedestal, so a slow counter at 62.5 kHz reads T_f with a fine LSB of 1 us. The sinks are units of one nfet_01v8_lvt mirror, so the factor depends on the mirror ratio and the capacitor ratio alone.

The stretcher itself is not laid out yet. It has no schematic and no layout, and neither have its comparator, its precharge switches or its digital row. The configuration lists each of them at the files that its build will write, so signoff's drc, lvs and pex report them as missing, and `signoff/pending` carries a row for each. Only the primitive test cells in the table below have passed drc, lvs and pex.

## Getting started

You need these tools on PATH: Magic, Netgen, KLayout, xschem, ngspice, OpenVAF, tclsh with tcllib, and `signoff`, the project's sign-off command. The sky130A kit must lie under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` installs the Debian packages that the build uses (make, Tcl, tcllib, GNU time, rsync) at pinned versions and checks for the rest.

Two commands do all the set-up on a fresh machine:

```
make        # builds every layout, netlist and view into build/ and prints the nominal figures
make test   # runs the project's tests, then signoff run signoff/stretcher.toml
```

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that fails stands on `signoff/pending`, which lists every row, cell and fault of the specification that is not met or not built yet.

The specification names CACE for the datasheet runs. It is served by PyPI (cace 2.13.0) and comes with the datasheet; until then the ngspice decks under `benches/` do the same runs through `signoff sim`.

## Layout

| Folder | Contents |
|---|---|
| `hausmag/` | the primitive generators, one per file, in the namespace `hausmag` |
| `sizing/` | the sizing script of equation (4) |
| `xschem/` | schematics and symbols, netlisted by `xschem/netlist.sh` |
| `layout/` | Magic scripts that build each cell |
| `benches/` | ngspice decks that signoff runs on the extracted netlists |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table |
| `tests/` | the test runner, `cases/` written here, `fixtures/` taken from elsewhere, `faults/` patches |

## Generators

Each generator runs inside Magic with the sky130A tech loaded, takes `-key value` options, checks every option before it draws, and leaves no cell behind when it refuses. It returns a dict with the cell name, its bounding box and a dict of ports with their metal 1 boxes, in um.

| Generator | Draws | Main options |
|---|---|---|
| `hausmag::guard_ring` | a closed ring of tap, local interconnect and metal 1 around a box | `-cell`, `-box`, `-kind ptap` or `ntap`, `-width` (at least 0.41 um), `-spacing` (at least 0.27 um, the kit's diffusion to tap rule), `-net` |
| `hausmag::mirror` | a ratioed nfet_01v8_lvt mirror of series stacks, one row per unit, dummies at both ends, inside a ptap ring | `-cell`, `-w`, `-l`, `-series`, `-units {IBIAS 1 ST 1 F 4}`, `-diode`, `-dummies`, `-spacing` |

The mirror places the rows common-centroid for the outputs (for the stretcher, D R F F S F F D from bottom to top), routes sources to the ring on local interconnect, and brings drains and gates to vertical metal 1 bars on the right, which carry the port labels.

## Test cells

| Cell | Contents | Area |
|---|---|---|
| `hm_mirror` | the stretcher's mirror: diode, one I_st unit, four I_f units, two dummies; each unit seven devices of W = 2 um, L = 20 um in series | 3731 um² |

The area is the figure of `signoff run signoff/stretcher.toml`. The mirror exceeds the architecture's area estimate of 2,500 um² because each unit carries 280 um² of gate to meet the Monte Carlo margin.

## Figures

These come from `signoff run signoff/stretcher.toml` on the extracted layout, and from `signoff sim signoff/stretcher.toml mirror --samples 300` for the larger sample.

| Row | Limit | Result |
|---|---|---|
| mirror_ratio | 3.96 to 4.04 at every corner, outputs at VDD - 0.4 V to VDD | 4.0000 at every corner (worst 3.9999999962 at tt_1v14_85c) |
| mirror_spread | sigma/mean at most 0.8% with 40 samples | 0.704% with 40 samples, 0.596% with 300 |
| switch_overrange | at most 250 ns | 654 to 802 ns, open until the switched cell clamps the sink |

The sizing script predicts 0.593% for the ratio's sigma/mean from gm/Id = 16.3 /V and the kit's mismatch coefficient, which the 300-sample run matches.

## Tests

`tclsh tests/run.tcl` runs every `tests/test_*.tcl` and ends with `N passed, N failed`. A case named in `tests/misses` is reported as a listed miss and does not fail the run.
