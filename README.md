# otter-lint

otter-lint builds and checks standard-cell libraries for the SKY130 PDK. It is proved on otter_ncl, a library
of NULL Convention Logic (NCL) threshold gates with hysteresis. The cells sit in a row 2.38 um high with 7
met1 tracks, on their own site `otter7t`, which is 0.46 um wide. The parts built from the library rest in the
NULL state for most of their life, so the figure that the design minimises is leakage with every input at
NULL.

Each cell is generated from its schematic and a generator recipe, so the layout follows the schematic and LVS
checks the generator. The library is signed off by the installed command `signoff`.

## The library

A threshold gate asserts X when its set condition is met and deasserts X when every input is low. Between
the two it holds X. The cells built now are listed below.

| cell | function | X is asserted when | X is deasserted when | site |
|---|---|---|---|---|
| `otter_ncl__th22_1` | TH22 | A and B are high | A and B are low | `otter7t` |
| `otter_ncl__th23_1` | TH23 | two of A, B and C are high | A, B and C are low | `otter7t` |
| `otter_ncl__th34w2_1` | TH34w2 (A weighs 2) | A and one of B, C and D are high, or B, C and D are high | A, B, C and D are low | `otter7t2` |
| `otter_ncl__tap_1` | well taps (ntap under VPWR, ptap under VGND) | | | `otter7t` |
| `otter_ncl__fill_1` | filler, the row's rails, wells, implants and hvtp with no device | | | `otter7t` |

TH34w2 does not route in one row, so it is drawn two rows high on the site `otter7t2` (0.46 um by 4.76 um),
with VGND at the bottom and top edges and VPWR in the middle. When you floorplan a block, give `otter7t2` as
an additional site beside `otter7t`.

Every cell has the supplies VPWR, VGND, VPB and VNB. The row cells carry no taps, so every row needs
`otter_ncl__tap_1` cells as well. The other cells of the specification are not built yet, and each of them
has a row in `signoff/pending`. The user guide is `doc/guide.md`.

## What you need

These tools must be on your PATH:

| tool | command |
|---|---|
| Python 3.11 or newer | `python3.11`, or `python3` where there is no `python3.11` |
| GNU make, rsync | `make`, `rsync` |
| sign-off | `signoff` |
| Magic, Netgen | `magic`, `netgen` |
| KLayout | `klayout` |
| ngspice | `ngspice` |
| Icarus Verilog | `iverilog` |
| Yosys | `yosys` |
| OpenROAD, OpenSTA | `openroad`, `sta` |

`PDK_ROOT` must name the folder that holds `sky130A`. The Python packages (gdstk, klayout, numpy,
liberty-parser and pytest) are pinned in `requirements.txt` and installed into `.venv` by `make`.

`make` creates `.venv` with `python3.11` when that is on your PATH, and with `python3` when it is not. To
use another interpreter, name it, for example `make PYTHON=python3.13`. The venv stage clears any `.venv` that it
finds, so the new interpreter replaces the old one. otter-lint asks for Python 3.11 or newer. The pinned
gdstk, klayout and numpy had wheels for Python 3.11 to 3.14, and none for 3.15, when pip was asked for
them on 2026-12-20.

| Python | run | result |
|---|---|---|
| 3.11.7 | `.ci/run`, every stage, on clean clones of main at commits 983ac75 and 3764986 | passed |
| 3.13.5 | `make venv unit PYTHON=python3.13` on a clean clone of main at commit 2ef764d | passed, 978 unit tests in 309.7 s |

Python 3.12 and 3.14 have not been run.

The project needs `signoff` for its sign-off, because every check that the library is held to is run by
`signoff run signoff/otter_ncl.toml`. The last line of that run is the verdict, and only a run whose last line
is SIGNOFF PASS is signed off. The Liberty that the characteriser writes for the kit counterparts is held to
the kit's own tables by `signoff run signoff/kit_models.toml`, which is read the same way.

| last line | exit code | meaning |
|---|---|---|
| SIGNOFF PASS | 0 | every check passed, and the library is signed off |
| SIGNOFF OPEN | 0 | every failure stands on `signoff/pending`, and the library is not signed off |
| SIGNOFF FAIL | 1 | a check failed that is not on `signoff/pending` |
| SIGNOFF ERROR | 2 | the configuration could not be read |

