# otter_ncl user guide

otter_ncl is a library of NULL Convention Logic threshold gates with hysteresis for SKY130, built and checked
with otter-lint. A THmn gate asserts its output when at least m of its n inputs are asserted, and the output
then stays asserted until every input is deasserted. In a weighted gate (THmnWw) input A counts w times
("Design of a Logic Element for Implementing an Asynchronous FPGA", S. C. Smith, 2007, section 2.2). Parts
built from the library rest in the NULL state, with every input low, so the figure that the library minimises
is leakage at NULL.

## Row and sites

Every cell is placed in a dense row 2.38 um high (seven met1 tracks of 0.34 um) on the library's own site.
A gate that does not route in one row is drawn two rows high on a second site.

| item | value |
|---|---|
| site | `otter7t`, 0.46 um by 2.38 um, CLASS CORE, SYMMETRY Y |
| two-row site | `otter7t2`, 0.46 um by 4.76 um, CLASS CORE, SYMMETRY Y, at most 12 sites wide |
| rails | met1, 0.48 um wide, VGND centred on y = 0 and VPWR on y = 2.38; a two-row cell has VGND on y = 4.76 as well |
| met1 tracks | horizontal at y = 0.17 + 0.34 k, tracks 1 to 5 inside each row |
| li1 pin tracks | vertical at x = 0.23 + 0.46 k |
| nwell | from y = 1.19 to 2.57 across the whole width; from 1.19 to 3.57 in a two-row cell |
| implants | nsdm below and psdm above y = 1.19, across the whole width |
| hvtp | over every pfet, across the whole width |
| transistors | 0.36 um wide, 0.15 um long, or 0.16 to 0.17 um long where the device is an nfet off at NULL |
| taps | only in `otter_ncl__tap_1`, with every diffusion within 15 um of a tap of its well |

Each value is kept once in `library/template.toml`, with the kit rule that bounds it. The layout generator,
the LEF writer and the checks all read that file, and `otter_lint.template` refuses a value past its bound.
The file also holds the vertical stack of a one-row gate (2.258 um of the 2.38 um row) and of a two-row gate
(4.516 um of 4.76 um), and the loader refuses a stack that does not fit its site.

The upper half of a two-row cell is the lower half mirrored about the VPWR rail, so the pfets of both halves
sit in one nwell under that rail and VGND runs along the bottom and top edges. The width limit of 12 sites
comes from the block. With taps every 7 um, an OpenROAD probe found 12 sites free in both rows of the first
and last row pairs of a block, and 13 inside. In a floorplan, give `otter7t2` as an additional site beside
`otter7t`, so that its rows exist only where the bottom rail is VGND. With `otter7t` alone the probe's placer
put two of six two-row cells with VPWR at their bottom edge (finding R12 of the design review).
`build/lef/otter_ncl_sites.lef` holds both sites.

Transistors narrower than 0.42 um are `sky130_fd_pr__special_nfet_01v8` and
`sky130_fd_pr__special_pfet_01v8_hvt`, because Magic extracts them under those names and the plain `nfet_01v8`
has no model below that width. The schematics name them the same way. Every device is 0.36 um wide, because
the rows hold no more diffusion than that. The gate length is chosen device by device by the leakage study
(`doc/leakage.md`). Each nfet that is off at NULL is 0.16 or 0.17 um long, and every other device 0.15 um. The
generator draws any length from 0.15 to 0.17 um in whole 0.01 um on the 0.46 um gate pitch, and refuses
others. The special devices' model bins end at 0.18 um, but ngspice in the HSPICE mode that signoff runs
finds no bin at exactly 0.18 um, so 0.17 um is the longest length that the library uses.

## Cells

| cell | inputs | output | supplies | site |
|---|---|---|---|---|
| `otter_ncl__th22_1` | A, B | X | VPWR, VGND, VPB, VNB | `otter7t` |
| `otter_ncl__th23_1` | A, B, C | X | VPWR, VGND, VPB, VNB | `otter7t` |
| `otter_ncl__th34w2_1` | A (weight 2), B, C, D | X | VPWR, VGND, VPB, VNB | `otter7t2` |
| `otter_ncl__tap_1` | none | none | VPWR, VGND, VPB, VNB | `otter7t` |
| `otter_ncl__fill_1` | none | none | VPWR, VGND, VPB, VNB | `otter7t` |

| cell | X is asserted when | X is deasserted when | form | transistors |
|---|---|---|---|---|
| `otter_ncl__th22_1` | A and B are high | all inputs are low | four networks | 12 |
| `otter_ncl__th23_1` | two of A, B, C are high | all inputs are low | complementary | 18 |
| `otter_ncl__th34w2_1` | A and one of B, C, D are high, or B, C and D are high | all inputs are low | complementary | 22 |

VPWR and VGND are the met1 rails. VPB is labelled on nwell and VNB on pwell, and both are LEF pins on those
layers, so a cell without taps still extracts with four supply ports. The tap cell ties VPB to VPWR and VNB to
VGND for the cells around it. The two VGND rails of a two-row cell are one port, which the block's rails join.

The fill cell is one site wide and carries the row's rails, nwell, implants and hvtp with no device, so that an
empty site between two cells is clean (its LEF class is CORE SPACER). Without it the kit's DRC deck finds
nwell.1, nwell.2a, hvtp.1 and hvtp.2 errors in the gaps, because every cell draws nwell 0.19 um past its sides
and hvtp to its top edge.

Each signal pin of the LEF carries an antenna figure measured on the drawn cell. An input carries
ANTENNAGATEAREA, the poly over diffusion of every gate on its net, and an output carries ANTENNADIFFAREA, the
contacted diffusion of its net between the poly lines. The LEF also gives the cell's mcon cuts, in the pins and
in OBS, because the router otherwise puts its own contact on a pin 0.06 um from one of them (ct.2).

| cell | A | B | C | D | X |
|---|---|---|---|---|---|
| `otter_ncl__th22_1` | 0.2304 | 0.2304 | | | 0.216 |
| `otter_ncl__th23_1` | 0.2304 | 0.2304 | 0.2304 | | 0.216 |
| `otter_ncl__th34w2_1` | 0.2304 | 0.2304 | 0.2304 | 0.2268 | 0.216 |

The figures are in um2, gate area for the inputs and diffusion area for X, as written in `views/lef/`, which
signoff's `rebuilt` check held equal to the LEF built in the CI run at 1ce5e13. X also reaches the gates of the
hold devices inside the cell, which the LEF leaves out, as the kit's LEF does for its outputs.

Each cell family has a folder under `library/cells/` (for example `library/cells/th22/`). It contains
`definition.json` with the description and ports, a schematic for each drive (`otter_ncl__th22_1.spice`), a
recipe for the generator (`otter_ncl__th22_1.toml`) and the family's Verilog model (`otter_ncl__th22.v`), a
user-defined primitive with the gate's table. The schematic is the source of the cell. The generator takes
its devices, sizes and nets, places them in the column order that the recipe gives, and routes the cell on li1
and met1, so the layout always follows the schematic and LVS checks the generator. The GDS and LEF are written
to `build/gds/` and `build/lef/` and are never committed.

## Threshold gate circuit

Every gate is a static CMOS circuit. An inner node (`xb` in the schematics) is pulled low by an nfet network
and high by a pfet network, and an output inverter drives X from it. The nfet network conducts exactly when
the set condition holds, or when X is high and any input is high. The pfet network conducts exactly in the
other states, so `xb` is always driven and never fought. Two forms of the networks are used.

In the four-network form (TH22) each network is built apart.

| network | devices | conducts when | effect |
|---|---|---|---|
| set | nfets from `xb` to VGND | the threshold is met | pulls `xb` low, so X rises |
| hold1 | nfet gated by X, in series with one nfet for each input in parallel | X is high and any input is high | keeps `xb` low while the gate holds DATA |
| reset | pfets in series from VPWR to `xb`, one for each input | every input is low | pulls `xb` high, so X falls |
| hold0 | pfet gated by X, in series with the complement of the set network | X is low and the threshold is not met | keeps `xb` high while the gate holds NULL |
| output inverter | one nfet and one pfet | | drives X from `xb` |

In TH22 the set network is A and B in series, and hold0 is the pfet gated by X in series with A and B in
parallel.

In the complementary form the nfet network is factored so that set and hold1 share devices, and the pfet
network is its exact series-parallel dual. TH23 and TH34w2 take this form. The nfet network of TH23 is
"two of A, B, C and X", (A+B)(C+X) + AB + CX, which equals the set condition AB + BC + CA when X is low and
A+B+C when X is high.

| part of TH23 | devices | between |
|---|---|---|
| (A+B)(C+X) | `MNPC`, `MNPX` in parallel, then `MNPA`, `MNPB` in parallel | `xb`, `n1`, VGND |
| AB | `MNSB`, `MNSA` in series | `xb`, VGND |
| CX | `MNSC`, `MNSX` in series | `xb`, VGND |
| A'+B' | `MPPA`, `MPPB` in parallel | VPWR, `m1` |
| A'B' + C'X' | `MPSB`, `MPSA` in series, beside `MPSC`, `MPSX` in series | `m1`, `m2` |
| C'+X' | `MPPC`, `MPPX` in parallel | `m2`, `xb` |
| output inverter | `MNO`, `MPO` | `xb`, X |

The nfet network of TH34w2 is (A+X)(B+C+D) + AX + BCD, which equals the set condition A(B+C+D) + BCD when X
is low and A+B+C+D when X is high.

| part of TH34w2 | devices | between |
|---|---|---|
| (A+X)(B+C+D) | `MNPA`, `MNPX` in parallel, then `MNPB`, `MNPC`, `MNPD` in parallel | `xb`, `n1`, VGND |
| AX | `MNSA`, `MNSX` in series | `xb`, VGND |
| BCD | `MNSB`, `MNSC`, `MNSD` in series | `xb`, VGND |
| B'+C'+D' | `MPPB`, `MPPC`, `MPPD` in parallel | VPWR, `m1` |
| A'X' + B'C'D' | `MPSA`, `MPSX` in series, beside `MPSD`, `MPSC`, `MPSB` in series | `m1`, `m2` |
| A'+X' | `MPPA`, `MPPX` in parallel | `m2`, `xb` |
| output inverter | `MNO`, `MPO` | `xb`, X |

