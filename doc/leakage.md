# NULL leakage of the central gates

The parts built from otter_ncl rest at NULL, with every input low, so each central gate is sized for the least
leakage in that state. At NULL, X is low and `xb` is high. Current then leaks through the off pfet of the output
inverter (`MPO`) and through every nfet path from `xb` to VGND, and into the substrate from every diffusion held
at the opposite rail (the n diffusion of `xb` and the p diffusion of X).

## Chosen gates

| cell | form | transistors | nfets off at NULL | other devices | sites | area (um2) |
|---|---|---|---|---|---|---|
| `otter_ncl__th22_1` | four networks | 12 | `MNSA`, `MNSB`, `MNHX`, `MNHA`, `MNHB` at L 0.17 um | L 0.15 um | 8 | 8.758 |
| `otter_ncl__th23_1` | complementary | 18 | all eight at L 0.17 um | L 0.15 um | 13 | 14.232 |
| `otter_ncl__th34w2_1` | complementary, two rows | 22 | `MNSD` at L 0.16 um, the other nine at L 0.17 um | L 0.15 um | 9 (two rows) | 19.706 |

Every device is 0.36 um wide, `sky130_fd_pr__special_nfet_01v8` or `sky130_fd_pr__special_pfet_01v8_hvt`. The
output pfet stays a single device at L 0.15 um. The nfet drains on `xb` share their diffusion in pairs in every
gate, so `xb` has one n diffusion in TH22 and two in TH23 and TH34w2, each between two gates.

## Results

Unless a row says otherwise, the figures of TH22, TH23 and the kit cells on this page come from one run of
`make study-leakage STUDY_JOBS=7` at commit 1ce5e13 on 2026-12-20, which took 179 s with 7 ngspice sessions at
once. Those of TH34w2 come from the same command on a clean clone of main at commit 520d2e7 on 2026-12-21 (205 s),
on the present pull-up order with A'+X' next to `xb`; that run gave the same NULL leakage, delays and energies
for TH22 and TH23 as the tables below, to the digits shown. Each run measures the netlists that
`signoff extract` wrote from the cells as drawn, with the kit's combined models, gmin 1e-18 from
`signoff/otter_ncl.toml`, and ngspice in the HSPICE mode that signoff uses. The kit cells are extracted and
measured in the same run by the same benches.

| corner | process | temperature | VDD |
|---|---|---|---|
| tt 25 C | tt | 25 C | 1.80 V |
| tt 100 C | tt | 100 C | 1.80 V |
| ss 100 C | ss | 100 C | 1.60 V |

### NULL leakage

The figure is VDD times the current drawn from VPWR and VPB with every input low, in pW.

| gate | tt 25 C | tt 100 C | ss 100 C | kit cell | tt 25 C | tt 100 C | ss 100 C | ratio tt 25 C | ratio tt 100 C | ratio ss 100 C |
|---|---|---|---|---|---|---|---|---|---|---|
| TH22 | 0.0200 | 8.49 | 3.30 | and2_1 | 2.71 | 19.9 | 6.28 | 0.007 | 0.43 | 0.53 |
| TH23 | 0.0212 | 10.6 | 4.58 | maj3_1 | 2.72 | 22.9 | 7.17 | 0.008 | 0.46 | 0.64 |
| TH34w2 | 0.0231 | 10.9 | 4.58 | none | | | | | | |

Each gate leaks less than its kit cell at every corner. At 25 C the kit cells' plain `pfet_01v8_hvt` output
device draws about 1.5 pA of body current, which the special device does not, so the ratio there comes from the
models. At 100 C the advantage is a factor of 1.6 to 2.3.

### Delay, energy and area

Delays run from A at 50 % to X at 50 %, with a 50 ps (20 % to 80 %) ramp on A and 5 fF on X. The rise arc has
the other inputs at the state in which A completes the set condition (TH22: B high; TH23: B high, C low;
TH34w2: B high, C and D low; and2_1: B high; maj3_1: B high, C low). The fall arc of a gate has every other
input low, because X falls only when the last input falls, and the kit cells fall with the same side inputs as
they rise.
Energy is drawn from VPWR and VPB from the start of the ramp until X is within 1 % of its rail, less the NULL
leakage over that window.