Note that `make` passes on SIGNOFF OPEN, because signoff exits 0. The open items are printed at the end of
every run so that you can see what is still missing.

## Building and testing

On a fresh machine, two commands do all the set-up. Run them from the repository root.

```
make
make test
```

`make` creates the Python environment, builds the GDS and LEF of every cell into `build/`, runs otter-lint's
own checks on them and on sky130_fd_sc_hd, routes the block, characterises the gates into Liberty and Verilog
timing models, characterises their kit counterparts the same way, runs both sign-off configurations, writes
the comparison with the kit and prints the open items. `make test` runs the unit tests first and then does
the same. It is the command
that CI runs, through `.ci/run`. That script installs make and rsync when they are missing, fails when `signoff` or
one of the EDA tools above is not on PATH, and runs `make test` with an empty temporary HOME, so nothing in
your home folder is read.

| target | what it does |
|---|---|
| `all` | the default: `venv`, `layout`, `qa`, `block`, `kit-extract`, `characterise`, `kit-characterise`, `study-hd`, `signoff`, `signoff-kit`, `kit-comparison` and `pending` |
| `test` | `venv`, `unit` and then the same as `all`, in that order, stopping at the first failure |
| `venv` | creates `.venv` and installs `requirements.txt` and otter-lint into it |
| `layout` | writes `build/gds/CELL.gds` and `build/lef/CELL.lef` for every cell, and the LEF of both sites, `build/lef/otter_ncl_sites.lef` |
| `qa` | runs `otter-lint check`, the grid, wells and pin access checks, on every otter_ncl cell in `build/`, and fails on any finding; then `otter-lint openroad-access`, which compares the pin access check with OpenROAD's pin access on one instance of each cell, pin by pin, and prints the counts (files in `build/qa/openroad/`) |
| `extract` | writes `build/extracted/CELL.spice` of every cell with `signoff extract` |
| `characterise` | runs `extract`, then `otter-lint characterise`, one ngspice session for each gate and corner with `JOBS` at once (default: every core), which writes `build/lib/otter_ncl__CORNER.lib` (sessions in `build/characterise/`), and the Verilog timing models `build/verilog/CELL.v` from the tt Liberty |
| `kit-characterise` | runs `kit-extract`, then `otter-lint characterise --config signoff/kit_models.toml` on and2_1, and3_1 and maj3_1 at tt and ss, which writes `build/kit/lib/kit_models__CORNER.lib` |
| `views` | rebuilds the layout and the timing and power views, and copies them to `views/lef/`, `views/lib/`, `views/verilog/` and `views/kit/` |
| `block` | places and routes the full adder `block/fa` in OpenROAD, one stage at a time, streams its GDS with KLayout and runs `block-sim` (files in `build/block/fa/`) |
| `block-floorplan` to `block-final` | one OpenROAD stage of the block each (`floorplan`, `tapcell`, `pdn`, `place`, `fill`, `route`, `final`), reading the database that the stage before wrote |
| `block-planted`, `block-stream` | the planted two-row cell on a VPWR edge, which must stop the flow, and the block's GDS |
| `block-sim` | runs the block's Icarus Verilog testbench on the routed netlist `build/block/fa/7_final.v` |
| `kit-extract` | writes `build/extracted/` netlists of sky130_fd_sc_hd__and2_1, and3_1 and maj3_1 with `signoff extract signoff/kit_models.toml`, for the benches and the kit's Liberty |
| `study-hd` | runs `otter-lint study`: the grid, wells and pin access checks on all 437 cells of sky130_fd_sc_hd, then signoff's `drc`, `lef` and `abutment` and the OpenROAD pin access comparison on the kit cells of `signoff/hd.toml`; it writes `HD_REPORT` (default `build/study/hd/hd_findings.md`) and fails only when it could not run |
| `bench-qa` | times the grid, wells and pin access checks on all 437 kit cells on one core (`taskset -c 0`); not part of `test` |
| `study-leakage` | the NULL leakage study of TH22, TH23 and TH34w2 beside and2_1 and maj3_1, with `STUDY_JOBS` ngspice sessions at once (default 4); writes `build/study/leakage/` and is not part of `test` |
| `unit` | runs the unit tests in `tests/` (a run that collects no test fails) |
| `signoff` | runs `signoff run signoff/otter_ncl.toml -v`, which prints every item that passed too, and when that exits non-zero prints the open items and fails |
| `signoff-kit` | runs `signoff run signoff/kit_models.toml -v`, which holds the kit cells' tt Liberty to the kit's own tables, and fails like `signoff` |
| `kit-comparison` | writes `KIT_REPORT` (default `build/report/kit_comparison.md`), the gates beside their kit counterparts from both Liberty files of each corner; it fails when its median error against the kit's tt tables differs from signoff's `reference` figure by more than 0.1 points or is taken over another number of entries |
| `pending` | prints `signoff/pending`, and fails when the file is missing |
| `clean` | removes `build/` |