When every input is low, `xb` of TH34w2 is pulled high through five pfets in series (`MPPB`, `MPSD`, `MPSC`,
`MPSB`, `MPPA` or an equivalent path), and `xb` of TH23 through four (`MPPA`, `MPSB`, `MPSA`, `MPPC` or an
equivalent path), against three in a four-network reset of TH23, so the NULL wave is slower through these
gates.

The order of the series parts of a pull-up sets how the fall of X depends on what came before it. While the
last input is still high and the others are low, X holds `xb` low, and every pull-up node that an on pfet joins
to `xb`, with the off part of the pull-up above it, sinks toward `xb` for hundreds of nanoseconds. `xb` must
charge those nodes back when the last input falls, so the fall is slower the longer the wait. The part that the
last input turns off should therefore lie next to `xb`, but it differs from input to input: in TH34w2 it is
A'+X' when A is last and A'X' + B'C'D' when B, C or D is last, and in TH23 it is A'B' + C'X' when A or B is
last and C'+X' when C is last. TH34w2 puts A'+X' next to `xb`, so nothing hangs on `xb` when A, the weighted
input, falls last, and `m2` with the nodes of the B'C'D' stack below the last input hang when B, C or D falls
last. TH23 keeps C'+X' next to `xb`, so `m2` hangs when A or B falls last. The fall tables hold the slowest of
these cases (see "Arcs"). The leakage study (`doc/leakage.md`) chose each gate's form by its measured NULL leakage, delay and
area.

At NULL, X is low and `xb` is high. Leakage then flows through the off pfet of the output inverter and through
every nfet path from `xb` to VGND.

## Two-row cells

TH34w2 does not route in one row in either form. The two poly contact levels fill the channel between the
nfet and pfet rows, so every horizontal wire of a one-row cell runs on the five inner met1 tracks, and the
column orders tried for TH34w2 needed six to nine nets across one cut. TH34w2 is therefore drawn on
`otter7t2`, 9 sites (4.14 um) wide.

| half | nfet row | pfet row |
|---|---|---|
| lower (y = 0 to 2.38) | (A+X)(B+C+D) | A'+X' and the B'C'D' stack of A'X' + B'C'D' |
| upper (y = 2.38 to 4.76, mirrored) | AX, BCD and `MNO` | the A'X' stack of A'X' + B'C'D', B'+C'+D' and `MPO` |

The gate columns of X, A, B, C and D lie at the same x in both halves, and each runs as one poly line through
both halves, so the inputs and the fed-back X need no wire across the middle rail. `m1`, `m2` and `xb` join
the two halves across the VPWR rail on li1. li1 can cross only at a column where the pfet rows of both halves
hold no contact of another net, so each half has a space column at the same place.

