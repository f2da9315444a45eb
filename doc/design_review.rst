Design review
=============

The design review of the plan holds findings R1 to R15, written before any
design work, R16 to R20, written after the plan's measurement changed, and
R21 to R25, from simulations of the chosen design made outside this
repository, and R26 to R28, from the review of the whole pump as drawn and
extracted. The first table keeps each finding with the test or run that
covers it here. A finding is closed only when everything its row of the
review asks for is covered. The second table holds the review of the start
table and the shorter runs that R28 brought, and the third the review of the
stage's gate drive that the topology study changed.

Findings of the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 50

   * - Finding
     - Severity
     - Failing case
     - Covered by
   * - R1
     - high
     - A calibration routine that always returns five stages scores 1.0 on
       every calib row with current loads.
     - Open. No calibration routine, calib bench or load-set sweep yet.
   * - R2
     - high
     - The native switch's body effect makes one stage's fitted loss times N
       misstate the upper stages.
     - Closed. ``gaulay.model.hand`` fits the switch loss against each
       stage's source-to-substrate voltage and sums the stages.
       ``tests/test_hand.py`` compares the fitted model with a transistor-level
       load run at tt and 5 µA within 20 mV, and models with four and six
       stages fail that comparison. The topology study gives the branch
       currents stage by stage at nine corners.
   * - R3
     - high
     - Steady-state benches started from hand-model voltages read a
       transient.
     - Open in part. The load, steps, settle and start-up benches start
       below the converged state or from 0 V, run in 2 µs chunks and print
       the remaining error of the shared tail estimator as drift, and
       ``tests/test_bench.py`` starts a slow pump 0.5 V high and requires a
       failing drift. load_drift, steps_drift and settle_drift are met on the
       schematic at nine corners in ``signoff run signoff/xcp5.toml`` at
       b66c7ef. The calib bench is not built.
   * - R4
     - medium
     - The fault phase reruns spec rows at nine corners and breaks the CI
       budget.
     - Open in part. The README, section Setting up a fresh machine, gives
       the measured minutes of CI on 2 cores with the run that made them. The
       faults of the primitives and the pump's four are built and run in CI.
       The fault on spec:vout5 reruns that row at nine corners on its
       extraction. The calibration fault is not built.
   * - R5
     - medium
     - A bench built to the plan's figure names leaves binding rows without
       a figure.
     - Closed for the load bench. It prints load.vout, load.ripple,
       load.efficiency and load.drift in the specification's units, and
       ``signoff run`` judges them at the rows' stage counts.
   * - R6
     - high
     - A settle run centred on its own last value passes a 60 µs settling.
     - Closed on the schematic. ``benches/settle.sp`` trims 5 → 3 → 5 in one
       run, follows each direction until it has converged or 75 µs have
       passed, and prints a failing 75 µs for a direction that has not.
       ``tests/test_settle.py`` passes ramps that settle at 45 and 49 µs and
       fails one at 51 µs. The sign-off run at b66c7ef reads at most 5.05 µs
       at ss_cold. The finding's 14 µs fall does not occur in this pump: it
       takes the output's charge at the trim to tap 3, and t_down is 4.56 µs
       at ss_cold. On the extracted pump, in the CI run of 4a25bf5, the worst
       t_settle was 5.68 µs at ss_cold.
   * - R7
     - high
     - A bench started 0.6 V high reads 0.22 V high after 2 µs.
     - Open in part, as R3. The load bench measures ripple only at the end of
       a run whose drift the estimator has judged. The calib bench is not
       built.
   * - R8
     - high
     - A pfet_01v8_lvt tap gate sees 2.0 V from gate to source at tap 3.
     - Closed. The tap gates are 10 µm of nfet_03v3_nvt and pfet_g5v0d10v5.
       ``tests/test_stress_run.py`` runs ``gaulay.checks.stress`` on the
       pump's rc extraction at VTEG 0.3 V with stages 4 and 5 unloaded and
       both trims at ss −20 °C. On the extraction of commit 3d765fe no device
       exceeded its rating, the least margin being 0.37 V at ss −20 °C and
       0.78 V at ff 85 °C (README, section Device stress check). On the
       schematic, ``python -m gaulay.model.study stress`` found 0.29 V at
       nine corners. The load bench at tap 3 runs at ss −20 °C in every
       sign-off.
   * - R9
     - medium
     - PMOS wells tied to the stage input forward-bias their junction past
       the model's range.
     - Open. The wells are on each stage's output and the netlist writer
       writes ad, as, pd and ps. The stress check, run at nine corners by
       ``python -m gaulay.model.study stress``, flags the trim from tap 3
       to tap 5, where the stage-5 transfer switches forward-bias their
       junctions by up to 0.66 V, and 0.12 V in steady state at ff 85 °C and
       VTEG 0.3 V. On the rc extraction of commit 3d765fe the trim reads
       0.658 V at ss −20 °C and 0.447 V at ff 85 °C, and runs of an earlier
       layout found the tap-4 gate's pfet_g5v0d10v5 junctions at 0.23 V and
       0.13 V at the trim edges. ``tests/test_stress_run.py`` keeps the trim
       case on the extraction as a listed miss.
   * - R10
     - medium
     - A dead nfet_01v8 branch costs only tens of millivolts, so vout5 alone
       may not catch it.
     - Closed. ``python -m gaulay.checks.balance`` judges each stage node and
       vout by its ripple at f over its ripple at 2f, at most 0.1, and
       ``make balance`` runs it on the extracted pump at tt and 5 stages,
       where the worst node read 0.070 at commit 3732223 (0.0019 on the
       schematic). ``tests/test_balance.py`` tests it, with a one-branch pump
       against the hand value of its ripple at f. The faults
       ``nfet_01v8_switch``, caught by ``make balance``, and
       ``nfet_01v8_stage``, caught by spec:vout5, are entries of
       ``signoff/xcp5.toml``. In patched copies of commit e6a7e29, vout5 read
       0.433 V at ff_hot with both switches swapped, and ``make balance`` read
       3.25 at v3 with one.
   * - R11
     - high
     - Bench processes and the fault phase exceed 60 minutes on 2 cores.
     - Open in part. The README gives the measured minutes of CI on 2 cores,
       with the rc-extracted pump's benches, the faults of the pump and of the
       primitives, and the tests running beside the sign-off. The calib bench
       and its fault are not built.
   * - R12
     - high
     - Coarse time steps read high.
     - Open in part. Every bench runs at 0.8 ns. ``gaulay.checks.timestep``
       reruns the tt point of the load, steps, settle and start-up benches
       on the schematic at 0.4 ns, and the tests of each bench require
       agreement within 2 mV. On the rc extraction at tt the 0.4 ns runs
       agreed within 1.0 mV in every level (page xcp5, section Simulation
       cost). The calib bench is not built.
   * - R13
     - high
     - An unboosted pfet_01v8_lvt transfer switch passes 0.81 µA at
       ss −20 °C, and vout5 fails at the cold corners for every width.
     - Closed on the schematic. The topology study's fourth attempt boosts
       each transfer gate under a clamp at the stage input. Its branch
       currents at 0.16 V a stage are at least 29 µA at nine corners in
       ``python -m gaulay.model.study currents``, and the spec check of
       ``signoff run signoff/xcp5.toml`` reads vout5 at least 1.335 V at nine
       corners and 1.606 V over 40 samples.
   * - R14
     - medium
     - The stage-5 native switch passes 3.1 µA where stage 1 passes
       11.5 µA.
     - Closed on the schematic. Stage 1's native switches take their gates
       from its own boost nodes, stages 2 to 5 from the previous stage, and
       the sizing function sets each stage's widths from its worst-corner
       branch current. The study tabulates every stage at nine corners.
   * - R15
     - medium
     - Ideal sine clocks deliver no average power into a capacitor, so a
       model with N off by one looks closer to the bench.
     - Closed. The model's clock power is N·α·Vφ·Iout plus a fitted
       switch term, compared in ``tests/test_hand.py`` with an ideal-switch
       pump and with a transistor-level run, and models with four and six
       stages fail both comparisons. The tank loss is a separate function.
   * - R16
     - high
     - A final value read where raw drift first falls to 1 mV per 2 µs
       passes a settling of 55 µs.
     - Closed. Every steady-state bench includes the one tail estimator,
       ``benches/tail.inc``. ``tests/test_tail.py`` feeds the load bench a
       stand-in pump whose output follows the 14 µs tail of this finding: the
       bench runs past the point where the output changes 1 mV per 2 µs and
       stops within 1 mV of the end, and cut off at that point it prints a
       failing drift. The settle bench centres its band on each direction's
       extrapolated end, converged to a tenth of the band's half-width, and
       ``tests/test_settle.py`` fails this finding's waveform and passes one
       that settles at 45 µs. The benches print the same estimator's drift on
       the extracted pump. Their first sample covers a run's first 100 ns and
       the later ones stay 2 µs apart, so a run that starts at its level
       stops after its fourth sample at 6.1 µs.
   * - R17
     - high
     - Three samples see only the fastest mode of a two-mode tail.
     - Open in part. ``tests/test_tail.py`` runs both tails of this finding
       through the load bench, which stops within 1 mV of their ends, and
       ``tests/test_tail_estimator.py`` refuses ratios of 0.56 and 0.5. The
       rule does not catch a slow mode hidden under a fast one: in a run
       outside the committed flow, the reference sizes of the third attempt's
       topology stopped at 12 µs at ss −20 °C, and the same start run on to
       60 µs was 5.6 mV lower and still falling. For the chosen design, a
       second steps run at ss_cold with 30 µs plateaus moved the levels by at
       most 0.6 mV, and the start-up run at ss_cold, which creeps up slowly
       from a cold start, was not taken as converged within 80 µs.
   * - R18
     - medium
     - Solver scatter of 10 µV fails a converged run.
     - Closed. ``tests/test_tail.py`` passes the alternating 10 µV wobble of
       this finding through the load bench, and passes a steady ramp of 49 µV
       per 2 µs and fails one of 51 µV. ``tests/test_tail_estimator.py``
       requires both changes under the floor and takes the larger in either
       order. Every steady-state bench shares the estimator.
   * - R19
     - high
     - A final value converged only to 1 mV misplaces the settle band.
     - Closed. The settle bench takes each direction's final value from its
       extrapolated end, converged to a tenth of the band's half-width or to
       the noise floor, and narrows the band by the remaining estimate.
       ``tests/test_settle.py`` runs a rise that ramps for 41 µs and then
       lags by 6 µs, which reads 53 µs and fails.
   * - R20
     - high
     - Settle and calib runs break the CI budget.
     - Open in part. The settle bench runs 5 → 3 → 5 in one process per
       corner and ends each direction once converged. The rc-extracted pump
       costs 9.4 times the schematic at the same step, and the sign-off now
       runs every bench on it. KLU, a 0.8 ns step, fingers of up to 10 µm,
       a first sample over a run's first 100 ns and the tests beside the
       sign-off bring CI to the minutes that the README gives. The calib
       bench is not built, and with it the budget has no room to spare.
   * - R21
     - high
     - One nfet_01v8 charge switch leaves vout5 at 1.273 V or more, so a
       vout5 fault entry with one swapped switch survives.
     - Closed. The fault ``nfet_01v8_stage`` swaps both charge switches of
       stage 5 and expects spec:vout5 to fail, and ``nfet_01v8_switch`` swaps
       the one of branch b and expects the branch-balance check to fail, in
       the schematic and the layout alike. In patched copies of commit
       e6a7e29 the first read vout5 at 0.433 V at ff_hot and 0.450 V at tt, and
       the second failed ``make balance`` with 3.25 at v3.
   * - R22
     - high
     - The trim from tap 3 to tap 5 forward-biases the stage-5 transfer
       switches' junctions by 0.659 V at ss −20 °C.
     - Open, as R9. No attempt at the well bias or the trim sequence has
       been made yet.
   * - R23
     - medium
     - Refitted with the factor 2 of the stage gain missing, the switch
       resistance goes to −570 Ω and nothing refuses it, and the ideal-pump
       tests bypass output().
     - Closed. ``gaulay.model.hand.fit_loss`` refuses a switch resistance at
       or below zero anywhere over the span of stage inputs that its points
       cover, and the fit command then writes no file. ``tests/test_hand.py``
       refuses −0.01 Ω at either end of the span, takes +0.01 Ω, and refuses
       a resistance that changes sign in either direction. The ideal-pump
       comparison takes the output resistance from output() at 20 and
       100 µA. The planted patch ``tests/faults/single_branch_gain.patch``
       drops the factor 2 in a copy, which then misses the ideal pump's
       output resistance by more than 10 % and whose refit is refused.
   * - R24
     - medium
     - The primitives' locked specification held only a stretch row, so the
       spec check ended in an error that the project listed as a fault of
       the sign-off command.
     - Closed. The locked specification makes ``mirror_ratio`` binding and
       adds the stretch row ``mirror_ratio_mc``, and the pending row that
       blamed the command is gone. ``signoff run signoff/prims.toml`` ends
       ``SIGNOFF PASS`` in CI. The page Layout primitives, section Sign-off,
       gives the mismatch figures.
   * - R25
     - high
     - An rc-extracted load run took 13.6 times as long as the schematic's.
     - Closed. A tt load run of the whole pump's rc extraction took 279.8 s
       with the default solver and 101.8 s with KLU, against 10.9 s for the
       schematic with KLU at the same 0.4 ns step, 9.4 times as long, with
       the same figures under both solvers. The page xcp5, section Simulation
       cost, gives the runs. Every simulation uses KLU with 1e12 Ω shunts,
       every bench a 0.8 ns step confirmed against 0.4 ns on the extraction,
       and the pump is drawn in fingers of up to 10 µm. rc extraction stays.
   * - R26
     - high
     - ``xcp(stages=(3, 4, 5), cfly=C)`` is clean only near 5 pF. At 1 pF
       DRC fails m2.2 and via2 at each stage's ring and LVS finds clk1
       shorted to clk2, at 2 to 4.5 pF DRC or LVS fails, and above about
       5.03 pF every value is refused with a message about ``dummy_width``,
       an argument the caller never passed.
     - Closed. The rows of the pump keep the array's unit pitch only where it
       is at least the 49.4 µm that a stage and its channel need, and are
       spread to that pitch with filler dummies between them otherwise. The
       channel's heights follow the tallest stage part, a stage drops below
       a plate too short for the runs of a and b, and every dummy and filler
       is the narrowest that capm.6 allows along it (page xcp5, section
       Floorplan). The least pitch comes from m5.2 between the gb run and the
       next stage's pgate stacks: drawn by the code of commit 39948c5, the
       pump failed m5.2 at 4.6 pF (49.275 µm rows) and was clean in drc,
       lvs and pex at 4.65, 4.7 and 4.8 pF. ``cfly`` is drawn from 1 to
       20 pF and refused outside that range by name with the bound, in
       cases of ``tests/cases/xcp_bad_input.txt``. The fixed list of
       ``signoff/prims.toml`` holds nine whole pumps, among them 1, 2.5, 10
       and 20 pF with stages (3, 4, 5) and stages (2, 3) and (4, 5) at
       5 pF, all clean in drc, lvs and pex with wire resistance in
       ``signoff run signoff/prims.toml`` at commit 271f23a, which ended
       ``SIGNOFF PASS``, and ``make rings`` on the same code found each
       array's ring of dummies complete. The 5 pF pump's polygons and
       labels are those of commit 39948c5.
   * - R27
     - high
     - The clean extracted pump fails the branch-balance check at
       ss −20 °C, 0.205 at v1, where the schematic reads 0.0065. Plate a
       reaches its charge switches through 22.3 Ω and b through 31.2 Ω, and
       a couples 7.3 fF to clk2 where its met5 route crosses column b.
     - Open in part. The branches are drawn alike: ``python -m
       gaulay.checks.branches`` on the extraction of commit 34b4aad's layout
       finds the feeds of a and b within 1.5 %, every finger of a switch
       within 1 %, the couplings within 1 fF and the boost nodes within
       4.3 %, where the extraction of commit 6db7ccc's failed on every stage
       (page xcp5, section Branches). ``tests/test_branches.py`` compares its
       figures with a hand calculation. The load bench's post script prints
       the balance figure on every run, and the rows balance and balance_mc
       print it at nine corners, three stage counts and 40 samples. They are
       stretch rows, because the figure still fails: in ``signoff run
       signoff/xcp5.toml`` on the layout of commit 34b4aad it read over 0.1 at
       10 of 27 corner points, worst 0.162 at ff_room and 3 stages, and
       0.148 at ss −20 °C, and in 37 of the 40 samples, worst 0.758. On the
       schematic, mismatch alone read 0.039 to 0.383 in ten samples at tt and
       0.249 to 0.861 at ss −20 °C. In copies, outside the repository, of
       one ss −20 °C run of this layout, which read 0.142, averaging every
       extracted capacitance with its mirror under a and b and clk1 and clk2
       left 0.084, and shorting the clock nets' resistors as well left 0.008.
       In a trial layout whose clock feeds were matched, which read 0.186,
       averaging the capacitances alone left 0.009. The figure therefore
       follows femtofarads of asymmetry across the whole floorplan, and the
       ripple at 2f that it divides by is 2.5 mV at v1 and v4 there, so at
       its limit of 0.1 it cannot tell mismatch from a weak branch. Magic
       lumps each coupling between two nets and hangs it on pieces that
       differ from one extraction to the next, and two extractions of this
       layout read 0.142 and 0.148 at ss −20 °C and 5 stages. The locked
       pending list has no row for a project's own row, so a binding balance
       row would fail the sign-off, and the fault ``nfet_01v8_switch`` stays
       a command fault on ``make balance``. The ripple at f alone would
       separate the two: in the sign-off run of commit 34b4aad's layout its
       worst node read 0.19 to 1.73 mV over the 27 corner points and 40
       samples, and 48.5 mV at v4 in the faulted copy at tt. Neither it nor
       the mean of a_k less the mean of b_k (R21) is built.
   * - R28
     - high
     - ``.ci/run`` on 2 cores took 48.6 and 69.0 minutes at 39948c5 before
       the calib bench, and a tt load run of the extraction 3.6 s of one core
       per simulated µs.
     - Open in part. Every load run and the first plateau of every steps and
       settle run start from the start table of the extracted pump's state
       (page Benches of xcp5, section Start table). In the second pass of
       ``make start-table`` that wrote the committed table every load run
       and every first plateau stopped at its fourth sample, 6.1 µs, where
       in the sign-off run of commit 34b4aad the load runs at ss −20 °C had
       taken 10.1 µs. The start-up run stops once vout passes 0.75 V, at
       0.97 µs at tt and 11.9 µs at ss −20 °C in the CI run of commit
       050d32a, where the run at ss −20 °C had gone on for 78 µs. Every bench
       runs at 0.9 ns, confirmed against 0.45 ns on the schematic in the
       tests and once on the extraction at tt (page xcp5, section Simulation
       cost). ``make test`` runs the sign-offs, the tests and the layout
       checks at once, each sign-off one job a core, and pytest lists each
       module's minutes. Even so ``.ci/run`` on a clean clone of commit
       18da349 took 56.4 minutes on 2 cores, over the 45 that this finding
       asks for (page xcp5, section CI budget). The steps and settle
       benches are not merged into one trim run 5 → 3 → 5 → 4, because the
       locked limits name d54, d43 and the steps drift under the bench steps
       and t_settle and the settle drift under the bench settle, and one run
       prints under one bench's name. The calib bench is not built.