The files in `views/` are committed, and signoff's `rebuilt` check compares them with the ones just built
(Liberty figures within 1 %), in `signoff/otter_ncl.toml` and, for `views/kit/`, in `signoff/kit_models.toml`. When you change a cell or the characteriser, run `make views` and commit the new
views with it. To build only some cells, name
them, for example `.venv/bin/otter-lint layout otter_ncl__th22_1`.

## Repository layout

| folder | contains |
|---|---|
| `otter_lint/` | the Python package: command line, stage timer, template loader, kit files, the threshold gates read from each cell's `definition.json` (`gates.py`), the layout generator (`layout/`), the QA checks and the kit study (`qa/`), the block testbench runner (`blocksim.py`), the ngspice runner, netlist reader and corner table (`spice/`), the characteriser with its Liberty and Verilog writers (`characterise/`), the Liberty reader (`libfile.py`), the hold and NULL leakage bench (`bench/dc.py`), the NULL-DATA-NULL bench (`bench/ndn.py`), the fall history bench (`bench/fall.py`), the leakage study (`study/`) and the kit comparison report (`report/`) |
| `library/` | `template.toml` with the row's rules, `cells/FAMILY/` for each cell family with its schematic, generator recipe, Verilog model and `definition.json`, and `kit/FAMILY/definition.json` for the kit counterparts that the characteriser runs |
| `signoff/` | the sign-off configuration `otter_ncl.toml`, the kit counterparts' configuration `kit_models.toml`, the locked limits, the kit study's configuration `hd.toml` and the open items in `pending` |
| `block/` | the routed block `fa`: structural Verilog, OpenROAD scripts in `flow/`, the KLayout stream script and its layer map, and the testbench |
| `tests/` | unit tests, with `cases/` for inputs written here, `fixtures/` for files from elsewhere and `faults/` for deliberate-bug patches |
| `doc/` | the user guide (`guide.md`), the leakage study (`leakage.md`), the comparison with the kit (`kit_comparison.md`), the findings on sky130_fd_sc_hd (`reports/hd_findings.md`) and the design review table (`design_review.rst`) |
| `views/` | the committed LEF, Liberty of each corner (`lib/`), Verilog timing models (`verilog/`) and the kit counterparts' Liberty (`kit/`) |

## Budget

A CI run must end within 60 minutes on a 2-core machine, which gives about 100 core-minutes. Every stage
prints a line `stage NAME: wall W s, core C s` when it ends, where the core time is the CPU time of all its
child processes. The figures below are taken from those lines in one CI run, which is named here with them.
The `venv` stage prints its own line too, and in CI it includes the download of the pinned packages.