The order was chosen by a search run on 2026-12-20 with the generator's own placer and router. It kept the
nfet parts (A+X)(B+C+D) and AX with BCD in different halves, gave each half one of the pfet parts
(B'+C'+D')(A'+X') and A'X' + B'C'D', put the output inverter in either half, and took every pair of row orders
whose five gate columns line up. None of the 10 such orders without a space column routed, because `xb` had
no place to cross the middle rail. With one space column at the same place in both halves, 28 of 40 orders
routed, every one at 9 sites. A second search, on the same day and with the same placer and router, kept
the gate columns in the order X, A, B, C, D in both halves and the output inverter at the end of the upper
half, and put the space column at each of the four inner places. All four were legal placements, and three
routed. The recipe takes the one whose nfet drains on `xb` share their diffusion in pairs (`MNPX` with
`MNPA`, and `MNSA` with `MNSB`), with the space column between the C and D columns. On 2026-12-21 the pull-up
was put in its present order, with A'+X' next to `xb`: the pfets moved between the halves, each pfet row kept
its gate columns, and the nfet rows did not change, and the cell routed at 9 sites on the first try. `xb` sits at VPWR at NULL,
so each of its nfet drains leaks into the substrate, and this order cut TH34w2's NULL leakage at ss 100 C by
22 %, from 7.96 to 6.17 pW with every device at L 0.15 um (`doc/leakage.md`). Neither search script is kept
in the project.
Orders whose gate columns do not line up were not searched, because each input whose columns differ would
need a crossing of its own. The complementary form needs 11 gate columns against 13 for the four networks,
which would need at least 7 columns in one half and so also 9 sites, with four more transistors. TH34w2
therefore takes the complementary form. The four-network form was never drawn in two rows, so its leakage has
not been measured (`doc/leakage.md` gives the reasoning that stands in).

## Layout generator

The generator reads the row's rules from `library/template.toml`, so every length it draws is given there once,
with the kit rule that bounds it. The routed layers' widths, spacings and areas, and the mcon's size and
enclosures, come from the kit's technology LEF that the template names (`otter_lint/layout/rules.py`), and
the generator stops when the template's track pitch or offset differs from the technology LEF's. It therefore
needs `PDK_ROOT`. The met1 tracks of a row are those of the technology LEF that clear the rails by
`track_clearance` (y = 0.51 to 1.87 um), and the router's li1 levels are the two contact rows and the three
inner met1 tracks. The pin access check reads the same tracks. A cell is drawn in gate columns on the li1 pin tracks (x = 0.23 + 0.46 k um),
each holding one nfet and one pfet under a shared poly line, with the diffusion contacts between them on the
site edges. Each poly line has one contact in the channel between the rows, on a low or a high level, and
neighbouring columns alternate levels because two pads side by side would break poly.2. Rail nodes are strapped
on li1 to an mcon on their rail.

The recipe gives the column order of both rows:

```
cell = "otter_ncl__th22_1"
nfet = ["MNHB", "MNSB", "MNSA", "-", "MNHX", "MNHA", "MNO"]
pfet = ["MPHB", "MPRB", "MPRA", "-", "MPHX", "MPHA", "MPO"]
```

A two-row recipe names the site and gives the rows of each half in the tables `[lower]` and `[upper]`:

```
cell = "otter_ncl__th34w2_1"
site = "otter7t2"

[lower]
nfet = ["MNPX", "MNPA", "MNPB", "MNPC", "-", "MNPD", "-"]
pfet = ["MPPX", "MPPA", "MPSB", "MPSC", "-", "MPSD", "-"]

[upper]
nfet = ["MNSX", "MNSA", "MNSB", "MNSC", "-", "MNSD", "MNO"]
pfet = ["MPSX", "MPSA", "MPPB", "MPPC", "-", "MPPD", "MPO"]
```

| entry | meaning |
|---|---|
| device name | a device of the schematic; the two devices of one column must have the same gate net |
| `"-"` | no device in this row here; the diffusion goes on, so the nodes on both sides are one node |
| `"-"` in both rows | a space column with no poly, where a li1 strap can cross from one row to the other |
| `"\|"` in both rows | a diffusion break, two gate columns wide |
| `first_level` | `"L"` or `"H"`, the poly contact level of the first column (the generator tries the other too) |
| `pins` | optional, `{A = 2}` puts a pin on a given column |
| `site` | `"otter7t2"` for a two-row cell, whose rows are then given in `[lower]` and `[upper]` |

`first_level` and `pins` go in the table of their half in a two-row recipe. Neighbouring devices of a row must
share a node, so each row is an Euler path through its devices. A node gets a diffusion contact unless it
joins only the two devices that abut on it. The inner node `xb` crosses from the nfet row to the pfet row at a
space column that has `xb` on both sides in both rows, and X crosses at the right-hand margin, so X must be the
last node of both rows.

The placer draws a two-row cell as two one-row cells, the upper one mirrored about the middle rail, on a frame
with three rails, one nwell, hvtp and psdm band across the middle, and an nsdm band at each edge. Where a
column of each half has a pfet gated by the same net at the same x, one poly line runs through both halves. No
two-row cell may be wider than the template's 12 sites.

The router wires each cell on li1 and met1 inside the cell by negotiation: every net is routed as a
shortest-path tree on a grid of half-site columns and five levels in each row, each grid piece drawn as its
real rectangle, and pieces that come closer to another net than the kit's spacing cost more each round until
no two nets clash. In a two-row cell the two sets of levels form one grid, and only li1 joins them under the
middle rail. Each input and output also keeps one place where an mcon on a met1 track lands on its li1 pad
clear of other nets, and the pin is drawn there. The generator stops with the cell and net named, and writes
no file, when a recipe names a device that is not in the schematic, when two devices can't abut, when a
two-row cell is too wide, or when a net can't be routed. It checks its own li1, met1 and mcon widths,
spacings, areas and grid before it writes.

Build one cell with `.venv/bin/otter-lint layout otter_ncl__th22_1`. Without cell names it builds every cell
that has a recipe, and it fails when it finds no recipe at all, or a schematic with no recipe whose family has
no `spec:cell` row in `signoff/pending`.

## Routed block

The first routed block, `fa` in `block/fa/fa.v`, is a dual-rail NCL full adder between two registers of TH22
gates. Each input and output is a pair of rails. Rail 0 high is DATA0, rail 1 high is DATA1, and both low is
NULL. The carry rails are TH23 gates, and each sum rail is a TH34w2 gate whose weighted input A is the carry
rail of the other value. The registers have no reset, and each takes its acknowledge from a block port.

| port | direction | meaning |
|---|---|---|
| `a0`, `a1`, `b0`, `b1`, `ci0`, `ci1` | input | the operands and the carry in, dual rail |
| `kia` | input | the input register's acknowledge, high for request-for-DATA and low for request-for-NULL |
| `kib` | input | the output register's acknowledge, in the same sense |
| `s0`, `s1`, `co0`, `co1` | output | the sum and the carry out, dual rail, from the output register |

| instances | cell | function |
|---|---|---|
| `reg_a0` to `reg_ci1` (6) | `otter_ncl__th22_1` | input register, each rail with `kia` |
| `carry_0`, `carry_1` | `otter_ncl__th23_1` | carry rails, two of the three rails of one value |
| `sum_0`, `sum_1` | `otter_ncl__th34w2_1` | sum rails, with the other value's carry rail as A |
| `reg_s0` to `reg_co1` (4) | `otter_ncl__th22_1` | output register, each rail with `kib` |

OpenROAD builds the block with one Tcl script a stage in `block/fa/flow/`, from the repository root, after
`make layout`. The settings are in `block/fa/flow/config.tcl`. `make block` runs every stage, streams the GDS
and runs the testbench on the routed netlist. `make block-route` and the other stage targets run one stage
from the database of the stage before, so you can rerun a stage after changing its script. Each stage prints its wall and core time, and each stage stops
the run when it fails.

| stage | script | does | stops when |
|---|---|---|---|
| `block-floorplan` | `1_floorplan.tcl` | reads the technology LEF, both sites and the cells' LEF, floorplans on `otter7t` with `otter7t2` as an additional site, makes the tracks from the technology LEF and places the pins on met2 and met3 | a read or link fails |
| `block-tapcell` | `2_tapcell.tcl` | places `otter_ncl__tap_1` every 7 um | |
| `block-pdn` | `3_pdn.tcl` | connects VPWR and VPB to VPWR and VGND and VNB to VGND, and builds met1 rails, met4 and met5 straps, and pins on met5 | |
| `block-place` | `4_place.tcl` | global and detailed placement, `check_placement`, and `check_power_grid` on VPWR and VGND | a cell is illegal or a supply pin misses the grid |
| `block-fill` | `5_fill.tcl` | fills every empty site with `otter_ncl__fill_1` | a cell is illegal |
| `block-route` | `6_route.tcl` | global and detailed route on met1 to met5, with seed 42 and two threads, then `check_antennas` | a violation, an unrouted net or an antenna fault is left |
| `block-final` | `7_final.tcl` | writes `7_final.odb`, `.def` and `.v`, and prints the core, the utilisation and the instances | |
| `block-planted` | `tests/cases/fa_two_row_on_vpwr.tcl` | moves a TH34w2 one row up, onto a VPWR edge, and runs the supply check | the check passes the moved cell |
| `block-stream` | `block/fa/stream.py` | reads the DEF with the LEF and `block/fa/layers.map`, swaps each cell's abstract for its GDS and writes `7_final.gds` | a file or a cell's LEF or GDS is missing |
| `block-sim` | `otter-lint block-sim` | runs `block/fa/fa_tb.v` on `7_final.v` in Icarus Verilog | the result line is not `fa_tb: PASS 8 of 8 operations` |

Every file is written to `build/block/fa/`, and none is committed. The tap distance is 7 um, not the 14 um
that the tap reach of 15 um would suggest, because this OpenROAD puts the first tap of a row at one or two
distances from its start. signoff's `routed` check reads `7_final.odb` and `7_final.gds`, and its DRC (Magic
and the kit's KLayout deck) and LVS judge the block. It does not judge the block's antennas, timing or
density. The antenna check is the flow's `check_antennas`, which reads the figures of the cells' LEF, and the
block has no timing constraint, because its handshake does not depend on delay.

OpenROAD 26Q2 made `otter7t2` rows over the same row pairs with `-additional_sites` left out of the floorplan,
so a run without it would not show the fault of finding R12. The planted stage moves the cell there with
`setLocation` instead, and `check_power_grid` stops it with PSM-0069 on VPWR.

### Testbench

`block/fa/fa_tb.v` is the environment of the block. Every gate starts at x. The testbench holds `kia` and
`kib` at request-for-NULL with every input NULL until the input register and the four outputs read 0, and only
then closes the loop. After that a source and a sink run side by side.

| part | acts on | does |
|---|---|---|
| source | the input register's completion, read from the nets `ra0` to `rci1` | puts DATA on one input pair a step when the register reads NULL, and NULL one pair a step when it reads DATA |
| `kia` | the output register's completion | falls when both output pairs hold DATA and rises when all four outputs are low, a quarter step later |
| sink | the outputs | holds `kib` for 5 steps, during which the outputs must not move, then asks for DATA, checks the sum and carry against A + B + Ci, holds again and asks for NULL |
| register check | every rail of both registers | twice a step, requires each register output to equal TH22 of its input and its acknowledge, with hysteresis |

All 8 operations go through DATA and NULL. An x or z on an output after the first NULL wave, a pair with both
rails high, a wrong result, a register rail that does not follow its TH22 function, or a phase that takes more
than 50 steps of 1 ns fails the run. The source may put the next DATA while the output register still holds the
last result, as an NCL source does, so both registers must hold. Run it on any netlist of the block:

```
.venv/bin/otter-lint block-sim build/block/fa/7_final.v
```

The netlist must keep the net names `ra0` to `rci1`, `sum0`, `sum1`, `carry0` and `carry1` of `fa.v`, which
OpenROAD's routed netlist does. The planted faults are listed in `tests/cases/fa_planted.toml`, each as lines
of `fa.v` and their replacement. `tests/test_block_sim.py` writes each netlist, runs the testbench on it and
requires it to fail.

| case | fault | first failure |
|---|---|---|
| `fa_swapped_sum` | sum rails crossed at the output register | register check |
| `fa_swapped_sum_gate` | outputs of the two TH34w2 gates crossed | wrong sum at operation 1 |
| `fa_gate_left_out` | TH23 `carry_1` left out | the first NULL wave leaves x |
| `fa_ack_swapped` | `reg_co1` on `kia` | register check |
| `fa_output_register_bypassed` | `reg_s0` replaced by a wire | register check |
| `fa_input_register_bypassed` | `reg_b1` replaced by a wire | register check |
| `fa_input_ack_swapped` | `reg_a0` on `kib` | register check |

The cell models have no delay, so the testbench does not show hazards or timing, and it drives the input pairs
in one order only (A, then B, then Ci).

## Sign-off

The library is signed off by the installed `signoff` command, configured in `signoff/otter_ncl.toml` (kind
`cells`, kit `sky130`). CI rebuilds every cell from source and runs it whole, from the repository root:

```
signoff run signoff/otter_ncl.toml
```

CI fails when signoff fails. A whole run takes minutes, so start it in the background when you run it
yourself. `--only` runs some checks while you work, and ends with SIGNOFF PARTIAL. The last line of the output
is the verdict.

| verdict | meaning |
|---|---|
| SIGNOFF PASS | every check passed, or had nothing to judge and says why |
| SIGNOFF OPEN | everything that failed is on the open-items list |
| SIGNOFF PARTIAL | `--only` left checks out |
| SIGNOFF FAIL | a check failed that is not on the open-items list |
| SIGNOFF ERROR | the configuration can't be read |

Only SIGNOFF PASS is signed off. The figures and items of the last run are in
`build/signoff/otter_ncl/report.json`, which is not committed.

signoff judges the two-row cell like the others. Its `drc` places TH34w2 between taps in both rows, and its
`abutment` places it in rows 4.76 um high beside itself and beside one-row cells stacked two high.

`signoff extract signoff/otter_ncl.toml otter_ncl__th22_1` writes the extracted netlist
`build/extracted/otter_ncl__th22_1.spice` in seconds. The benches, the characteriser and the leakage study
simulate this netlist. ngspice's gmin is set once, to 1e-18, in `[spice] options` of `signoff/otter_ncl.toml`. signoff uses it
in its own runs and hands it to the benches, and the leakage study reads it from there. The default of 1e-12
would add 1.8 pA at each junction at 1.8 V, more than a whole cell leaks at 25 C, and 1e-15 still adds half as
much again to a gate's NULL leakage at tt 25 C (`doc/leakage.md`).

The benches and the leakage study run ngspice through one package, `otter_lint/spice/`. Its runner starts
each session in the HSPICE mode of signoff's own runs with one thread, and fails the session when ngspice
exits non-zero, prints an error, falls back to a transient operating point, or prints a value twice, garbled
or not at all. When ngspice names an error only by its line, the message also quotes the lines after it,
where ngspice gives the cause, such as "could not find a valid modelname". Its corner table holds the corners
of `signoff/otter_ncl.limits.toml` and one more, tt 100 C at 1.8 V, at which the study also picks its
lengths. That corner is kept out of the signoff files, because signoff would then judge every check there.
The gates' weights, thresholds and kit counterparts come from each cell's `definition.json`, read by
`otter_lint/gates.py`, so when you add a gate you write these facts once.

## QA checks

A library can pass DRC and LVS cell by cell and still fail in a block, because a router or a placer reads
its LEF and abuts its cells. The QA checks hold the views and edges that a block depends on. signoff holds
most of them, and otter-lint adds what signoff does not.

| check | by | holds |
|---|---|---|
| abutment | signoff `abutment` | every pair of row cells, normal and mirrored, clean in the kit's DRC |
| LEF against GDS | signoff `lef` | pins on their labelled shapes, size a whole number of sites, all metal under a pin or OBS |
| GDS grid on drawn layers | signoff `drc` | the kit's KLayout deck, whose off-grid rules cover the drawn layers only |
| tap reach | signoff `drc` and `routed` | each row cell between taps, and LU.2 and LU.3 (15 um) in Magic's rules on the block |
| grid | otter-lint | every LEF coordinate, and every GDS vertex and text origin on the layers that the deck does not hold to the grid, on the manufacturing grid of the technology LEF |
| wells | otter-lint | nwell over the whole nwell band at both side edges, and a tap cell that ties both wells |
| pin access | otter-lint | every signal pin on li1 has an access point where a router can drop an mcon via; on otter_ncl, one of them holds a whole mcon cut on an li1 pin track |

### Running the checks

Each otter-lint check is a pytest module in `otter_lint/qa/` (`grid.py`, `wells.py`, `pin_access.py`), and `otter-lint check`
runs them on one library. It prints a line for each cell and site as it goes, and a line starting with
`FINDING` for each finding. It exits 0 only when every check passed on every cell.

```
.venv/bin/otter-lint check                                   # otter_ncl, from build/
.venv/bin/otter-lint check wells                             # one check
.venv/bin/otter-lint check --library sky130_fd_sc_hd         # a library of the kit
```

| option | meaning | default |
|---|---|---|
| `CHECK ...` | `grid`, `wells`, `pin_access` | all three |
| `--library NAME` | `otter_ncl`, or a library under `$PDK_ROOT/KIT/libs.ref/` | `otter_ncl` |
| `--kit KIT` | the kit under `$PDK_ROOT` | `sky130A`, from `library/template.toml` |
| `--build DIR` | the folder that holds otter_ncl's `gds/` and `lef/` | `build` |
| `--tap CELL` | the library's tap cell | the template's, or `sky130_fd_sc_hd__tapvpwrvgnd_1` |

For otter_ncl the checks read `build/lef/CELL.lef`, `build/gds/CELL.gds` and `build/lef/otter_ncl_sites.lef`
of every cell that has a recipe, so run `make layout` first. For a kit library NAME they read
`lef/NAME.lef`, `gds/NAME.gds` and `techlef/NAME__nom.tlef` under its folder. The manufacturing grid always
comes from the technology LEF, and the list of layers that the kit's deck holds to the grid from the deck that
`kit.drc_deck` in `library/template.toml` names (`sky130A_mr.drc`). To check a library of your own, lay it out
in the same way under a folder that you name as `PDK_ROOT` (that folder must also hold `KIT/libs.tech/`, deck
included), and give its tap cell with `--tap`. A kit that is not installed (for example `--kit nokit`), a
library that is not there, and a missing or garbled LEF, GDS, technology LEF or deck stop the command with a
message that names the file, before any check runs or in the check that reads it. Every macro of the LEF is
taken as a row cell, because the checks do not read CLASS.

`make bench-qa` times the three checks on all 437 cells of sky130_fd_sc_hd on one core (`taskset -c 0`). It
reads the kit, runs each check on every item, and prints the time of each with the findings, which on the kit
are a result and not a failure.

### Grid

The grid check reads each LEF with KLayout's LEF reader at a database unit of 0.001 nm, and holds every
vertex of every pin and OBS shape, and the cell outline that SIZE and ORIGIN give, to the manufacturing grid
(0.005 um in `sky130_fd_sc_hd__nom.tlef`). KLayout's own unit of 1 nm would round an off-grid value onto the
grid (a SIZE of 0.4601 reads back as 460 nm). KLayout's reader keeps no SITE statement, so the check reads
each SITE's SIZE from the text as an exact decimal. A value that is off the grid by less than 0.0005 nm reads
as on the grid.

The kit's KLayout deck, which signoff's `drc` runs with `offgrid=1`, holds only the drawn layers to the grid.
Its OFFGRID section has one `NAME.ongrid(0.005)` line for each of 38 layers, such as `m1` (68/20), `li`
(67/20) and `diff` (65/20), and none for a pin purpose (68/16), a label purpose (68/5), `prBoundary` (235/4),
`areaid.sc` (81/4) or any text. LVS, abstract generators and the mask shop read those shapes and texts too, so
the grid check holds them. It reads the deck itself, follows each name of the OFFGRID section to the layer and
datatype of its `polygons(...)` or `input(...)` binding, and skips exactly those layers. On every other layer of
the cell's GDS it holds every vertex of every shape, unmerged, through every instance, and on every layer it
holds every text origin, all in whole database units. A drawn-layer vertex off the grid is left to signoff's
`drc` and is not reported twice. A deck that can't be read, has no OFFGRID section or names no layer, a name
bound to no layer, a cell missing from the GDS and a GDS whose unit does not divide the grid stop the check.

A finding names the cell, the layer and purpose, and the point, for example:

```
grid otter_ncl__th22_1: FINDING SIZE and ORIGIN point (3.6801, 0) um is off the 0.005 um grid
grid otter_ncl__th22_1: FINDING GDS li1_label 67/5 text "A" origin (1.151, 1.19) um is off the 0.005 um grid
```

The split was compared with the deck itself. Copies of TH22's GDS were run through
`klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc` with `offgrid=1`, as signoff calls it,
before the check was committed.

| copy of TH22 | deck's off-grid markers | grid check's findings |
|---|---|---|
| as built | 0 | 0 |
| a VGND met1 pin (68/16) vertex at x = 3.681 um and the VGND label (68/5) at x = 1.841 um | 0 | 2 |
| the drawn met1 (68/20) VGND rail ending at x = 3.681 um | 2 (`m1_OFFGRID`, x.1b) | 0 |

Note that the deck checks merged shapes, so an off-grid drawn vertex that lies inside another shape of the
same layer is seen by neither the deck nor this check.

### Wells

Abutted cells form one nwell only where each of them covers its side edges over the whole nwell band of the
row. For otter_ncl the band is the template's, from `nwell_bottom` (1.19 um) to `nwell_overhang` (0.19 um)
above the top edge, so 1.19 to 2.57 um. For a kit library it is the y range of the nwell that its tap cell
draws (1.305 to 2.91 um in sky130_fd_sc_hd). A two-row cell is mirrored about its middle rail, so its band runs
from the bottom of the lower band to the same distance below its top edge (1.19 to 3.57 um in TH34w2), with
one nwell under the middle rail.

At each side edge, the check reads the nwell of the GDS over a strip one database unit wide just inside the
cell, and joins it into unbroken runs along the edge. An edge passes when one run spans the band. A notch that
reaches one grid step past the edge therefore fails, and nwell that is missing only in the overhang past the
edge does not, because the neighbour's overhang covers it. The check prints the longest run at each edge and
the least of the two, and names each gap:

```
wells otter_ncl__th22_1: nwell 1.380 um at the left edge, 0.970 um at the right edge, least 0.970 um, band 1.190 to 2.570 um
wells otter_ncl__th22_1: FINDING nwell missing at the right edge (x = 3.680) from y = 1.400 to 1.600 um, inside the band 1.190 to 2.570 um
```

On the library's tap cell the check also extracts the taps with KLayout's netlist extractor (tap, licon, li1,
mcon and met1, with the labels on li1 and met1). Every ntap (tap in nsdm) must lie inside nwell and connect
to VPWR, and every ptap (tap in psdm) must lie outside nwell and connect to VGND. The cell's edges come from the
LEF SIZE, so the check needs ORIGIN 0 0 and the GDS in the same frame.

The figure of TH22 is compared with its drawn coordinates in `test_th22_height_by_hand`. The LEF pin VPB of
TH22 is the nwell, `RECT -0.190 1.190 3.870 2.570`, so both edges must read 2.570 - 1.190 = 1.380 um. The kit's
inv_1 is compared in the same way (2.91 - 1.305 = 1.605 um).

The `qa` stage of `.ci/run` on a clean clone of main at commit 983ac75 printed these figures, with no
finding.

| cell | LEF coordinates on the grid | GDS coordinates and texts on the grid | nwell at the left edge (um) | nwell at the right edge (um) | band (um) |
|---|---|---|---|---|---|
| `otter_ncl__th22_1` | 560 | 72 and 7 | 1.380 | 1.380 | 1.19 to 2.57 |
| `otter_ncl__th23_1` | 704 | 80 and 8 | 1.380 | 1.380 | 1.19 to 2.57 |
| `otter_ncl__th34w2_1` | 776 | 96 and 10 | 2.380 | 2.380 | 1.19 to 3.57 |
| `otter_ncl__tap_1` | 72 | 48 and 4 | 1.380 | 1.380 | 1.19 to 2.57 |
| `otter_ncl__fill_1` | 40 | 48 and 4 | 1.380 | 1.380 | 1.19 to 2.57 |

Both sites, `otter7t` and `otter7t2`, are on the grid, and the tap cell's ntap and ptap tie VPWR and VGND.

### Pin access

A block router reaches an li1 pin from met1 by dropping an mcon via on it. It draws the via with the via's
own li1 and met1 shapes, centred on a met1 track and anywhere along the track on the manufacturing grid, so
the cut may reach past a narrow pin as long as the via's li1 joins the pin. The pin access check counts, for
each signal pin that has li1 shapes in the LEF, the places where such a via can be dropped. An access point is
a via centre (x, y), with y on a met1 track and x on the manufacturing grid, at which one of the technology
LEF's DEFAULT vias from li1 to met1 fits:

- the via's li1 overlaps the pin's li1 (its shapes merged) over a non-zero area;
- the via's li1 keeps the li1 spacing from every li1 shape of another pin or OBS, the rails included;
- the via's met1 keeps the met1 spacing from every OBS shape and every other pin's met1, the rails included;
- the cut keeps the mcon spacing from every other mcon, except one of the pin's own at exactly that place.

Spacing is measured as the router's DRC measures it: along x or y where two shapes face each other, and as the
distance between corners where they don't. Every rule comes from the technology LEF, read by
`otter_lint/techlef.py`.

| rule | from the LEF | sky130_fd_sc_hd__nom.tlef |
|---|---|---|
| met1 tracks | met1 PITCH and OFFSET (met1 is HORIZONTAL) | y = 0.17 + 0.34 k um |
| grid | MANUFACTURINGGRID | 0.005 um |
| vias | every VIA ... DEFAULT of li1, mcon and met1, each shape once | L1M1_PR to L1M1_PR_C: li1 and cut 0.17 by 0.17 um, met1 0.29 by 0.23, 0.23 by 0.29 or 0.29 by 0.29 um |
| li1 spacing | li1 SPACINGTABLE, by the wider of the two shapes | 0.17 um |
| met1 spacing | met1 SPACINGTABLE, by the wider of the two shapes | 0.14 um, 0.28 um to met1 3 um wide |
| mcon spacing | mcon SPACING | 0.19 um |
| li1 pin tracks | li1 PITCH and OFFSET (li1 is VERTICAL) | x = 0.23 + 0.46 k um, half-tracks at x = 0.46 k um |
| cut enclosure | mcon ENCLOSURE BELOW | 0 |

Each point is counted by where its x sits: on an li1 pin track, on a half-track, or off both. A pin with no
point is a finding, with the number of via positions on the met1 tracks whose li1 overlaps the pin and how
many of them each rule took away. Supply pins (USE POWER or GROUND) are not checked, and a signal pin with no
li1 shape is named on the cell's line as not checked. A cell whose LEF text lists a pin that owns no shape in
KLayout's reading, or the reverse, stops the check, so that no pin goes unchecked.

Each pin is judged alone. Two pins whose only points are too close to each other for both vias (in
`test_pins_whose_best_points_conflict_each_count`, cuts 0.17 um and met1 0.05 um apart) both count as reached,
although a router can use only one of them. OpenROAD chooses access points that agree across the pins of a cell,
which the check does not model. It does not model the minimum area or notches of the pin and via li1 merged
either, nor the neighbours that a cell meets in a row.

On otter_ncl the check also holds the row template's own rule, on the pin's own shape: every pin must have an
access point on one of its li1 pin tracks (x = 0.23 + 0.46 k um) at which the whole mcon cut, grown by its li1
enclosure, lies inside the pin. The generator draws every pin that way, and the router model alone would let a
moved pin through (finding R24 of the design review): TH22's pin A moved 0.115 um right still has 31 points,
one of them on the track, whose via li1 overlaps the moved pin. On a kit library the counts by track are
reported and the template's rule is not held.

The check prints each pin's counts on, at half and off the li1 tracks, the least total, and on otter_ncl the
points that meet the template's rule:

```
pin_access otter_ncl__th22_1: points on/half/off the li1 tracks A 1/0/30, B 2/0/0, X 3/1/108, least 2 on B; on the template's tracks A 1, B 2, X 3
pin_access otter_ncl__th22_1: FINDING pin A has no access point: of 134 via positions on the 0.005 um grid along the met1 tracks whose li1 overlaps the pin, 0 come too near other li1, 134 put the met1 too near other met1 and 0 put the cut too near another mcon
pin_access otter_ncl__th22_1: FINDING pin A has no access point on an li1 pin track that holds a whole mcon cut with its li1 enclosure (x = 0.23 + 0.46 k um at a met1 track); its 31 points are 1 on the tracks, 0 at half-tracks and 30 off them, at y 1.19: x 1.12 to 1.27
```

The points of the test case `tests/cases/qa/access_cell.lef` are worked out from its geometry in
`test_points_by_hand`, which holds the check to them: pin A's via li1 overlaps its li1 from x = 0.525 to
0.855 um on the met1 tracks 0.85, 1.19 and 1.53 um (67 places each, 201 in all, 3 of them on the li1 track
x = 0.69), and pin B's met1 keeps 0.14 um from an obstruction at x = 1.665 um up to x = 1.38 um, 34 places on
the track 1.19 um. The R24 cases, TH22's pin A moved 0.05 um
right, 0.115 um right and 0.115 um left, are in `tests/cases/qa/otter_ncl__th22_1.a_*.lef`, and
`test_template_rule_catches_a_pin_moved_along_x` holds the template's rule to catch each of them.

The `qa` stage of the CI run at 983ac75 printed these counts, with no finding.

| cell | pin: points on / at half / off the li1 tracks | points that meet the template's rule |
|---|---|---|
| `otter_ncl__th22_1` | A 1/0/30, B 2/0/0, X 3/1/108 | A 1, B 2, X 3 |
| `otter_ncl__th23_1` | A 3/1/169, B 1/0/48, C 1/0/48, X 1/1/102 | A 2, B 1, C 1, X 1 |
| `otter_ncl__th34w2_1` | A 1/0/52, B 2/0/105, C 1/0/61, D 1/0/50, X 4/2/267 | A 1, B 1, C 1, D 1, X 3 |
| `otter_ncl__tap_1`, `otter_ncl__fill_1` | no signal pin | |

B of TH22 has two points only, each at its own mcon, because every other via position would overlap one of
the pin's own cuts.

### Pin access in OpenROAD

`otter-lint openroad-access`, run by `make qa` on otter_ncl and by the study on the kit cells of
`signoff/hd.toml`, compares the check with OpenROAD's own pin access, pin by pin. It places one instance of
each cell, fixed and apart, on the rows of a small floorplan with `make_tracks`, runs `pin_access` with its
default number of access points, which is what detailed route uses, in `openroad -python` with one thread,
and reads every access point back from the database (`otter_lint/qa/openroad_access.py`). Each signal pin on
li1 then comes to one of four verdicts:

| verdict | the check | OpenROAD |
|---|---|---|
| both reach | at least one point | at least one point, on any layer |
| neither reaches | none | none |
| only the check reaches | at least one point | none |
| only OpenROAD reaches | none | at least one point |

No verdict fails the command, because the counts are the result. The command also counts OpenROAD's points on
li1 at a met1 track, which the check's definition covers, and how many of them are points of the check too.
It fails when OpenROAD is missing, exits non-zero, prints an error, runs past 900 s or leaves no output it can
read, and when a cell or a pin of the check is missing from that output.

| option | meaning | default |
|---|---|---|
| `--library NAME` | `otter_ncl`, or a library of the kit | `otter_ncl` |
| `--cells CELL ...` | the cells to compare | every cell of the library |
| `--kit`, `--build`, `--tap` | as for `otter-lint check` | |

In the `qa` stage of the CI run at 983ac75, both tools reached all 12 signal pins of otter_ncl. OpenROAD gave
41 points, 20 of them on li1 at a met1 track, and all 20 are points of the check. Of the other 21, 12 are on
the met1 of TH22's B and X and TH34w2's X, which have met1 of their own, and 9 are on li1 of TH34w2's inputs
at most half a met1 track off a track. OpenROAD ran in 9.2 s.

### Faults

Each fault is a patch in `tests/faults/` that signoff's `faults` check plants in a copy. It rebuilds TH22 alone
and runs an otter-lint check, which must fail and print the text given.

| fault | what it plants | command | prints |
|---|---|---|---|
| `nwell_notch` | the generator cuts TH22's nwell away from y = 1.40 to 1.60 um over the last 0.10 um of the cell and the overhang past its right edge | `otter-lint check wells` | `wells otter_ncl__th22_1: FINDING nwell missing at the right edge` |
| `pin_off_grid` | the LEF writer moves every li1 shape of TH22's pin A 0.115 um right and 0.17 um up; the only met1 track whose via li1 still overlaps it is y = 1.53 um, where pin B's met1 leaves no room; the drawn cell is unchanged | `otter-lint check pin_access` | `pin_access otter_ncl__th22_1: FINDING pin A has no access point` |
| `pin_under_obstruction` | the generator draws a floating met1 rectangle, clean in width, spacing and area, under the met1 of every access point of pin A (the track y = 1.19 um from x = 1.12 to 1.27 um); the LEF carries it as OBS | `otter-lint check pin_access` | `pin_access otter_ncl__th22_1: FINDING pin A has no access point` |
| `pin_moved_along_x` | the LEF writer moves every li1 shape of TH22's pin A 0.115 um right, so a router still reaches it but no whole cut sits on an li1 pin track (R24) | `otter-lint check pin_access` | `pin_access otter_ncl__th22_1: FINDING pin A has no access point on an li1 pin track that holds a whole mcon cut` |
| `label_off_grid` | the generator writes pin A's li1 label (67/5) 1 nm right, at x = 1.151 um, still on the pin (R23) | `otter-lint check grid` | `grid otter_ncl__th22_1: FINDING GDS li1_label 67/5 text "A" origin (1.151, 1.19) um is off the 0.005 um grid` |

signoff catches the notch too, in its `abutment` check (`rows_2.38um/nwell.1` and `rows_2.38um/nwell.2a` in
KLayout and Magic), while its `drc` of the lone cell passed. That was seen in one run of `signoff run --only
drc,abutment,lef,lvs` on a copy of main at commit 8395191, before the checks were committed, with the patch
applied and TH22 rebuilt, on 2026-12-20.

signoff's `lef` check catches `pin_off_grid` too, in two items: `otter_ncl__th22_1/pins` ("PIN A is off its
net's li1 at (1.292, 1.36)") and `otter_ncl__th22_1/cover` (two pieces of A's li1 under no PIN or OBS). It
does not catch `pin_under_obstruction`: `drc`, `lvs`, `lef` and `abutment` all passed with the obstruction in
place. Both were seen in runs of `signoff run --only drc,lef,lvs,abutment` on a copy of main at commit
5110e6c, with each patch applied and TH22 rebuilt, on 2026-12-20. signoff's `routed` check was not run on
either, and signoff was not run on `pin_moved_along_x` or `label_off_grid`.

