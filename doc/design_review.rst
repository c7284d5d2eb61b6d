Design review
=============

Before any design work, the design review of the first plan worked concrete failing cases through it (R1 to
R11), and a second reading of the plan and the specification added case S1. When TH34w2 did not route in one
row, the plan changed to two-row cells, two gate forms and a sizing study, and the changed plan had a review of
its own (R12 to R15). The plan change for the QA checks and the characteriser had a third review (R16 to R21).
A fourth review followed the change of the QA checks, after OpenROAD's own pin access reached every kit pin that
the pin access check called unreachable, and of the reset gates (R22 to R26). This table keeps each failing
case, its severity, the fix or the reason for none, and the test or run that covers it. R20, R25 and R26 join
it with the work that closes them. A case stays open in ``signoff/pending``
until what covers it has run and passed.

The second review also found that a two-row cell must fit between the taps of both of its rows. With taps
every 7 um an OpenROAD probe found 12 sites free in both rows of the first and last row pairs, so
``library/template.toml`` bounds a two-row cell at 12 sites. The loader refuses 13
(``test_double_site_one_past_its_widest``), and the placer refuses a recipe one site past it
(``test_two_row_cell_one_site_past_the_widest``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Liberty is written with gmin 1e-18 and signoff ``arcs`` re-simulates at ngspice's default of 1e-12. A
       healthy TH22 then reads 0.20 pA against 7.4 pA at NULL, and every cell fails the leakage comparison.
     - high
     - One gmin, 1e-18 (1e-15 until R15 was closed), set once in ``[spice] options`` of
       ``signoff/otter_ncl.toml``, which the benches and the leakage study read as well.
     - Closed. ``dc_CELL`` reads gmin from signoff's header and fails when the header has none
       (``tests/test_dc_bench.py``). The characteriser writes its header from ``[spice] options`` and refuses a
       header without gmin (``test_th22_deck_takes_gmin_from_the_configuration`` and
       ``test_header_without_gmin_fails`` in ``tests/test_characterise.py``). signoff ``arcs`` passed its three
       leakage items on TH22, TH23 and TH34w2 at tt and ss (TH22 at NULL 0.02036 pW in Liberty against 0.02028 pW
       in signoff's own run at tt), in ``.ci/run`` on a clean clone of main at commit 129c837.
   * - R2
     - A tapless TH22 has no label on its wells, so it extracts with two unnamed well nodes and the LVS ports
       cannot match.
     - high
     - VPB is labelled on nwell and VNB on pwell, as in sky130_fd_sc_hd, and both are LEF pins.
     - ``signoff extract`` and signoff ``lvs`` on ``otter_ncl__th22_1``: both passed in ``.ci/run`` on a clean clone
       of main at commit 23fd693, 2026-12-19 (``lvs`` 6 of 6 items).
   * - R3
     - Kit pins are not on the li1 tracks (the A pin of inv_1 spans x = 0.32 to 0.65 um), so the grid check
       in the study on sky130_fd_sc_hd exits 1 and ``make test`` fails on every clone.
     - high
     - The study is a report. It reads signoff's report.json and not the verdict, and it exits non-zero only
       when it could not run.
     - ``tests/test_qa_study.py``: the study exits 0 with a finding of its own and two of signoff's
       (``test_findings_do_not_fail_the_study``), and 1 with a missing kit GDS, an unknown kit, signoff exit 2,
       a missing or garbled report.json, a missing report section, an item that signoff could not judge, or a
       listed cell that it did not read. The stage ``study-hd`` runs it on all 437 kit cells in every CI run.
       The pin access check runs in the study too. At commit 489b262 it found 92 of the kit's 1,707 signal pins
       on li1 with no access point on the tracks, and the study exited 0. Those findings were false (R22), and
       the study at commit 983ac75 found 16 GDS points off the grid in 9 kit cells instead, reported in
       ``doc/reports/hd_findings.md``, and exited 0.
   * - R4
     - TH23w2 (A branch) and TH22d (reset nfet) hold a single off nfet on a NULL leakage path, which at 100 C
       leaks as much as the output pfet that the plan counted alone.
     - medium
     - Leakage is broken down by device, and every device on a NULL path is sized by a measured sweep at each
       corner and at 100 C.
     - The leakage study's table by device in ``doc/leakage.md``, from ``make study-leakage`` (run named
       there), with the hand check of each cell's NULL leakage against its off paths solved alone. TH23w2 and
       TH22d are not built yet, so their single off nfets wait for them (``spec:cell:th23w2``,
       ``spec:cell:th22d``).
   * - R5
     - The plan dropped the 0.36 um least width, claiming the combined models lack the special devices. They
       contain ``special_nfet_01v8`` and ``special_pfet_01v8_hvt``, binned from 0.36 to 0.42 um, and Magic picks
       them by width.
     - medium
     - Devices narrower than 0.42 um are named ``sky130_fd_pr__special_nfet_01v8`` and
       ``sky130_fd_pr__special_pfet_01v8_hvt``. Every device is 0.36 um wide, and 0.15 to 0.17 um long.
     - signoff ``lvs`` on every built cell and signoff ``logic`` on the extracted TH22 at tt and ss against its
       Verilog model: both passed in ``.ci/run`` on a clean clone of main at commit 23fd693, 2026-12-19
       (``lvs`` 6 of 6, ``logic`` 5 of 5 items), and again with the two-row TH34w2 in ``.ci/run`` on a clean
       clone of main at commit 7b1d512, 2026-12-20 (``lvs`` 8 of 8, ``logic`` 7 of 7 items). ``logic`` against
       the Liberty follows ("Characterisation and models", ``spec:view:liberty_tt``).
   * - R6
     - TH22 without its X-gated hold nfet, held at A = 1, B = 0 from X = 1, keeps X high in a DC run because
       the floating inner node settles near ground.
     - high
     - Every held state is run with a 1 nA test current pulling the inner node toward the other rail. X and the
       inner node must stay within 10% of their rails.
     - The ``th22_hold_cut`` fault caught by ``dc_th22`` at tt and ss in signoff's ``faults`` check (``.ci/run`` on a
       clean clone of main at commit 1ce5e13). A probe without the test current found that, with the nfets at L
       0.17 um, the cut gate also loses the state at both corners.
   * - R7
     - TH22 holds X = 1 at A = 1, B = 0, where a ``function`` of A & B gives 0, so ``logic`` fails every gate.
     - high
     - The statetable is placed on an internal node and X is given by ``state_function``, with no
       ``function``, as the kit's dlclkp_1 does.
     - Closed. Every gate's Liberty has ``statetable`` on IQ and X by ``state_function`` with no ``function``, and
       signoff ``logic`` (13 of 13 items) and ``liberty`` (53 of 53) passed at tt and ss, in ``.ci/run`` on a
       clean clone of main at commit 129c837. ``tests/test_characterise.py`` checks the statetable and that X has
       no ``function``.
   * - R8
     - One rail of a register is reset to DATA beside NULL bits. The completion and carry gates see a partial
       word, hold x in Icarus, and Ko never resolves.
     - high
     - Whole words are reset to DATA, only where no gate without a reset sees them mixed with NULL. The
       testbench starts every gate at x and fails on any x after reset is released.
     - The block testbench on the routed netlist. Not built yet ("Routed block", ``spec:block:fa``).
   * - R9
     - The notch and leakage patches touch shared code, so a plain ``make`` in the faulted copy
       recharacterises every cell and reroutes the block, 8 to 30 minutes for each fault.
     - high
     - Each fault's ``build`` remakes only what its catching check reads.
     - Closed for the faults built so far. ``th22_hold_cut``, ``nwell_notch``, ``pin_off_grid``,
       ``pin_under_obstruction``, ``pin_moved_along_x`` and ``label_off_grid`` rebuild TH22 alone, and ``liberty_leakage_halved`` (with its second entry
       ``liberty_leakage_halved_arcs``) writes the Liberty again with ``otter-lint characterise
       --from-models`` from the measurements in ``build/characterise``, with no simulation.
       ``tests/test_characterise_kit.py`` holds the Liberty so written equal to the first
       (``test_liberty_again_from_the_models``, with ngspice off the PATH). signoff's ``faults`` check passed
       all six entries in ``.ci/run`` on a clean clone of main at commit aa11c04, and the ``signoff`` stage,
       faults included, took 42.7 s of wall time and 179.2 s of CPU there. With the faults of R23 and R24 it
       passed all eight in the CI run at 983ac75. ``th23w2_weight_swap`` waits for TH23w2.
   * - R10
     - The four-input NULL-DATA-NULL run has 748 sequences and 5,576 edges at a 1 ps step, about 33 to 60
       minutes for TH34w2 at ss.
     - high
     - The settling window and largest time step come from the measured delay at ss, and the measured time is
       recorded, and given to signoff as ``minutes``, before the cell lands.
     - Closed. ``otter_lint/bench/ndn.py`` runs every sequence of a gate in one transient, with a window of the
       input ramp and twice the slowest delay and output transition in the ss Liberty (4.8 ns for TH34w2) and a
       largest step of a fiftieth of it. In ``.ci/run`` on a clean clone of main at commit e777546,
       ``ndn_th34w2`` at ss took 80.1 s (79.4 s of ngspice CPU for 5,576 steps, about 14 ms a step), and its
       slowest settling was 2.337 ns. The README's budget table gives that time, and
       ``signoff/otter_ncl.toml`` gives the bench ``minutes = 3``.
   * - R11
     - ngspice is started for every arc (about 126 model loads of 10 s and 54 bench starts), and the budget
       leaves out signoff's own stages, about two hours on 2 cores.
     - high
     - One ngspice session for each cell and corner, the hold and leakage benches merged, and a budget in
       core-minutes for each stage on 2 cores, signoff's stages included.
     - Closed for the characteriser. ``otter-lint characterise`` runs one ngspice session for each gate and
       corner, which loads the models once and runs every arc, leakage state and input toggle in turn (611 runs
       for TH34w2), and every stage of ``.ci/run`` prints its wall and core time. The README's budget table gives
       each stage, signoff's included, from the run at commit e777546. The hold and leakage benches and
       the NULL-DATA-NULL benches are one ngspice session for each gate and corner.
   * - R12
     - A reading of OpenROAD's rail code suggested that an ``otter7t2`` row at y = 0 would take VPWR at
       y = 4.76. An OpenROAD probe with six two-row cells among 46 one-row cells found the rails correct with
       ``otter7t2`` as an additional floorplan site, and with ``otter7t`` alone the placer put two of the six
       with VPWR at their bottom edge. ``check_placement`` and detailed route missed it, and only
       ``check_power_grid`` caught it.
     - high
     - ``otter7t2`` is an additional floorplan site, so that its rows exist only where the bottom rail is
       VGND, and ``check_power_grid`` runs on VPWR and VGND after placement and stops the flow when it fails.
     - Closed. The block ``fa`` floorplans with ``otter7t2`` as an additional site, ``check_power_grid`` passes
       on VPWR and VGND in the stage ``block-place``, and signoff ``routed`` passes, in every CI run. OpenROAD
       26Q2 made ``otter7t2`` rows over the same row pairs when ``-additional_sites`` was left out of this
       block's floorplan, so the stage ``block-planted`` moves a TH34w2 onto a VPWR edge with setLocation
       (``tests/cases/fa_two_row_on_vpwr.tcl``), and the flow stops there with PSM-0069 on VPWR.
   * - R13
     - Every net of the first block starts at x. The environment drives the acknowledges from the outputs,
       which are x, so each TH22 register sees (0, x) from x and stays x, and the block deadlocks.
     - high
     - The environment holds every acknowledge at request-for-NULL until every register output reads 0, and
       only then closes the loop.
     - Closed. ``block/fa/fa_tb.v`` holds both acknowledges low until the input register and the outputs read
       0, and fails on any x after that; the stage ``block-sim`` passes all 8 operations on the routed netlist in
       every CI run.
   * - R14
     - The plan said that one nfet and one pfet share 1.36 um of a column. With both poly pad levels in the
       channel a column holds 0.84 um of nfet plus pfet, so the sizing study could pick a 0.52 plus 0.84 um
       output stage that can't be drawn.
     - medium
     - A column holds about 0.84 um of nfet plus pfet, and a wider device is drawn as fingers or with space
       columns, whose area is charged to the choice.
     - The sizing study sweeps only W 0.36 um and L 0.15 to 0.17 um, which the generator draws at the gate
       pitch, and names the plain devices as not drawable (``doc/leakage.md``). The placer refuses any other
       size (``test_gate_size_past_what_the_row_draws``). The row's vertical stack is in
       ``library/template.toml`` (``test_stack_slack``, ``test_double_stack_slack``).
   * - R15
     - TH22 reads 0.045 pW at NULL at tt 25 C with gmin 1e-15 and 0.0345 pW at 1e-18. Every check agrees
       with every other because all use one gmin, so nothing flags that a quarter of the figure is gmin.
     - medium
     - gmin 1e-18 in ``[spice] options`` where the runs converge, with the shift from 1e-15 reported once.
     - ``signoff/otter_ncl.toml`` sets gmin 1e-18, and the shift from 1e-15 is reported once in ``doc/leakage.md``.
       Every check of signoff and the study ran at 1e-18 (``.ci/run`` on a clean clone of main at commit 1ce5e13). A
       DC sweep for the hold test fell back to gmin stepping there and flipped held states of TH34w2, so ``dc_CELL``
       holds its states in a transient instead (the guide's "Benches").
   * - R16
     - TH34w2 has 23 leakage states, and ``dc_th34w2`` runs its 14 held states with a 1 nA test current on one
       shared supply, so nothing measured 22 of them. A bare ``.op`` fell to gmin stepping and flipped seven held
       states of TH34w2 at tt, so a characteriser using it could write the IQ = 0 value under the IQ = 1
       ``when``, and signoff simulates only three states.
     - high
     - Each held state's leakage is taken at the end of a transient released into that state, with no test
       current and on its own supplies, and refused unless X and xb are within 10 % of their rails. One held
       state at each value of IQ is compared with a second simulation.
     - Closed. ``otter_lint/characterise/leakage.py`` takes every state that way, and
       ``tests/test_characterise.py`` holds it to its limits (a node just outside 10 % of its rail, or still
       moving 1 % of VDD over the last 7.5 us, or the tie still on, fails). ``tests/test_characterise_second.py``
       compares TH22's schematic netlist at A = 1, B = 0 with an operating point of both states with every node
       set, within 2 %. Run on the change of commit 129c837 before it was committed, it gave 0.11644 and 0.15901
       pW against 0.11634 and 0.15896 pW at tt, where the two states differ by 37 %, and the test passed in the
       ``unit`` stage of ``.ci/run`` at that commit.
   * - R17
     - Two QA checks duplicated signoff. signoff ``drc`` runs the kit's KLayout deck with its off-grid rules, so a
       check of every GDS vertex on the grid is signoff's. signoff ``drc`` places each row cell between taps and
       ``routed`` runs Magic's rules with LU.2 and LU.3 (15 um), so tap reach is signoff's too. KLayout's LEF
       reader also rounds to its database unit, so a SIZE of 0.4601 reads back as 460 nm, on the grid.
     - medium
     - The grid check holds the LEF's coordinates on the manufacturing grid, read at a resolution finer than
       the grid. The wells check holds nwell continuity at every side edge and the tap cell's ties. GDS grid
       and tap reach are cited as signoff's, and the study runs signoff's ``drc`` on the kit cells of
       ``signoff/hd.toml``.
     - ``tests/test_qa_grid.py``: a value 0.1 nm off the grid fails in SIZE, ORIGIN, a pin RECT and POLYGON, the
       nwell pin, OBS and a SITE, and SIZE 0.4601 fails (``test_kit_reader_resolution_would_miss_it``).
       ``tests/test_qa_wells.py``: a notch one grid step past an edge fails and one that stops at the edge
       passes. The guide's "QA checks" names which check holds what.
   * - R18
     - The locked limits hold tt 25 C and ss 100 C, while the leakage study also decides at tt 100 C, so a
       study reading its corners from signoff alone would lose that corner and could pick other lengths. Adding
       tt 100 C to ``otter_ncl.toml`` would make signoff judge every check there.
     - medium
     - One corner table, ``otter_lint/spice/corners.py``: signoff's corners plus a named list of corners for the
       study alone. A bench that signoff runs takes its corner, models and gmin only from the ``SIGNOFF_``
       variables and ``$SIGNOFF_HEADER``.
     - Closed. ``make study-leakage`` on the change of commit 55ee97a, before it was committed, chose the lengths
       that ``doc/leakage.md`` gives, with the same scores. ``tests/test_spice.py`` holds tt_100C_1v80 in the
       study's list alone and refuses it, an unknown corner, and a header or VDD that disagrees, for a bench
       started by signoff.
   * - R19
     - The first lock of ``signoff/kit_models.limits.toml`` held ss 100 C. In kind ``models`` a corner with no
       Liberty fails, a locked corner can't take ``unlike_kit``, and the kit's shipped ss tables disagree with
       its own extracted cells (0 of 16 delays within 5 %), so the configuration could never pass.
     - high
     - The lock holds tt only. CI runs ``signoff/kit_models.toml`` whole and charges it to the budget. The ss
       Liberty of the kit cells is written for the comparison report, which gives its measured difference
       from the kit's ss tables.
     - Closed. ``make test`` runs ``kit-characterise`` (and2_1, and3_1 and maj3_1 at tt and ss) and
       ``signoff-kit``, ``signoff run signoff/kit_models.toml -v``. In ``.ci/run`` on a clean clone of main at
       commit aa11c04 that run passed ``reference`` at a median error of 5.09 % over 960 delays and slews
       (maj3_1 the furthest at 6.55 %), with ``arcs`` 92 of 92 and ``logic`` 3 of 3. ``doc/kit_comparison.md``,
       from the same run, gives the ss median against the kit's shipped tables as 10.02 % (and2_1 the
       furthest at 11.06 %), and its own tt median agreed with signoff's to four decimals. The first run of the configuration also found the characteriser's
       20 ps time step, which read fast output slews up to 28 % high, and the step is now 5 ps (the guide's
       "Grid and thresholds").
   * - R21
     - TH34w2 with ``MNSC`` removed (the B C D set stack open) fails to set from A = 0, B = C = D = 1 with X = 0.
       ``dc_th34w2`` caught it, while signoff ``logic`` reported "192 steps agree" and its run files showed X
       against the model at steps 52 to 56 of 256, the only visit to that state.
     - high
     - The NULL-DATA-NULL bench passes through every set state from X = 0 in every order, and the cut schematic
       is kept as a planted case that the bench must fail at tt and ss.
     - Closed. ``ndn_th34w2`` reaches A = 0, B = C = D = 1 from X = 0 in 180 of its 5,576 steps.
       ``tests/cases/ndn/otter_ncl__th34w2_1.mnsc_removed.spice`` is the cut schematic, and
       ``test_th34w2_with_the_set_stack_open_mismatches_at_tt_and_ss`` in ``tests/test_ndn_bench.py`` runs the
       bench on it at tt and ss. It requires 252 mismatches at each corner, the count by hand, with the first
       at sequence 137, where D rises to A0 B1 C1 D1 and X stays low. The test passed in the ``unit`` stage of
       ``.ci/run`` on a clean clone of main at commit e777546.
   * - R22
     - The pin access check demanded the mcon cut inside the pin and the via on an li1 track or half-track,
       which no router demands. It reported 92 kit pins in 66 cells unreachable, sky130_fd_sc_hd__a221o_1 A2
       (li1 box 2.470 to 2.835 by 1.075 to 1.275 um) among them, while OpenROAD's own pin access finds points
       on every one.
     - high
     - An access point is a DEFAULT mcon via of the technology LEF, centred on a met1 track and on the
       manufacturing grid, whose li1 overlaps the pin clear of other li1, whose met1 keeps met1 spacing and
       whose cut keeps mcon spacing. Points are counted on, at half or off the li1 tracks.
       ``otter-lint openroad-access`` compares the check with OpenROAD's default pin access pin by pin, on
       otter_ncl and on the 34 kit cells of ``signoff/hd.toml``, and the study lists every disagreement.
     - Closed. ``tests/test_qa_pin_access.py`` holds the rules to 1 nm (li1 spacing on either side, met1
       spacing where only a via 1 nm off the track would clear, a narrow pin reached and not reached, a pin
       reached only off the tracks) and holds the case's points to a hand calculation. In ``.ci/run`` on a clean clone of main at commit 983ac75, the study reached all
       1,707 kit pins on li1 (a221o_1 A2 at 52 points in a run of the check on the CI clone at 28b9063), and OpenROAD and the check both reached all 152 pins
       of the 34 cells and all 12 of otter_ncl, with every one of OpenROAD's li1 points at a met1 track
       (721 and 20) a point of the check too. ``doc/reports/hd_findings.md`` is from the CI run at 3764986,
       which gave the same counts.
   * - R23
     - Pin, label and boundary shapes were on no grid check. The kit's deck holds the drawn layers only, so a
       met1 drawing vertex at 0.501 um fails signoff ``drc`` (x.1b) while a met1 pin shape (68/16) ending at
       3.501 um and a met1 label (68/5) at 3.4013 um pass, and the grid check read the LEF alone.
     - medium
     - The grid check also holds every GDS vertex on the layers that the kit's deck does not hold to the
       grid, read from the deck's OFFGRID section, and every text origin on every layer.
     - Closed. ``tests/test_qa_grid.py`` catches a pin vertex and a text 1 nm off the grid, passes both on the
       grid, leaves a drawn vertex to signoff, and fails on an unreadable deck or one that names no layer. The
       ``label_off_grid`` fault plants pin A's label 1 nm off, and signoff's ``faults`` passed it in the CI run
       at 983ac75. The same run's study found 16 such points in 9 kit cells, none on a drawn layer.
   * - R24
     - Under the router model, the template's pin track rule would pass a moved pin. TH22's pin A moved
       0.115 um right keeps 31 points, one of them on the li1 track, because the via li1 at (1.15, 1.19) still
       overlaps it. Moves of 0.05 um right and 0.115 um left pass the same way.
     - medium
     - On otter_ncl every pin must also have an access point on an li1 pin track at which the whole mcon cut
       with its li1 enclosure lies inside the pin's own shape.
     - Closed. ``test_template_rule_catches_a_pin_moved_along_x`` catches the three moves in
       ``tests/cases/qa/``, and the ``pin_moved_along_x`` fault plants the 0.115 um move in the LEF writer,
       caught by signoff's ``faults`` in the CI run at 983ac75.
   * - R27
     - Fall tables took one fast history; a pull-up node hanging on ``xb`` made TH34w2's A 10 % slower.
     - high
     - A'+X' next to ``xb``; fall tables from the settled state.
     - Closed: fall tables hold the settled, slowest case.
   * - S1
     - The NULL-DATA-NULL bench can pass TH22n and TH22d without ever asserting RESET. Counting RESET as a third
       input gives 51 sequences, but every input rises before any falls, so RESET never rises in the held state
       A = 1, B = 0, X = 1, and its release is never checked.
     - medium
     - The ndn bench for TH22n and TH22d asserts and releases RESET in every reachable input and output state,
       and these steps count toward its required minimum.
     - Not built yet. The bench and both cells wait for "The project's own benches"
       (``spec:bench:ndn_reset_th22n_th22d``).