Review of the start table and the shorter runs
----------------------------------------------

A fresh reviewer was given the specification, the plan's sections on the
benches' measurement and on the CI budget with findings R16 to R19, and the
benches of commit 050d32a: the start table, the steps bench running each
plateau as a run of its own from the table, the settle bench starting from the
table, and the start-up bench stopping at 0.75 V. It worked failing cases on
stand-in pumps and on the schematic at tt, with no extraction, and found:

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 45

   * - Finding
     - Severity
     - Failing case
     - State in this repository
   * - S1
     - high
     - A pump whose 4-stage level is 1.45 V after a trim from 5 stages and
       1.35 V from a start of its own read d54 as 0.150 V and passed step54,
       because each steps plateau started from its own row.
     - Closed. The steps bench trims from 5 to 4 and 3 stages in one run
       again, starting from the table's 5-stage row, and reads that pump's
       d54 as 0.05 V in ``tests/test_steps.py``.
   * - S2
     - high
     - A pump holding a node that relaxes with a 1 ms time constant failed
       its drift honestly from the bench's start (5.14 mV at 78.1 µs), but
       ``make start-table`` kept that run's state as a row, and the second
       pass read 0.948 mV at 40.1 µs with the level 24.9 mV low.
     - Closed in part. The generator keeps no row of a run that did not
       converge, and stops when a level moved between its two passes by
       more than both runs' remaining errors; ``tests/test_start_table.py``
       holds both cases. A mode that both passes stop short of alike is S3.
   * - S3
     - medium
     - A node that the clocks pump from 0 V with a 1 ms time constant and no
       row holds keeps vout 20 mV low. The load run stops at 6.1 µs with a
       drift of 0.68 mV, because changes of a few microvolts lie under the
       noise floor. This held before the start table too.
     - Open, a listed miss in ``tests/test_tail.py``. The reviewer's remedy,
       a rerun of each steady-state bench at tt and ss −20 °C for ten times
       its span that must agree within its drift, is not built.
   * - S4
     - medium
     - A start that passes 0.75 V at 0.86 µs and falls back to 0.55 V prints
       0.763 V and passes the startup row.
     - Open, a listed miss in ``tests/test_startup.py``. The row asks that
       vout passes 0.75 V, and a hold after the pass long enough to see such
       a fall would bring back the run's length.
   * - S5
     - low
     - With 0.5 mV of ripple, a level of 0.7505 V first passed 0.75 V on a
       ripple peak and printed 0.74955 V, failing, and a level of 0.7497 V
       printed a t_start.
     - Closed. The run times the first 100 ns window whose average passes,
       and ``tests/test_startup.py`` holds 0.7497, 0.7505 and 0.7520 V and a
       30 ns spike.
   * - S6
     - low
     - A steps plateau with no row kept the plateau before's start, because
       alterparam values outlive a reset.
     - Closed with S1: no bench resets within a run.
   * - S7
     - low
     - Nothing checked that the table fits the layout, and rows 0.3 V off on
       a pump with a 14 µs tail printed a drift of 19.9 mV at 78.1 µs a
       plateau, where the right rows passed at 6.1 µs.
     - Closed. The table carries a digest of the layout's sources, and
       ``tests/test_start_table.py`` fails when it differs from the present
       one.