### Study on sky130_fd_sc_hd

`otter-lint study` (`make study-hd`) runs every otter-lint check on every cell of the kit's LEF and GDS, 437
macros, then signoff's `drc`, `lef` and `abutment` on the 34 cells listed in `signoff/hd.toml`, and then the
OpenROAD comparison on the same 34 cells. The list holds the kit counterparts of the otter_ncl cells, the
kit's statetable cell, a two-row cell, and the cells whose pins the li1-track pin access check of commit
489b262 called unreachable most often, with the a221o, a221oi, a22oi, a2bb2o and a2bb2oi families whole. The
study copies those cells' GDS and the kit's LEF into `build/study/hd/` first, runs `signoff run
signoff/hd.toml --only drc,lef,abutment`, and reads `build/signoff/hd/report.json` and not the verdict. The
kit's findings never fail the study. It exits non-zero only when it could not run: a missing tool or kit
file, a file it can't parse, a crash, signoff exit 2, a missing report.json or report section, an item that
signoff could not judge, a kit cell that a check did not read (finding R3 of the design review), or an
OpenROAD run that failed. It writes its counts, the OpenROAD verdicts with every disagreement, and its first
findings to `build/study/hd/hd_findings.md`, and `make study-hd HD_REPORT=doc/reports/hd_findings.md`
renews the committed report, `doc/reports/hd_findings.md`. The committed report is the one that the
`study-hd` stage of `.ci/run` on a clean clone of main at commit 3764986 wrote, and it names that commit.

