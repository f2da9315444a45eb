Design review
=============

The plan of gaulay was reviewed once, before any design work, and the review
numbered its findings R1 to R15. This table keeps each finding with its
severity and the test or run that covers it in this repository. A finding is
closed only when everything its row of the review asks for is covered.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 45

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
     - Open. No hand model and no per-stage study yet.
   * - R3
     - high
     - Steady-state benches started from hand-model voltages read a
       transient.
     - Open. No bench yet, so no drift row is measured.
   * - R4
     - medium
     - The fault phase reruns spec rows at nine corners and breaks the CI
       budget.
     - Open in part. The closing note of the stage issue gives the measured
       wall and CPU minutes of CI and of the stage's DRC, LVS and
       extraction. No bench or fault is measured yet.
   * - R5
     - medium
     - A bench built to the plan's figure names leaves binding rows without
       a figure.
     - Open. ``signoff validate signoff/xcp5.toml`` reads the configuration,
       but the load bench does not exist yet.
   * - R6
     - high
     - A settle run centred on its own last value passes a 60 µs settling.
     - Open. No settle bench yet.
   * - R7
     - high
     - A bench started 0.6 V high reads 0.22 V high after 2 µs.
     - Open. No bench yet.
   * - R8
     - high
     - A pfet_01v8_lvt tap gate sees 2.0 V from gate to source at tap 3.
     - Open in part. ``gaulay.checks.stress`` compares each device's largest
       terminal difference over a run with its rated volts, run by
       ``tests/test_stress.py`` on hand-written waveforms at 3.29 and 3.31 V
       against a 3.3 V rating. No tap gate and no bench of the pump yet.
   * - R9
     - medium
     - PMOS wells tied to the stage input forward-bias their junction past
       the model's range.
     - Open in part. The netlist writer writes ad, as, pd and ps on every
       MOS line, tested by ``tests/test_netlist.py`` (junction geometry on
       every finger, and one device against a hand calculation).
       ``gaulay.checks.stress`` flags a PMOS junction forward-biased past
       0.1 V, run by ``tests/test_stress.py`` on hand-written waveforms at
       0.099 and 0.101 V and on one ngspice run that sets 0.15 V on a
       pfet_01v8_lvt. No bench with the wells tied to the stage input and no
       trim runs yet.
   * - R10
     - medium
     - A dead nfet_01v8 branch costs only tens of millivolts, so vout5 alone
       may not catch it.
     - Open. No branch-balance check and no fault entries yet.
   * - R11
     - high
     - Bench processes and the fault phase exceed 60 minutes on 2 cores.
     - Open in part. The closing note of the stage issue records the measured
       CI minutes with the machine's core count. No bench runs yet.
   * - R12
     - high
     - Coarse time steps read high.
     - Open. No bench and no half-step rerun yet.
   * - R13
     - high
     - An unboosted pfet_01v8_lvt transfer switch passes 0.81 µA at
       ss −20 °C, and vout5 fails at the cold corners for every width.
     - Open. The stage cell now draws boosted transfer gates, with boost
       capacitors and clamps whose gates are ports, and keeps the gate ports
       that the study needs, but the study has not run, so nothing yet shows
       that the boost lets vout5 pass at the cold corners.
   * - R14
     - medium
     - The stage-5 native switch passes 3.1 µA where stage 1 passes
       11.5 µA.
     - Open. No per-stage study yet.
   * - R15
     - medium
     - Ideal sine clocks deliver no average power into a capacitor, so a
       model with N off by one looks closer to the bench.
     - Open. No hand model yet.