The reviewer found the benches right in the other cases it worked: stale
rows, rows of the wrong tap and no rows at all gave the same d54, d43, load
level and settling times, the cases of R16 to R19 read through the changed
benches as the review asks, and on the schematic at tt the steps bench from
the table read d54 0.313461 V and d43 0.313437 V, within 4 µV of the bench
that trims within one run.

Review of the changed gate drive
--------------------------------

The topology study changed the plan's stage: the boost nodes are clamped at the
stage input instead of the stage output, the clamps of stages 2 to 5 are gated
from the previous stage, and the clamps sit in an n-well of their own. A fresh
reviewer, given only the specification, the plan and a description of the
change, worked failing cases on a schematic of its own with the kit's models
(no layout parasitics, 0.1 ns maximum step). Its reconstruction read vout5 as
1.349 V at ff 85 °C, against 1.335 V in the spec check of ``signoff run
signoff/xcp5.toml``. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 45

   * - Finding
     - Severity
     - Failing case
     - State in this repository
   * - C1
     - medium
     - When off, the transfer switch sees minus the stage gain from gate to
       source, −0.235 V at ff 85 °C against a threshold of about 0.2 V. Its
       back flow raises the clock power to 101 µW at ff 85 °C, and the
       efficiency row misses at tt 85 °C (23 %), ff 27 °C (24 %) and
       ff 85 °C (13 %), and at tt 27 °C with VTEG 0.3 V (18 %).
     - Open. The spec check of ``signoff run signoff/xcp5.toml`` reads the
       stretch row efficiency below 35 % at the same three corners. The reviewer's remedy, a gate that swings by the
       stage gain plus the boost swing, is not simulated here.
   * - C2
     - high
     - At ff 85 °C the boost nodes rise above the clamp wells and the top
       plates above the transfer wells by 0.10 to 0.12 V in steady state,
       past the model's 0.1 V.
     - Open, and seen by ``python -m gaulay.model.study stress`` as 0.12 V
       at ff 85 °C and VTEG 0.3 V. Listed under R9.
   * - C3
     - medium
     - The trim from tap 3 to tap 5 pulls v5 down by 0.31 V at tt 27 °C, and
       the stage-5 transfer well is forward-biased by 0.45 V at tt 27 °C and
       0.52 V at ss −20 °C at 1 µA. A 3 µs select ramp leaves 0.20 V at
       ss −20 °C, so the select logic would need a current limit.
     - Open. ``python -m gaulay.model.study stress`` gives 0.66 V at
       ss −20 °C with 10 µA, and ``tests/test_stress_run.py`` keeps it as a
       listed miss.
   * - C4
     - medium
     - Starting from 0 V at VTEG 0.17 V, the top plates and boost nodes rise
       above their wells by up to 0.41 V at ss −20 °C, for 21 µs.
     - Open. The stress bench here covers the load and both trims, not the
       start-up, and no startup bench is built.
   * - C5
     - medium
     - One charge switch of stage 3 swapped to nfet_01v8 leaves vout5 at
       1.295 V at ff 85 °C, so the planned fault entry on spec:vout5 would
       not be caught. Both switches of one stage drop it to 0.55 V. The
       branch-balance check sees the single switch on v3 as 31 mV of ripple
       at f against 6 mV at 2f.
     - Open. No fault and no branch-balance check are built yet.

The reviewer found no failure of vout5 (1.349 to 1.672 V), of the ripple
(at most 3.9 mV), of device ratings at VTEG 0.3 V (2.96 V at most on the
stage-5 natives against 3.3 V), of native junctions, or of settling and steps
in its own runs. It ran no mismatch and no calibration case.