In the `study-hd` stage of the CI run at 983ac75, the check reached all 1,707 signal pins of the kit on li1:
1,619 with a point on an li1 track, 67 at half-tracks with none on a track (inv_1's A, which spans x = 0.32 to
0.65 um, among them), and 21 off the tracks only. Before the router model, the check of commit 489b262 called
92 of these pins in 66 cells unreachable, 90 of them only because no whole cut fits inside the pin's li1 on a
track or half-track. One of them, sky130_fd_sc_hd__a221o_1 A2, an li1 box 2.470 to 2.835 um by 1.075 to
1.275 um, now has 52 points on the track y = 1.19 um from x = 2.555 to 2.81 um, one of them at the half-track
2.76 um (`otter-lint check pin_access --library sky130_fd_sc_hd` and `pin_access.describe` on the CI clone at
28b9063). The 58 signal
pins that lie only on met1 or above are not checked. On the 34 cells of `signoff/hd.toml`, OpenROAD and the
check both reached all 152 signal pins on li1, with no disagreement. OpenROAD gave 841 points, 721 of them on
li1 at a met1 track, and all 721 are points of the check too. The grid check found 16 GDS points off the grid
in 9 cells, none of them on a drawn layer: the four corners of the pwell pin (122/16) of a2111oi_1 and its VNB
label, four supply labels of a222oi_1, and the VPWR label of seven `lpflow_lsbuf_*isowell*` cells, at
y = 2.598 um. signoff's `drc` passed all 34 cells, its `lef` failed 1 of 102 items (the two-row
`sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1` has a SIZE 5.44 um high over a drawn boundary 2.72 um high),
and its `abutment` passed both rows.

Three runs of `make bench-qa` on the CI clone at commit 983ac75 took 4.56 s, 3.89 s and 4.06 s on one core for
the three checks on the 437 cells, the kit read included, against the 10 s allowed.

## Timing and power views

