# Review findings

The design review of the first plan found eleven faults, each shown by a failing case, in the cells, the
characterisation, the benches, the block and the CI budget. The plan was corrected for all of them, and each
finding stays open until the test or run below shows the fix. Where that part is not built yet, the table names
the section of otter-lint architecture that it waits for and its row in `signoff/pending`.

| id | finding | closed by | run |
|---|---|---|---|
| R1 | Liberty leakage and signoff's re-simulation use different values of gmin, so every healthy cell fails `arcs` | In part. gmin is set once, to 1e-15, in `[spice] options` of `signoff/otter_ncl.toml`. The characteriser's unit test that it reads that value and signoff `arcs` leakage on TH22 wait for "Characterisation and models" (`spec:view:liberty_tt`, `spec:view:liberty_ss`). | |
| R2 | VPB and VNB are not labelled, so a tapless cell extracts with two unnamed well nodes | VPB is labelled on nwell and VNB on pwell, and both are LEF pins. `signoff extract` and signoff `lvs` on `otter_ncl__th22_1` close it. | `signoff extract signoff/otter_ncl.toml otter_ncl__th22_1` (ports A B VGND VNB VPB VPWR X, bodies on VNB and VPB), and `.ci/run` on a clean clone of main at commit 23fd693, 2026-12-19: `lvs` 6 of 6 and `pex` 3 of 3 items passed |
| R3 | The study on sky130_fd_sc_hd makes `make test` fail on every clone, because kit pins are not on the li1 tracks | Waits for "QA checks" (`spec:report:hd_study`). A test must show that the study exits 0 with findings and non-zero with a missing kit file. | |
| R4 | NULL leakage also flows through single off nfets (the A branch of TH23w2, the reset nfet of TH22d), not only the output pfet | Waits for the leakage study in "Cells" (`spec:report:leakage_study`), whose table breaks leakage down by device, each figure naming its run. | |
| R5 | The 0.36 um least device width was dropped for a reason that is false | Every cell uses 0.36 x 0.15 um devices named `sky130_fd_pr__special_nfet_01v8` and `sky130_fd_pr__special_pfet_01v8_hvt`. signoff `lvs` on every built cell, and signoff `logic` on the extracted TH22 at tt and ss against its Verilog model, close it. `logic` against the Liberty follows with "Characterisation and models" (`spec:view:liberty_tt`). | `.ci/run` on a clean clone of main at commit 23fd693, 2026-12-19: `lvs` 6 of 6 and `logic` 5 of 5 items passed |
| R6 | A TH22 with its hold transistor cut can still pass a DC hold test, because the floating inner node settles near its old value | Waits for "The project's own benches" (`spec:bench:dc_th22`, `spec:fault:th22_hold_cut`). The fault must be caught by `dc_th22` at tt and ss. | |
| R7 | A `function` on X contradicts the hysteresis in the statetable | Waits for "Characterisation and models" (`spec:view:liberty_tt`, `spec:view:liberty_ss`). signoff `logic` and `liberty` must pass on TH22. | |
| R8 | A register reset to DATA beside NULL bits leaves plain gates at their power-up values, so Ko never resolves | Waits for "Routed block" (`spec:block:fa`, `spec:cell:th22n`, `spec:cell:th22d`). The block testbench on the routed netlist must start every gate at x and find no x after reset is released. | |
| R9 | Every fault patch rebuilds the whole library and reroutes the block | Waits for "Faults" (the `spec:fault:*` rows). The time of signoff's `faults` stage, printed in CI, closes it. | |
| R10 | The four-input NULL-DATA-NULL run is one long session at a fixed fine step | Waits for "The project's own benches" (`spec:bench:ndn_th34w2`). The measured time of `ndn_th34w2` at ss must be in the README's budget table. | |
| R11 | ngspice is started once for every arc, and the CI budget leaves out signoff and the 2-core machine | Waits for "Characterisation and models" and "Continuous integration" (`spec:view:liberty_tt`, `spec:view:liberty_ss`). The core-minutes of each stage, printed by `.ci/run` with one session for each cell and corner, close it. | |

A second review found one more case (S1), which the "Design review" page keeps with the others. The
NULL-DATA-NULL bench can pass TH22n and TH22d without ever asserting RESET, so the bench for those cells must
assert and release RESET in every reachable state (`spec:bench:ndn_reset_th22n_th22d`).