| gate | corner | rise (ps) | fall (ps) | rise (fJ) | fall (fJ) | kit rise (ps) | kit fall (ps) | kit rise (fJ) | kit fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| TH22 | tt 25 C | 249 | 327 | 26.1 | 17.4 | 133 | 152 | 23.1 | 12.1 |
| TH22 | tt 100 C | 258 | 323 | 26.3 | 17.9 | 133 | 150 | 23.3 | 12.5 |
| TH22 | ss 100 C | 524 | 712 | 20.6 | 13.7 | 210 | 240 | 18.5 | 9.8 |
| TH23 | tt 25 C | 302 | 612 | 31.1 | 18.3 | 167 | 385 | 22.8 | 18.9 |
| TH23 | tt 100 C | 318 | 604 | 31.7 | 19.2 | 171 | 369 | 23.0 | 19.9 |
| TH23 | ss 100 C | 637 | 1372 | 24.3 | 14.5 | 276 | 656 | 18.3 | 15.1 |
| TH34w2 | tt 25 C | 324 | 782 | 31.9 | 20.3 | | | | |
| TH34w2 | tt 100 C | 340 | 757 | 32.2 | 21.3 | | | | |
| TH34w2 | ss 100 C | 685 | 1828 | 25.0 | 16.4 | | | | |

| gate | area (um2) | kit cell | kit area (um2) | ratio |
|---|---|---|---|---|
| TH22 | 8.758 | and2_1 | 6.256 | 1.40 |
| TH23 | 14.232 | maj3_1 | 10.010 | 1.42 |
| TH34w2 | 19.706 | none | | |

The gates are slower than their kit cells at every corner: TH22 by 1.9 to 3.0 times and TH23 by 1.6 to 2.3
times, with the widest gap at ss 100 C. Both kit cells drive X from a 1 um pfet and a 0.65 um nfet, where every
otter_ncl device is 0.36 um wide, and the gates' nfets off at NULL are longer. The NULL wave of TH34w2 is the
slowest figure here (1.8 ns at ss 100 C), through five pfets in series. The gates also draw up to 1.44 times the
kit cells' energy an edge, and take 1.40 and 1.42 times their area (the areas are LEF sizes).

### Leakage by device

Each row is a device on a NULL leakage path, in pA. Channel is its drain current. Body is the sum of its
junction, gate-induced drain leakage, substrate and gate currents. Devices in series carry one path's current,
so the rows of a path do not add up.