Each gate has a Liberty model at both sign-off corners and a Verilog timing model. You find them in
`views/lib/otter_ncl__tt_025C_1v80.lib`, `views/lib/otter_ncl__ss_100C_1v60.lib` and `views/verilog/CELL.v`.
`make views` rebuilds them and copies them there, and signoff's `rebuilt` check holds the committed files equal
to the ones that CI has just built. Each file's first line says that it is generated and by what.

`make characterise` makes them in three stages:

| stage | what it does |
|---|---|
| `extract` | `signoff extract signoff/otter_ncl.toml` writes `build/extracted/CELL.spice` for every cell |
| `characterise` | `otter-lint characterise` runs one ngspice session for each gate and corner on that netlist, with the gmin of `[spice] options`, and writes `build/lib/otter_ncl__CORNER.lib` |
| `verilog` | `python -m otter_lint.characterise.verilog` writes `build/verilog/CELL.v` from the tt Liberty |

The characteriser reads its cells, corners and gmin from the signoff configuration that `--config` names
(by default `signoff/otter_ncl.toml` with its locked limits), and each gate's inputs, weights and threshold
from its `definition.json`. The Liberty takes the configuration's name, so `otter_ncl.toml` gives
`otter_ncl__CORNER.lib`. Its sessions run in parallel (`--jobs`, by default 4, and `make` gives it every
core). A session prints one line when it ends, with its wall and core time, and any failed measurement,
unsettled node or lost state fails the cell and writes no Liberty. `--grid 3x3` takes a smaller grid spread
over the default one, for a quick look.

Each session leaves its figures in `build/characterise/CORNER/CELL/model.json`. `--from-models` writes the
Liberty again from those files with no simulation, which takes well under a second. Use it when you change
only the Liberty writer.

### Grid and thresholds

The tables follow the grid of sky130_fd_sc_hd, trimmed to the loads that a gate with 0.36 um output devices
drives. The thresholds are the kit's: delays at 50 % of VDD, slews from 20 % to 80 %. An input is a straight
ramp from rail to rail, so a slew of 10 ps is a ramp of 16.7 ps.

| index | entries |
|---|---|
| input slew (ns) | 0.01, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5 |
| load (pF) | 0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356 |

`max_capacitance` on X is the largest load of the grid, so that a timer does not extrapolate past it.

Every transient of an arc or an input toggle runs with a largest time step of 5 ps. With 20 ps, ngspice's step
control let the 20 % and 80 % points of a fast output edge fall between time points, and the output slews
read high. On sky130_fd_sc_hd__and2_1 at tt the worst slew over the grid was 28 % (8.2 ps) above a run at a
0.5 ps step, and on TH22 5.1 % (4.4 ps). At 5 ps the worst were 2.4 % (0.71 ps) and 0.33 % (0.30 ps), and the
delays were within 0.61 %. These figures are from one set of sessions on the extracted netlists at tt, run
on the change before it was committed. The finer step costs about 3.4 times the CPU time: the `characterise`
stage took 652.7 s of CPU in the CI run at commit aa11c04, against 190.0 s at commit 129c837 (the README's
budget).

### State and function

X has no `function`. The gate's state is the internal node IQ, whose next value a `statetable` gives for
every input vector, and X follows it by `state_function : "IQ"`. For TH22:

```
statetable ("A B", "IQ") {
    table : "L L : - : L, \
        L H : - : N, \
        H L : - : N, \
        H H : - : H";
}
```

Read each row as the inputs, the present IQ (`-` for any) and the next IQ. `N` means that IQ keeps its value,
which is the hysteresis. A function of the inputs would be wrong in one held state or the other, and a synthesis
tool would take the gate for a combinational cell (finding R7 of the design review).

### Arcs

X has one timing group for each input, positive unate, with `cell_rise`, `rise_transition`, `cell_fall` and
`fall_transition`. X rises when an input completes the set condition, which it can do from several levels of
the other inputs. The rise tables hold, at every grid point, the slowest of these side states, because a
timer takes the table for any of them. X falls when the last input falls, so the fall tables are measured with
every other input low. A timer applies a fall table to every such fall, whatever came before it, so each fall
table holds, at every grid point, the slower of two runs:

| run | how the gate reaches the fall | what it covers |
|---|---|---|
| after the rise | the rise run's side inputs fall with X held high, and the pin falls 1 ns later | a fall soon after the others, from a history that reaches DATA |
| settled | the inputs start at the held state (the pin high, the others low), `xb` is held low through the operating point and let go, and the pin falls 1 ns after that | an endless wait: every pull-up node that hangs on `xb` starts where the wait leaves it |

The settled run is the slow one wherever a pull-up node hangs on `xb` (see "Threshold gate circuit"), because
such a node sinks for hundreds of nanoseconds and keeps sinking past 1 us. A fall 1 ns after the others is up
to 8.3 % faster than its table, which holds the slowest case (bench `fall_CELL` under "Benches"). A cell
without hysteresis, such as the kit counterparts below, falls from the same side states from which it rises,
and its fall tables hold the slowest of those; it has no settled run.

| gate | side states for the rise of each input |
|---|---|
| TH22 | A: B high. B: A high |
| TH23 | A: B or C high. B and C alike |
| TH34w2 | A: one or two of B, C and D high (six states). B: A high, or C and D high. C and D alike |

Every run starts from NULL and reaches its side state through the gate's own inputs.

### Leakage

Every input vector has a `leakage_power` group, and a vector at which the gate holds has two, one for each
value of IQ. `cell_leakage_power` is their mean. The `when` of a held state names IQ, so you read
`A&!B&!IQ` as A high, B low, and X held low.

| TH22 state | `when` | tt_025C_1v80 (pW) | ss_100C_1v60 (pW) |
|---|---|---|---|
| NULL | `!A&!B` | 0.02036 | 3.303 |
| A held low | `A&!B&!IQ` | 0.02901 | 4.504 |
| A held high | `A&!B&IQ` | 0.1068 | 3.840 |
| B held low | `!A&B&!IQ` | 0.02949 | 3.305 |
| B held high | `!A&B&IQ` | 0.1044 | 5.066 |
| set | `A&B` | 0.08509 | 3.780 |

Each state is simulated on the cell's own supply sources. `xb` is tied to its rail through 10 mS for the
operating point and the first 100 ns, the tie is released over the next 900 ns, and the supplies are read at
30 us with nothing attached but the inputs. The power is VDD times the current from VPWR, VPB and every high
input. The state is refused unless X and `xb` end within 10 % of their rails and moved less than 1 % of VDD over
the last 7.5 us. A bare operating point is never used, because one fell to gmin stepping and settled seven
held states of TH34w2 on the wrong side (finding R16).

### Capacitance and power

An input's capacitance is its charge over the swing as it rises or falls with X held, the largest over the
held states, at the slew nearest 50 ps. X's `internal_power` for each input is the energy drawn from VPWR and
VPB on each edge, less the leakage over the window and half the load's CV2, as in the kit's Liberty, so
`rise_power` plus `fall_power` is the energy beyond the load's CV2. An input's `internal_power` has one group
for each level of the other inputs and IQ at which it can rise and fall without moving X, named by its `when`. In that run the input
toggles once from the state reached from NULL. Each edge moves about 2 to 4 fJ of charge coupled to the
supplies, with opposite signs, so their sum is a small remainder that depends on the nodes left floating in the
state.

### Verilog timing model

`views/verilog/CELL.v` is the cell's delay-free model from `library/cells/` with a `specify` block added:

```
specify
    (A => X) = (0.221, 0.314);
    (B => X) = (0.225, 0.324);
endspecify
```

Each delay is `cell_rise` and `cell_fall` of the tt Liberty at input slew 0.0531329 ns and load 0.00340849 pF
(entries 1 and 2, counted from 0), the grid point nearest 50 ps and 3.4 fF, rounded half up to 1 ps. The
file's second line names the Liberty and the point. TAP and FILL have no arc, so their models are copies.
Icarus Verilog applies `specify` delays only with `-gspecify`.

TAP and FILL are in the Liberty too, with their area and supply pins and `dont_use`, so that a placer
can read their size from either view.

### Results

The figures below are from the views in `views/lib/`, written by `make characterise` on 2026-12-21 on the
change that added the settled fall run and put TH34w2's A'+X' next to `xb`, before it was committed, and held
to the views that CI builds by signoff's `rebuilt` check, which passed in the run at 329f7aa. The delays are the slowest input's at the Verilog
grid point. TH34w2's NULL figure at tt is 4 % above the one before that change, 0.02281 pW, with the nfets
and their diffusion unchanged; the `dc_th34w2` bench's own operating point in the same build gives 0.02292 pW.

| cell | corner | leakage states | NULL (pW) | highest state (pW) | `cell_leakage_power` (pW) | input capacitance (fF) | rise (ps) | fall (ps) |
|---|---|---|---|---|---|---|---|---|
| `otter_ncl__th22_1` | tt_025C_1v80 | 6 | 0.02036 | 0.1068 | 0.06252 | 2.48 to 3.02 | 225 | 328 |
| `otter_ncl__th23_1` | tt_025C_1v80 | 11 | 0.02203 | 0.1068 | 0.07018 | 2.49 to 2.67 | 285 | 685 |
| `otter_ncl__th34w2_1` | tt_025C_1v80 | 23 | 0.02372 | 0.1082 | 0.07175 | 2.40 to 2.61 | 350 | 918 |
| `otter_ncl__th22_1` | ss_100C_1v60 | 6 | 3.303 | 5.066 | 3.966 | 2.36 to 2.86 | 476 | 713 |
| `otter_ncl__th23_1` | ss_100C_1v60 | 11 | 4.578 | 9.847 | 5.939 | 2.38 to 2.52 | 599 | 1518 |
| `otter_ncl__th34w2_1` | ss_100C_1v60 | 23 | 4.580 | 12.74 | 6.407 | 2.28 to 2.46 | 779 | 2085 |

The fall is the slow edge, because the reset network is a series stack of hvt pfets, one for each input.

### What signoff re-simulates, and what the tests check

signoff's `arcs` check re-simulates the delays and slews at a grid point and at sharp bends, the pin
capacitances, three leakage states and each pin's rise plus fall energy, and `liberty` checks that each
`specify` delay lies within its arc's tables. The rest is checked by the project's own tests.