| stage | runs | wall | core |
|---|---|---|---|
| `venv` | creating `.venv` and installing the pinned packages | 36.4 s | 35.8 s |
| `unit` | the unit tests, among them short ngspice runs of the benches, the study and the characteriser, the NULL-DATA-NULL bench on the cut TH34w2 schematic at tt and ss, one OpenROAD pin access run, and the QA checks on the kit in the study's tests | 255.6 s | 322.2 s |
| `layout` | the layout generator on every cell, and the site LEF | 11.4 s | 13.3 s |
| `qa` | `otter-lint check`, the grid, wells and pin access checks on every otter_ncl cell | 0.9 s | 1.8 s |
| `qa-openroad` | `otter-lint openroad-access`, OpenROAD's pin access on one instance of each cell, compared with the check | 5.7 s | 6.6 s |
| `block-floorplan` | OpenROAD floorplan, tracks and pins of `block/fa` | 0.2 s | 0.2 s |
| `block-tapcell` | tap cells | 0.2 s | 0.2 s |
| `block-pdn` | power grid | 0.2 s | 0.2 s |
| `block-place` | placement and `check_power_grid` | 0.2 s | 0.2 s |
| `block-fill` | fillers | 0.2 s | 0.2 s |
| `block-route` | global and detailed route on two threads, and `check_antennas` | 7.1 s | 11.6 s |
| `block-final` | ODB, DEF and routed netlist | 0.2 s | 0.2 s |
| `block-planted` | the two-row cell moved onto a VPWR edge, which must stop the flow | 0.2 s | 0.2 s |
| `block-stream` | GDS of the block with KLayout | 0.2 s | 0.2 s |
| `block-sim` | the testbench on the routed netlist | 0.1 s | 0.1 s |
| `kit-extract` | `signoff extract signoff/kit_models.toml`, and2_1, and3_1 and maj3_1 | 1.6 s | 3.6 s |
| `extract` | `signoff extract` of every otter_ncl cell | 1.5 s | 4.8 s |
| `characterise` | `otter-lint characterise`, TH22, TH23 and TH34w2 at tt and ss with the settled fall runs, six ngspice sessions on 8 cores | 275.2 s | 886.7 s |
| `verilog` | the Verilog timing models from the tt Liberty | 1.2 s | 2.1 s |
| `kit-characterise` | `otter-lint characterise --config signoff/kit_models.toml`, and2_1, and3_1 and maj3_1 at tt and ss, six sessions | 93.8 s | 301.5 s |
| `study-hd` | `otter-lint study`: the grid, wells and pin access checks on 437 kit cells, then signoff's `drc`, `lef` and `abutment` (50.3 s) and OpenROAD's pin access (26.7 s on one thread) on the 34 cells of `signoff/hd.toml` | 79.8 s | 119.4 s |
| `signoff` | `signoff run signoff/otter_ncl.toml -v`, with the hold, leakage, NULL-DATA-NULL and fall history benches and eight faults | 195.7 s | 810.0 s |
| `signoff-kit` | `signoff run signoff/kit_models.toml -v` | 6.3 s | 15.1 s |
| `kit-comparison` | the comparison report from both Liberty files of each corner | 2.1 s | 2.9 s |
| `pending` | printing `signoff/pending` | 0.0 s | 0.0 s |