| gate | device | where | tt 25 C channel / body | tt 100 C channel / body | ss 100 C channel / body |
|---|---|---|---|---|---|
| TH22 | `MPO` | output pfet, X to VPWR | 0.0089 / 0.00042 | 2.31 / 1.06 | 0.153 / 1.11 |
| TH22 | `MNSA` | set, on `xb` | 0.00055 / 0.00030 | 0.279 / 0.471 | 0.0211 / 0.388 |
| TH22 | `MNSB` | set, on VGND | 0.00030 / 0.00013 | 0.0327 / 0.123 | 0.00017 / 0.0105 |
| TH22 | `MNHX` | hold1, on `xb` | 0.00097 / 0.00028 | 0.370 / 0.419 | 0.0216 / 0.382 |
| TH22 | `MNHA` | hold1, on VGND | 0.00024 / 0.00010 | 0.0187 / 0.0711 | 0.00008 / 0.0047 |
| TH22 | `MNHB` | hold1, on VGND | 0.00024 / 0.00028 | 0.0187 / 0.191 | 0.00008 / 0.0120 |
| TH23 | `MPO` | output pfet | 0.0089 / 0.00042 | 2.31 / 1.06 | 0.153 / 1.11 |
| TH23 | `MNPC`, `MNPX` | (A+B)(C+X), on `xb` (each) | 0.00055 / 0.00030 | 0.279 / 0.471 | 0.0211 / 0.388 |
| TH23 | `MNPA`, `MNPB` | (A+B)(C+X), on VGND (each) | 0.00030 / 0.00013 | 0.0327 / 0.123 | 0.00017 / 0.0105 |
| TH23 | `MNSB`, `MNSC` | AB and CX, on `xb` (each) | 0.00055 / 0.00030 | 0.279 / 0.471 | 0.0211 / 0.388 |
| TH23 | `MNSA`, `MNSX` | AB and CX, on VGND (each) | 0.00030 / 0.00013 | 0.0327 / 0.123 | 0.00017 / 0.0105 |
| TH34w2 | `MPO` | output pfet | 0.0089 / 0.00042 | 2.31 / 1.06 | 0.153 / 1.11 |
| TH34w2 | `MNPX` | (A+X)(B+C+D), on `xb` | 0.00090 / 0.00046 | 0.372 / 0.536 | 0.0216 / 0.389 |
| TH34w2 | `MNPA` | (A+X)(B+C+D), on `xb` | 0.00090 / 0.00028 | 0.372 / 0.418 | 0.0216 / 0.382 |
| TH34w2 | `MNPB` | (A+X)(B+C+D), on VGND | 0.00025 / 0.00011 | 0.0184 / 0.0700 | 0.00008 / 0.0045 |
| TH34w2 | `MNPC`, `MNPD` | (A+X)(B+C+D), on VGND (each) | 0.00025 / 0.00028 | 0.0184 / 0.181 | 0.00008 / 0.0112 |
| TH34w2 | `MNSA` | AX, on `xb` | 0.00055 / 0.00030 | 0.279 / 0.471 | 0.0211 / 0.388 |
| TH34w2 | `MNSX` | AX, on VGND | 0.00030 / 0.00013 | 0.0327 / 0.123 | 0.00017 / 0.0105 |
| TH34w2 | `MNSB` | BCD, on `xb` | 0.00050 / 0.00030 | 0.279 / 0.472 | 0.0211 / 0.388 |
| TH34w2 | `MNSC` | BCD, middle | 0.00024 / 0.00018 | 0.0312 / 0.138 | 0.00017 / 0.0106 |
| TH34w2 | `MNSD` | BCD, on VGND, L 0.16 | 0.00014 / 0.00005 | 0.00325 / 0.0140 | 0.000002 / 0.00009 |
| and2_1 | `X1` | output pfet, 1 x 0.15 um `pfet_01v8_hvt` | 0.0046 / 1.50 | 5.66 / 3.67 | 0.434 / 2.42 |
| and2_1 | `X5` | A nfet, on the inner node | 0.0025 / 0.00064 | 0.749 / 1.24 | 0.0806 / 1.04 |
| and2_1 | `X2` | B nfet, on VGND | 0.0022 / 0.00015 | 0.266 / 0.242 | 0.0016 / 0.0395 |
| maj3_1 | `X1` | output pfet, 1 x 0.15 um `pfet_01v8_hvt` | 0.0046 / 1.50 | 5.66 / 3.42 | 0.434 / 2.17 |
| maj3_1 | `X13`, `X7`, `X10` | nfets on the inner node (each, `X13` first) | 0.0024 / 0.00059, 0.00029, 0.00029 | 0.667 / 1.14, 0.544, 0.544 | 0.0775 / 0.984, 0.386, 0.386 |
| maj3_1 | `X4`, `X8`, `X9` | nfets on VGND (each) | 0.0022 / 0.00012 | 0.276 / 0.196 | 0.0020 / 0.0378 |

At tt 100 C the output pfet's channel leads, and at ss 100 C most of what is left is junction current: about
1.1 pA from the p diffusion of X and 0.4 pA from each nfet drain on `xb`. A longer L does not touch either,
which is why the layout of those drains was part of the choice.

## How the sizes were chosen

### Sizes that can be drawn