| figure | test | against |
|---|---|---|
| each `specify` delay | `tests/test_verilog_timing.py` | exactly the table entry that the file names, for every arc, rise and fall |
| held-state leakage of TH22 at both values of IQ | `tests/test_characterise_second.py` | an operating point of both states with every node set, at tt and ss, within 2 % |
| energy of TH22's input A, B and IQ low | `tests/test_characterise_second.py` | a hand calculation of the charge that A couples into the supply-tied nodes, within 35 %, with the sign of each edge |
| the fall tables, the slower of the fall after the rise and the settled fall | `tests/test_characterise.py` | unequal falls in both orders, the settled run's held start and release of `xb`, and a settled run that loses X or a gate with hysteresis short of one settled run, each of which must fail the cell |
| the fall bench's delay | `tests/test_fall_bench.py` | a second deck from the test's own template, with a 2 ps step and trapezoidal integration, for TH22's A after B+ A+ B- and a 1 ns wait on the schematic at tt: 162.4 ps against 162.5 ps, within 1 % |
| limits, the slowest side state, failed runs | `tests/test_characterise.py` | a case just past each limit, unequal side states in both orders, and garbled or missing ngspice output, which must fail the cell |
| cells without hysteresis | `tests/test_characterise_kit.py` | the kit's own function of X for and2_1, and3_1 and maj3_1, the slowest fall side and the largest fall energy in both orders, a deck with no inner node, a Liberty written again by `--from-models` equal to the first, and `--from-models` refused on a model that is missing, garbled, of another cell or corner, or short of a figure that the Liberty needs |
| NULL leakage of every gate | `dc_CELL`, a signoff bench | its own DC operating point, within 10 % (see "Benches") |

### Kit counterparts

The same characteriser writes Liberty for the kit cells that the gates are compared with: and2_1 beside TH22,
maj3_1 beside TH23 and and3_1 beside TH33. It has no code of its own for them. Each of the three is a
threshold function without hysteresis, so each has a `definition.json` in `library/kit/` with its weights,
threshold and `"hysteresis": false`. X is then the threshold function itself, written as the Liberty
`function` of X, with no statetable and no IQ.

| stage | what it does |
|---|---|
| `kit-extract` | `signoff extract signoff/kit_models.toml` writes `build/extracted/CELL.spice` of the three kit cells |
| `kit-characterise` | `otter-lint characterise --config signoff/kit_models.toml` at tt and ss, with the kit's LEF for the areas, writes `build/kit/lib/kit_models__CORNER.lib` |
| `signoff-kit` | `signoff run signoff/kit_models.toml`, the configuration of kind `models` that holds the tt Liberty to the kit's own tables |
| `kit-comparison` | writes `build/report/kit_comparison.md`, the gates beside their kit cells from both Liberty files (`doc/kit_comparison.md`), and fails unless its tt median error against the kit's tables is signoff's `reference` figure within 0.1 points over the same number of entries |

`signoff/kit_models.toml` includes the locked `signoff/kit_models.limits.toml`, which holds tt only. signoff
runs `liberty`, `logic` and `arcs` on the kit cells there, and its `reference` check holds the median error
of every delay and slew against the kit's own tt tables to at most 10 %. The kit's shipped ss tables
disagree with its own extracted cells (finding R19), so the ss Liberty is not given to signoff. It is
written for the report, which gives its measured difference from the kit's ss tables. The committed copies are
in `views/kit/`, and `[[rebuilt]]` of `signoff/kit_models.toml` holds them to the built ones.

The first run of this configuration found the characteriser's 20 ps time step (see "Grid and thresholds"):
`arcs` failed 19 of 92 items, every one an output slew 5 to 22 % above signoff's own run at a light load. With
the 5 ps step, the stage `signoff-kit` of `.ci/run` on a clean clone of main at commit aa11c04 passed every
check: `arcs` 92 of 92 items, `logic` 3 of 3, `liberty` 16 of 16 and `reference` at a median of 5.09 % over 960
entries (maj3_1 the furthest at 6.55 %).

## Benches

The hold and NULL leakage benches `dc_th22`, `dc_th23` and `dc_th34w2` are signoff `[[bench]]` entries, so
signoff runs each at tt and ss on the extracted netlist and judges its figures against the `[[spec]]` rows of
`signoff/otter_ncl.toml`. The bench is `otter_lint/bench/dc.py`. For each corner it runs one ngspice session
that holds one instance of the gate for every input vector and each starting value of X, with `xb` brought out
as a port of a copy of the extracted cell. It takes its corner, header and netlist from the `SIGNOFF_`
variables that signoff sets, and it stops without a figure when the corner is not one of signoff's in the corner table, when
the header's first line names another corner, or when VDD or the temperature differ from the table's.

A transient can't show hysteresis, because a cut hold path leaves `xb` floating with its charge, and a plain DC
run can't either, because the floating node may settle near the held value by leakage (finding R6). Each
instance therefore carries a 1 nA test current that pulls `xb` toward the rail opposite to the one that it
should hold. `xb` is first tied to its starting rail through 10 mS, so the operating point at t = 0 is the
starting state, and a transient releases that tie within 1 us and then runs to 30 us. 1 nA empties the few fF
of a floating `xb` in about 10 us. A state passes when X and `xb` are both within 10 % of VDD of their expected
rails at 30 us, and the bench fails as undecided when either has moved by more than 1 % of VDD since 22.5 us.

| figure | meaning | limit |
|---|---|---|
| `state_failures` | set, reset and held states that lose X or `xb` | at most 0 |
| `hold_states` | held states run (neither set nor reset), from both values of X | at least 4, 6 and 14 |
| `null_leakage_pw` | VDD times the current from VPWR and VPB with every input low | printed only |
| `kit_null_leakage_pw` | the same for and2_1 (TH22) or maj3_1 (TH23), in the same session | printed only |
| `null_leakage_ratio` | the gate's NULL leakage over its kit cell's | at most 1, a stretch row |
| `null_leakage_liberty_pw` | the NULL state's `leakage_power` in the Liberty of the corner | printed only |
| `null_leakage_error_pct` | the difference between the two NULL figures, in percent of the bench's own | at most 10 |

The hold test is a transient and not a DC sweep of the tie down to zero, because such a sweep fell back to
gmin stepping in the HSPICE mode that signoff uses, at gmin 1e-18 and even at 1e-12, and gmin stepping
settled seven held states of TH34w2 at tt on the wrong side. Every run of the bench uses the configured gmin
of 1e-18, and the NULL leakage is a DC operating point after the transient. `make kit-extract` writes the kit
cells' netlists that the bench reads, before the sign-off run.