These figures come from `.ci/run` on a clean clone of main at commit 2d56434 on 2026-12-21, on an 8-core
machine, with TH22, TH23, TH34w2, the tap cell, the fill cell, the routed block, the hold, leakage,
NULL-DATA-NULL and fall history benches, the QA checks, the OpenROAD pin access comparison, the kit study, the
characteriser and the kit counterparts. The stages add up to 976 s of wall time and 2,539 s (42.3 minutes) of
CPU time, and the run ended with SIGNOFF PASS for `signoff/otter_ncl.toml` and for `signoff/kit_models.toml`.
The rows of `signoff/pending` are the parts of the specification not built yet, so no release is cut. The run
has not been timed on 2 cores, but its CPU time is 42 % of the 100 core-minutes. The two characterisation
stages take 1,188 s of it, because every transient of an arc or a toggle runs at a time step of 5 ps (the
guide's "Grid and thresholds").
The run at commit 983ac75, before the settled fall runs and the fall history benches, took 2,421 s of CPU in
all, 1,259 s of it in the two characterisation stages and 430.5 s in `signoff`; the same characteriser took
933 s of CPU in the run at commit aa11c04, so the CPU time of one stage can differ by a third between runs on
this machine, and the reason was not looked into. On 2 cores the characterisation would take about 590 s.
The `study-hd` stage grew from 20.0 s in the run at e777546 to 93.0 s in the run at 983ac75, because signoff
now runs on 34 kit cells instead of 10 and OpenROAD's pin access runs on them too.
`make study-leakage` is not part of CI. With `STUDY_JOBS=7` it took 179 s of wall time and 1,046 s of CPU time
at commit 1ce5e13, and 205.8 s and 1,213.1 s on a clean clone at commit 520d2e7.

The otter-lint checks on all 437 kit cells must stay under 10 s on one core. `make bench-qa` pins them to one
core with `taskset -c 0` and times them with the kit read included. Three runs on the CI clone at commit
983ac75 took 4.56 s, 3.89 s and 4.06 s (the slowest: kit read 0.85 s, grid 1.23 s, wells 0.17 s, pin access
2.28 s). The same benchmark on the checks of commit e49061e, before the router model and the GDS grid, took
2.19 s to 2.74 s.

The NULL-DATA-NULL benches run inside the `signoff` stage, one ngspice session for each gate and corner. The
table gives each run's time as the bench printed it in the CI run at 2d56434, and the slowest settling of X after
an edge against the window. `ndn_th34w2` at tt took 69.2 s, against 98.5 s at ss in the run at 983ac75 and 80.1 s
for 312,943 time points in the run at e777546, so `signoff/otter_ncl.toml` gives it `minutes = 3`, which still
leaves room for a machine 1.8 times as slow. The other two are given 1 minute each. The unit stage runs the same
bench on the cut TH34w2 schematic at tt and ss side by side and on the TH22 and TH23 schematics at tt, and it
grew from 152.5 s of wall time in the run at commit aa11c04 to 255.6 s.

| bench | corner | time | ngspice CPU | time points | window | slowest settling |
|---|---|---|---|---|---|---|
| `ndn_th22` | tt_025C_1v80 | 0.6 s | 0.3 s | 1,178 | 2.2 ns | 0.424 ns |
| `ndn_th22` | ss_100C_1v60 | 0.5 s | 0.4 s | 1,178 | 2.2 ns | 0.857 ns |
| `ndn_th23` | tt_025C_1v80 | 3.0 s | 2.8 s | 15,178 | 3.9 ns | 0.790 ns |
| `ndn_th23` | ss_100C_1v60 | 3.0 s | 2.9 s | 15,178 | 3.9 ns | 1.663 ns |
| `ndn_th34w2` | tt_025C_1v80 | 69.2 s | 68.1 s | 317,890 | 5.1 ns | 1.034 ns |
| `ndn_th34w2` | ss_100C_1v60 | 65.3 s | 64.6 s | 317,890 | 5.1 ns | 2.252 ns |

The fall history benches run in the same stage, one ngspice session for each gate and corner, each case at the
characteriser's 5 ps step through waits of up to 300 ns. `signoff/otter_ncl.toml` gives them 5, 10 and 15
minutes, over four times the ngspice time of the same run:

| bench | tt_025C_1v80 ngspice CPU | ss_100C_1v60 ngspice CPU | cases |
|---|---|---|---|
| `fall_th22` | 12.5 s | 13.4 s | 6 |
| `fall_th23` | 85.4 s | 90.9 s | 27 |
| `fall_th34w2` | 148.3 s | 152.5 s | 36 |

The characteriser's time grows with its grid. Each session loads the models once (about 4.5 s) and then
spends about 0.3 s of CPU on each run, which is one transient of an arc at one grid point, of an input
toggled with X held, or of a leakage state. The table gives the CPU time of one session, the mean of tt and ss.
The 6x5 row is from the CI run at commit aa11c04, and the others from `otter-lint characterise --grid G
--jobs 6` on that commit's code (with `--config signoff/kit_models.toml` and both corners for the kit cells).

| grid | TH22 | TH23 | TH34w2 | and2_1 | and3_1 | maj3_1 |
|---|---|---|---|---|---|---|
| 1x1 | 8.1 s (12 runs) | 10.4 s (29) | 17.8 s (73) | 5.9 s (8) | 6.4 s (20) | 7.8 s (20) |
| 2x2 | 10.7 s (22) | 21.7 s (59) | 48.6 s (147) | 7.9 s (16) | 10.9 s (38) | 19.1 s (44) |
| 4x3 | 18.4 s (46) | 46.2 s (131) | 103.4 s (319) | 11.7 s (36) | 18.9 s (80) | 38.4 s (104) |
| 6x5 (the default) | 32.6 s (90) | 87.9 s (263) | 204.9 s (611) | 18.5 s (76) | 35.0 s (152) | 85.8 s (224) |

On the default grid the twelve cells of the specification come to about 620 s of CPU at one corner,
counting TH33 and TH23w2 like TH23, TH22n and TH22d at half again TH22, and INV_1 and BUF_2 at 10 s each, and
no session for TIE, TAP and FILL. Two corners are then about 21 core-minutes, and the kit counterparts add
about 5 more. On 8 cores the wall time is bounded by the TH34w2 session of about 3.5 minutes, and on 2 cores
the characterisation alone takes about 13 minutes of the hour.

Every added cell, drive or corner is charged against this budget before it lands.