The rows hold 0.36 um of diffusion, so every device is 0.36 um wide, and a wider device would be fingers that
leak like 0.36 um devices. The plain `nfet_01v8` and `pfet_01v8_hvt` have no model below 0.42 um, so the study
does not sweep them. The special devices' model bins cover L 0.15 to 0.18 um, and the generator draws 0.15 to
0.17 um at the 0.46 um gate pitch (`max_length` in `library/template.toml`). L 0.18 um draws clean in DRC and
LVS, but ngspice in the HSPICE mode that signoff uses finds no model bin at exactly 0.18 um ("could not find a
valid modelname" in signoff's `logic` check), so the library stops at 0.17 um.

### The sweep

`make study-leakage` sweeps each device that is off at NULL (every nfet gated by an input or X, and the output
pfet) over L 0.15, 0.16 and 0.17 um, one position at a time with the others held, on the extracted netlist. A
longer L shrinks the diffusion beside the gate, and the sweep takes that from the extracted areas (W times half
the change of L on each side). A length is scored by the geometric mean over the three corners of its NULL
leakage against the current choice. It is not taken if it leaks more than 0.5 % above the current choice at
any corner. Scores within 0.5 % of the least tie, and a tie keeps the current length, else the shortest tied
length is taken. The descent repeats until nothing changes, at most three passes. With every length equal to
the library's, the estimated areas put TH23 within 0.9 % of its extracted netlist at tt 25 C and within 0.01 %
at 100 C. A stacked output pfet (two 0.36 um pfets in series, the one on X at
0.15 um) costs a site and delay, so it is taken only when it cuts the NULL leakage by 10 % at every corner.

On the chosen gates the descent converged in one pass and changed no length. The scores of the other lengths at
that pass show the margins.

| gate | device | L 0.15 | L 0.16 | L 0.17 |
|---|---|---|---|---|
| TH22 | `MNHX` | 1.115 | 1.050 | chosen |
| TH22 | `MNSA` | 1.066 | 1.025 | chosen |
| TH22 | `MNSB` | 1.031 | 1.014 | chosen |
| TH22 | `MNHA`, `MNHB` | 1.022 | 1.010 | chosen |
| TH22 | `MPO` | chosen | 3.52 | 4.36 |
| TH23 | `MNPC`, `MNPX` | 1.070, 1.072 | 1.025, 1.027 | chosen |
| TH23 | `MNSB`, `MNSC` | 1.054 | 1.022 | chosen |
| TH23 | `MNPA`, `MNPB` | 1.039 | 1.012 | chosen |
| TH23 | `MNSA`, `MNSX` | 1.032 | 1.011 | chosen |
| TH23 | `MPO` | chosen | 3.49 | 4.32 |
| TH34w2 | `MNPX`, `MNPA` | 1.119, 1.117 | 1.043, 1.039 | chosen |
| TH34w2 | `MNSA`, `MNSB` | 1.050, 1.049 | 1.017 | chosen |
| TH34w2 | `MNSX` | 1.027 | 1.006 | chosen |
| TH34w2 | `MNPB`, `MNPC`, `MNPD` | 1.024 | 1.004 | chosen |
| TH34w2 | `MNSC` | 1.012 | 1.002 | chosen |
| TH34w2 | `MNSD` | 0.999 | chosen | 0.995 |
| TH34w2 | `MPO` | chosen | 3.40 | 4.21 |

Each nfet with its drain on `xb` gains 5 to 12 % in the mean from L 0.17 um against 0.15 um, and each nfet on
VGND 0.1 to 4 %. `MNSD` at the foot of TH34w2's BCD stack is the one tie: 0.17 um leaks 0.5 % less than the
0.16 um drawn, and the descent kept it. The descent also ran from L 0.15 um on every swept device of the drawn gates (the cells rebuilt
at L 0.15 um and extracted, in a run at commit 552b732 with `--out build/study/forms/drawn015`). It reached
the same lengths in TH23. In TH22 it stopped at 0.16 um on `MNHA` and `MNHB`, and in TH34w2 at 0.15 um on
`MNSD`, each within the tie. With the estimated areas those lengths leak 4.2 % more than the library's TH22 at
tt 25 C (0.0209 against 0.0200 pW), 0.2 % more in TH34w2, and at most 0.3 % more at 100 C, with delays within
2 ps. A longer output pfet leaks 3.4 to 4.4 times as much in the mean, because of the gate-induced drain
leakage in the pfet model's bin. At tt 25 C that current of `MPO` is zero at L 0.15 um, 0.57 pA at 0.16 um and
1.08 pA at 0.17 um (`sweep.csv` of the same run), so `MPO` stays at 0.15 um.

The stacked output pfet cut the NULL leakage by 62 to 75 % at tt 25 C and by 27 to 35 % at tt 100 C, but by only
1.0 to 1.4 % at ss 100 C, where the junctions of X and `xb` dominate. It is not taken in any gate.

### Layout and form

The length is not the only lever. The table follows each gate from the cells of commit a385ceb (every
device 0.36 x 0.15 um, TH23 in four networks) through the drawn layouts of this page at L 0.15 um to the chosen
lengths. The first two columns come from study runs on those netlists (`--out build/study/forms/base` at commit
c804e25, and `build/study/forms/drawn015` at commit 552b732).

| gate | commit a385ceb, L 0.15 um (pW, tt 25 C / tt 100 C / ss 100 C) | drawn layout, L 0.15 um | chosen |
|---|---|---|---|
| TH22 | 0.0346 / 13.7 / 5.86 | 0.0337 / 11.7 / 4.10 | 0.0200 / 8.49 / 3.30 |
| TH23 | 0.0508 / 19.0 / 7.89 | 0.0407 / 15.2 / 6.03 | 0.0212 / 10.6 / 4.58 |
| TH34w2 | 0.0453 / 19.1 / 7.96 | 0.0445 / 17.1 / 6.17 | 0.0231 / 10.9 / 4.58 |

The layout step shares the nfet drains on `xb` in pairs. In the first TH22 the drains of `MNSA` and `MNHX` were
apart, with an empty column between them (0.28 um2 of n diffusion on `xb`). Side by side they share one
diffusion between two gates (0.10 um2 at L 0.17 um), and the cell lost a site as well. A search of the 2,880
orders of TH22's six gate columns with no empty column, run with the generator's placer and router and kept
to those with the two drains side by side, found four that route, all 8 sites wide. TH34w2 moved its space
column away from `xb` in the same way (see "Two-row cells" in the guide). This step cut the NULL leakage at
ss 100 C by 22 to 30 %, where the junction current dominates, and the longer nfets cut it by a further 20 to
26 % there and by 27 to 36 % at tt 100 C.

TH23 has two forms. The four-network form (22 transistors, 15 sites) of commit a385ceb was drawn again with its
set and hold nfets at L 0.17 um, extracted and measured by the study in a run at commit 06412cf
(`otter-lint study-leakage otter_ncl__th23_1 --netlist ... --out build/study/forms/th23_four`). Its nfet drains
on `xb` are four, one pair shared and one pair spanning an empty column.

| TH23 form | NULL tt 25 C / tt 100 C / ss 100 C (pW) | rise / fall at ss 100 C (ps) | energy rise / fall at tt 25 C (fJ) | area (um2) |
|---|---|---|---|---|
| four networks, L 0.17 um | 0.0240 / 12.8 / 6.34 | 639 / 1452 | 26.7 / 22.5 | 16.422 |
| complementary, chosen | 0.0212 / 10.6 / 4.58 | 637 / 1372 | 31.1 / 18.3 | 14.232 |

The complementary form leaks 12 to 28 % less and is 13 % smaller. Its rise is within 1.4 % of the other
form's and its fall 2.5 to 5.5 % faster, although its reset path has four pfets in series against three. It
draws 16 % more energy on the rise and 19 % less on the fall. TH23 takes the complementary form. A search of the
four-network orders with both pairs of `xb` drains shared kept the present order and moved its empty columns (56
orders); none routed, so the four-network form was not measured with that layout. Neither this search nor the
one for TH22 is kept in the project.

TH34w2 stays in the complementary form. Its four-network form was never drawn in two rows, so it was not
measured. It has three nfet drains on `xb` against four, which at best share as one pair and one drain at a
diffusion end, about the same n diffusion as the complementary form's two shared pairs, and its three nfet
paths at NULL are single stacks where the complementary form's (A+X)(B+C+D) has two top devices in parallel.
That reasoning is not a measurement.

## gmin

The study solves each NULL point again at gmin 1e-15 in the same session, which shows what the earlier setting
added.

| cell | tt 25 C, gmin 1e-18 / 1e-15 | tt 100 C | ss 100 C |
|---|---|---|---|
| TH22 | 0.0200 / 0.0298 (+48.9 %) | 8.49 / 8.50 (+0.1 %) | 3.30 / 3.31 (+0.2 %) |
| TH23 | 0.0212 / 0.0378 (+78.6 %) | 10.6 / 10.6 (+0.2 %) | 4.58 / 4.59 (+0.3 %) |
| TH34w2 | 0.0231 / 0.0394 (+70.6 %) | 10.9 / 10.9 (+0.1 %) | 4.58 / 4.59 (+0.3 %) |
| and2_1 | 2.71 / 2.72 (+0.2 %) | 19.9 / 19.9 (+0.0 %) | 6.28 / 6.29 (+0.1 %) |
| maj3_1 | 2.72 / 2.74 (+0.5 %) | 22.9 / 22.9 (+0.1 %) | 7.17 / 7.18 (+0.1 %) |

At 25 C, where the gates leak about 0.02 pW, gmin 1e-15 adds half as much again or more, so `signoff/otter_ncl.toml`
sets 1e-18, and every check of signoff and the study ran at it. At 100 C the shift is under 0.5 %.

## Checks of the figures

Each cell's NULL leakage is checked against a second simulation, the sum of its leakage paths each solved alone
(an off device or a stack of off devices from a held node to its rail, with its extracted areas and the full
supply across it). The study fails when they differ by more than 10 %.

| cell | tt 25 C, paths / cell (pW) | tt 100 C | ss 100 C |
|---|---|---|---|
| TH22 | 0.0201 / 0.0200 (+0.31 %) | 8.49 / 8.49 (+0.00 %) | 3.30 / 3.30 (-0.01 %) |
| TH23 | 0.0220 / 0.0212 (+3.89 %) | 10.6 / 10.6 (+0.01 %) | 4.58 / 4.58 (-0.02 %) |
| TH34w2 | 0.0231 / 0.0231 (+0.22 %) | 10.9 / 10.9 (+0.00 %) | 4.58 / 4.58 (-0.02 %) |
| and2_1 | 2.71 / 2.71 (-0.01 %) | 19.9 / 19.9 (-0.00 %) | 6.28 / 6.28 (-0.00 %) |
| maj3_1 | 2.72 / 2.72 (+0.01 %) | 22.9 / 22.9 (+0.00 %) | 7.17 / 7.17 (-0.01 %) |

The widest gap is TH23 at tt 25 C (+3.9 %). The delays and energies are checked by
`test_arc_by_a_second_method` in `tests/test_study.py`, which reads the saved waveform of TH22 at tt 25 C
again in Python and holds both edges of both figures to the ngspice measurements within 2 %. Run at commit
1ce5e13, the two agreed within 0.01 % (rise 214.76 ps and 23.65 fJ, fall 296.04 ps and 15.06 fJ, on the
netlist in `tests/cases/study_th22.spice`).

signoff's `dc_CELL` benches measure NULL leakage too, in their own ngspice sessions at tt 25 C and ss 100 C.
In `.ci/run` on a clean clone of main at commit 1ce5e13 they gave TH22 0.0201 and 3.30 pW, TH23 0.0214 and
4.58 pW, and TH34w2 0.0229 and 4.58 pW, within 1 % of the table above.

## What is open

- The gates are 1.6 to 3.0 times slower than their kit cells (above). No cell in this study has a drive
  above 1.
- TH33 is not built, so it has no comparison with and3_1.
- The figures come from the study's own benches, at one slew and one load. The characteriser and its Liberty
  (output slew, every arc, the full index grid) are not built yet.
- The four-network TH34w2 and a four-network TH23 with shared `xb` drains were not drawn, so they were not
  measured.