The bench is the independent check of the Liberty's NULL leakage. Before it simulates, it reads the `lib` of
its corner from `signoff/otter_ncl.toml`, finds the cell in exactly one of those files, and takes the one
`leakage_power` group whose `when` holds with every input low and IQ low. A Liberty that is missing or can't be
parsed, a cell missing from it, no such group or two of them, a `when` that can't be read, an unknown
`leakage_power_unit` or a value of zero or less stops the bench with `FAILED` and no figure. The Liberty
takes its NULL state from a 30 us transient on the cell's own supplies (see "Leakage"), and the bench from
an operating point after its hold transient, so the two methods differ. They agreed within 3.1 % at tt and
0.014 % at ss in `signoff sim` runs of the three benches on the change before it was committed, and the
`signoff` stage of `.ci/run` at commit aa11c04 gave the same errors (`make signoff` prints them for each corner
from signoff's `spec/values.csv`):

| gate | corner | bench (pW) | Liberty (pW) | `null_leakage_error_pct` |
|---|---|---|---|---|
| TH22 | tt_025C_1v80 | 0.020096 | 0.020358 | 1.31 |
| TH23 | tt_025C_1v80 | 0.021377 | 0.022025 | 3.03 |
| TH34w2 | tt_025C_1v80 | 0.022920 | 0.022809 | 0.48 |
| TH22 | ss_100C_1v60 | 3.3029 | 3.3030 | 0.0014 |
| TH23 | ss_100C_1v60 | 4.5773 | 4.5780 | 0.014 |
| TH34w2 | ss_100C_1v60 | 4.5795 | 4.5794 | 0.0010 |

The fault `th22_hold_cut` (`tests/faults/th22_hold_cut.patch`) removes the X-gated hold nfet `MNHX` from the
TH22 schematic and recipe. signoff's `faults` check plants it in a copy, rebuilds TH22 alone, and requires
`dc_th22` to fail. It fails at tt and at ss, with the states A=1, B=0 and A=0, B=1 from X=1.

The fault `liberty_leakage_halved` (`tests/faults/liberty_leakage_halved.patch`) makes the Liberty writer halve
the NULL state's `leakage_power` of every gate. Its build is `otter-lint characterise --from-models`, which
writes the Liberty again from the measurements in `build/characterise` with no simulation (finding R9).
signoff requires `spec:dc_th22_null_leakage_error_pct` to fail, and in `.ci/run` at commit aa11c04 it did at tt
(49.35 %) and ss (50.00 %). The second entry, `liberty_leakage_halved_arcs`, requires signoff's `arcs` to fail on
the same patch, and the same run caught it at TH22's NULL state at tt (0.01018 pW in the Liberty, 0.02028 pW in
signoff's run). On a copy with the patch applied, `signoff run --only arcs` failed the NULL leakage item of all
three gates at both corners, run on the change before it was committed.

### NULL-DATA-NULL

An NCL gate meets its inputs in NULL-DATA-NULL order: from NULL, inputs rise one at a time until the DATA
wave has arrived, and then fall one at a time back to NULL. The benches `ndn_th22`, `ndn_th23` and
`ndn_th34w2` run every such sequence of a gate. A sequence raises a non-empty set of the inputs one at a time in
one order and lowers the same set one at a time in one order, and every set with every order of rising and
every order of falling is run. The sequences and the value that X must take after each step come from the
gate's weights and threshold in `otter_lint/gates.py`. Each step is counted by where it ends.

| step | ends at | X must |
|---|---|---|
| set | the threshold or above | be asserted |
| hold | between NULL and the threshold | keep its value |
| reset | NULL | be deasserted |

| gate | inputs | sequences | steps | set | hold | reset |
|---|---|---|---|---|---|---|
| TH22 | 2 | 6 | 20 | 4 | 10 | 6 |
| TH23 | 3 | 51 | 270 | 120 | 99 | 51 |
| TH34w2 | 4 | 748 | 5,576 | 2,604 | 2,224 | 748 |

The bench is `otter_lint/bench/ndn.py`. At each corner it runs every sequence of the gate in one ngspice
transient on one instance of the extracted cell, one step after another, with the inputs driven by straight
ramps and X loaded. The same vectors then run in Icarus Verilog on the cell's Verilog model, the `verilog` of
its `[[cell]]` in `signoff/otter_ncl.toml` (the timing model in `build/verilog/`). The model is compiled
without `-gspecify`, so it switches at once. The input ramp and the load are those of the Verilog delays,
a slew of 53 ps (a ramp of 88.6 ps from rail to rail) and 3.4 fF.

Each step has a window, which the next step's edge ends. The window is the input ramp plus twice the sum of
the gate's slowest cell delay and slowest output transition at that slew and load in the ss Liberty, rounded
up to 0.1 ns, and it is the same at both corners. The largest time step of the transient is a fiftieth of the
window. X is read at the end of each window. It must be within 10 % of VDD of a rail there, on either side of
it, and that rail must be the model's value of X. The time after the edge at which X last came within 10 % of
that rail is the step's settling time. Where the cell's X began the step on the model's rail, X must also get
there in the model's way. Where the model keeps X, X must stay within 10 % of its rail through the whole
window, and the starting NULL counts as such a step. Where the model changes X, X must cross half VDD exactly
once. A step that breaks any of these is a mismatch, and an unsettled step is never skipped. The bench also
compares the model with the gate's facts at every step.

| figure | meaning | limit |
|---|---|---|
| `mismatches` | steps at which ngspice's X is unsettled, on the other rail, leaves its rail where the model keeps it or crosses half VDD more than once where the model changes it, and steps at which the model gives x or z | at most 0 |
| `model_mismatches` | steps at which the Verilog model disagrees with the gate's weights and threshold | at most 0 |
| `sequences` | sequences run | exactly 6, 51 and 748 |
| `set_steps`, `hold_steps`, `reset_steps` | steps of each kind run | exactly the counts above |
| `slowest_settle_ns` | the longest settling time of any step | printed only |
| `window_ns`, `max_step_ns` | the window and the largest time step | printed only |

A transient can't show that a hold path is cut, because the floating `xb` keeps its charge over a window
(finding R6), so the hold itself is the `dc_CELL` bench's. The NULL-DATA-NULL bench shows that the set and
reset networks and the hold paths that do conduct give the model's value in every state that a sequence
reaches. TH34w2 with its B C D set stack cut (finding R21) sets from A = 0, B = C = D = 1 through no path
but that stack. The bench reaches that state from X = 0 in 180 steps, where the `logic` run of finding R21
visited it once.

A bench stops with `FAILED` and no figure when the slow corner's Liberty is missing, can't be read or lacks
the cell or its tables, when the Verilog model is missing or does not compile, when `iverilog` prints anything
(a port of another width than the cell's is only a warning there), when `vvp` prints a warning, an error, a
line that can't be read or too few lines, when ngspice fails, or when its waveform of X is missing, garbled,
out of order, or ends at another time or with another number of points than ngspice printed. `make signoff` prints the last line
of each run, with its counts and its time, after the bench figures.

`tests/test_ndn_bench.py` holds the bench to these cases:

| case | result |
|---|---|
| TH22's 20 steps, written out in the test | the bench's steps, 4 set, 10 hold and 6 reset |
| a TH22 model without hysteresis (`tests/cases/ndn/otter_ncl__th22_1.no_hysteresis.v`), on TH22's schematic at tt | 4 mismatches, the first falling step of each sequence of both inputs |
| a TH23 model with threshold 3 (`tests/cases/ndn/otter_ncl__th23_1.threshold3.v`), on TH23's schematic at tt | 60 mismatches, 2 in each of the 12 sequences of two inputs and 1 in each of the 36 of three |
| TH34w2's schematic with `MNSC` removed (`tests/cases/ndn/otter_ncl__th34w2_1.mnsc_removed.spice`), at tt and ss | 252 mismatches at each corner, 3 in each of the 36 sequences of B, C and D and 1 in each of the 144 that raise A last |
| X within 10 % of its rail at the end of the window, or one time step later | settled, or a mismatch |
| a rising and a falling straight ramp | the settling time by hand, and the longest of two in both orders |
| a dip of X out of its rail on a hold step, a spike in the starting NULL, an overshoot past 10 % above VDD | a mismatch, and no mismatch for a dip within 10 % |
| X rising, falling and rising again in a set step's window | a mismatch, and none for one rise |
| a waveform or Icarus printout that is missing, garbled or short, ngspice failing or printing no value, a missing or broken model | `FAILED` |

The planted models and the cut schematic run on the schematic netlists, with each device written as a
subcircuit instance as the kit's combined models define it, and take their window from the committed ss
Liberty in `views/lib/`. Every case passed in the `unit` stage of `.ci/run` on a clean clone of main at commit
e777546. In the `signoff` stage of the same run every bench gave 0 mismatches at both corners. The README's
budget gives each run's time, window and slowest settling.

### Fall histories

The benches `fall_th22`, `fall_th23` and `fall_th34w2` (`otter_lint/bench/fall.py`) hold each fall table to
falls that a timer will meet. For each input, at the second slew and the lightest load of the corner's
Liberty (53.1 ps and 0.5 fF), the bench simulates the fall after three NULL-DATA-NULL histories and three
waits, in one ngspice session on the netlist that signoff extracted, with the characteriser's 5 ps step, and
holds each delay to the `cell_fall` entry there.

| history | edges, 5 ns apart, before the wait (TH34w2, input A) |
|---|---|
| the characteriser's | the first side state of the rise, the pin, then the side falls: D+ A+ D- |
| the others first | every other input rises in input order, then the pin, then they fall in order: B+ C+ D+ A+ B- C- D- |
| the others reversed | the same in reverse order: D+ C+ B+ A+ D- C- B- |

The wait runs from the last other input's fall to the pin's fall: 1, 10 and 300 ns. A case misses when it is
slower than its table by more than 5 % of the table and more than 2 ps. That is the statement of work's 5 % or
2 ps as signoff's `arcs` check applies it to side states: a delay is that of the slowest case, and a faster
case passes.

| figure | meaning | limit |
|---|---|---|
| `cases` | cases simulated: each input, history and wait (6, 27 and 36) | exactly that |
| `misses` | cases slower than the table by more than the limit | at most 0 |
| `most_above_pct`, `most_below_pct` | the largest and the least of the table minus the simulation, in percent of the table; above zero the case is faster than its table | printed only |

Results in the `signoff` stage of `.ci/run` on a clean clone of main at commit 2d56434 on 2026-12-21:

| bench | tt_025C_1v80: misses, table minus simulation | ss_100C_1v60: misses, table minus simulation |
|---|---|---|
| `fall_th22` | 0 of 6, -0.0 to +1.2 % | 0 of 6, -0.0 to +1.1 % |
| `fall_th23` | 0 of 27, +0.0 to +8.3 % | 0 of 27, -0.0 to +8.2 % |
| `fall_th34w2` | 0 of 36, -0.0 to +7.8 % | 0 of 36, -0.0 to +7.7 % |

No case is slower than its table by as much as 0.1 %: the slowest, TH34w2 at ss, is 0.02 % slower. The falls
1 ns or 10 ns after the others fell are the fast ones, because the nodes that hang on `xb` have not yet sunk
far: TH23's A and B, and TH34w2's C and D, run more than 5 % faster than their tables in 12 of 27 and 7 of 36
cases at tt and in 9 and 4 at ss. TH34w2's A is within 0.1 % of its table in every case.

## Benches to come

For the gates with a reset (TH22n and TH22d) RESET is not an ordinary input, because in a NULL-DATA-NULL
sequence every input rises before any falls, and RESET would then never rise in a held state. Their bench
therefore also asserts and releases RESET in every reachable state of the inputs and of X (for TH22n, A=1, B=0,
X=1 with RESET rising, and X staying low after RESET is released), and these steps count toward the bench's
required number of sequences. The case is S1 of the design review.

## Open items

`signoff/pending` is the one list of what is not met. Rows keyed `spec:KIND:ITEM` are parts of the
specification that are not built yet, such as the cells still to come, the benches, the faults and the
routed block. Rows keyed `otter_ncl:CHECK:ITEM` are signoff items that fail, each with its reason. A signoff row
under which nothing fails must be removed, and no release is cut while the list holds a row. `make test` prints
the list after the sign-off run.

## Results

The areas below are signoff's `area_um2` figures from `.ci/run` on a clean clone of main at commit 1ce5e13
on 2026-12-20.

| cell | site | sites | area (um2) |
|---|---|---|---|
| `otter_ncl__th22_1` | `otter7t` | 8 | 8.7584 |
| `otter_ncl__th23_1` | `otter7t` | 13 | 14.232 |
| `otter_ncl__th34w2_1` | `otter7t2` | 9 | 19.706 |
| `otter_ncl__tap_1` | `otter7t` | 2 | 2.1896 |
| `otter_ncl__fill_1` | `otter7t` | 1 | 1.0948 |

The routed block `fa` below is from the stage `block-final` of the same run, where signoff's `routed` check
passed (DRC in Magic and the kit's KLayout deck, and LVS of 200 devices). The utilisation is the
area of the logic cells over the core area. OpenROAD was asked for 45 %, and it snapped the core to whole sites
and row pairs (the lower left corner moved from 2.72, 2.72 um to 2.76, 4.76 um), which made the core smaller.

| figure | value |
|---|---|
| core | 18.40 um x 14.28 um, 262.8 um2 (6 rows) |
| logic cells | 155.5 um2 |
| utilisation | 59.2 % |
| detailed route violations | 0 |
| antenna violations (`check_antennas`) | 0 |

| cell | instances |
|---|---|
| `otter_ncl__th22_1` | 10 |
| `otter_ncl__th23_1` | 2 |
| `otter_ncl__th34w2_1` | 2 |
| `otter_ncl__tap_1` | 8 |
| `otter_ncl__fill_1` | 82 |
| total | 104 |

The Liberty and Verilog timing models of the gates are described under "Timing and power views". Each cell will
get a datasheet in `doc/`. The gates beside their sky130_fd_sc_hd counterparts are in `doc/kit_comparison.md`. The findings of the QA checks on sky130_fd_sc_hd are in `doc/reports/hd_findings.md`. The
NULL leakage, delay, energy and area of TH22, TH23 and TH34w2 beside and2_1 and maj3_1 are in
`doc/leakage.md`. The time of each CI stage is in the README's budget table. The design review and the run or
test that closes each of its findings are in `doc/design_review.rst`.
