Design review
=============

The plan of gaulay was reviewed before any design work, with findings R1 to
R15, and again after its measurement was changed, with findings R16 to R20.
The first table keeps each finding with the test or run that covers it in this
repository. A finding is closed only when everything its row of the review
asks for is covered. The second table holds the review of the stage's gate
drive that the topology study changed.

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
     - Open in part. The load bench starts below the converged state, runs
       in 2 µs chunks and prints the tail estimator's remaining error as
       drift, and ``tests/test_bench.py`` starts a slow pump 0.5 V high and
       requires a failing drift. The steps and calib benches are not built.
   * - R4
     - medium
     - The fault phase reruns spec rows at nine corners and breaks the CI
       budget.
     - Open in part. The closing notes give measured CI minutes. No fault is
       built yet.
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
     - Open. No settle bench yet.
   * - R7
     - high
     - A bench started 0.6 V high reads 0.22 V high after 2 µs.
     - Open in part, as R3. The load bench measures ripple only at the end of
       a run whose drift the estimator has judged.
   * - R8
     - high
     - A pfet_01v8_lvt tap gate sees 2.0 V from gate to source at tap 3.
     - Closed for the schematic. The tap gates are 10 µm of nfet_03v3_nvt and
       pfet_g5v0d10v5. ``gaulay.checks.stress`` runs in ``tests/test_stress_run.py``
       at VTEG 0.3 V with stages 4 and 5 unloaded and both trims at ss
       −20 °C, and the topology study ran it at nine corners: no device
       exceeds its rating, the least margin being 0.29 V on a stage-5 native
       switch. The load bench at tap 3 runs at ss −20 °C in every sign-off.
       The extracted netlist is not checked yet.
   * - R9
     - medium
     - PMOS wells tied to the stage input forward-bias their junction past
       the model's range.
     - Open. The wells are on each stage's output and the netlist writer
       writes ad, as, pd and ps. The stress check flags the trim from tap 3
       to tap 5, where the stage-5 transfer switches forward-bias their
       junctions by up to 0.66 V, and 0.12 V in steady state at ff 85 °C and
       VTEG 0.3 V. ``tests/test_stress_run.py`` keeps the trim case as a
       listed miss.
   * - R10
     - medium
     - A dead nfet_01v8 branch costs only tens of millivolts, so vout5 alone
       may not catch it.
     - Open. No branch-balance check and no fault entries yet.
   * - R11
     - high
     - Bench processes and the fault phase exceed 60 minutes on 2 cores.
     - Open in part. The closing notes give measured CI minutes on 2 cores;
       the load bench costs about 1 s of one core per simulated µs. No fault
       is built.
   * - R12
     - high
     - Coarse time steps read high.
     - Closed for the load bench. ``gaulay.checks.timestep`` reruns the tt
       point at half the bench's 0.4 ns step, and ``tests/test_bench.py``
       requires agreement within 2 mV. The other benches are not built.
   * - R13
     - high
     - An unboosted pfet_01v8_lvt transfer switch passes 0.81 µA at
       ss −20 °C, and vout5 fails at the cold corners for every width.
     - Closed on the schematic. The topology study's fourth attempt boosts
       each transfer gate under a clamp at the stage input. Its branch
       currents at 0.16 V a stage are at least 29 µA at nine corners, and
       vout5 is at least 1.335 V at nine corners and 1.606 V over 40 samples.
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
     - Open in part. ``tests/test_tail.py`` feeds the load bench a stand-in
       pump whose output follows the 14 µs tail of this finding: the bench
       runs past the point where the output changes 1 mV per 2 µs and stops
       within 1 mV of the end, and cut off at that point it prints a failing
       drift. No settle bench yet.
   * - R17
     - high
     - Three samples see only the fastest mode of a two-mode tail.
     - Open in part. ``tests/test_tail.py`` runs both tails of this finding
       through the load bench, which stops within 1 mV of their ends. The
       rule does not catch a slow mode hidden under a fast one: in a run
       outside the committed flow, the reference sizes of the third attempt's
       topology stopped at 12 µs at ss −20 °C, and the same start run on to
       60 µs was 5.6 mV lower and still falling. The chosen design has no
       such slow mode.
   * - R18
     - medium
     - Solver scatter of 10 µV fails a converged run.
     - Closed for the load bench. ``tests/test_tail.py`` passes the
       alternating 10 µV wobble of this finding, and passes a steady ramp of
       49 µV per 2 µs and fails one of 51 µV.
   * - R19
     - high
     - A final value converged only to 1 mV misplaces the settle band.
     - Open. No settle bench yet.
   * - R20
     - high
     - Settle and calib runs break the CI budget.
     - Open in part. The load bench's cost is measured. No settle or calib
       bench yet.
