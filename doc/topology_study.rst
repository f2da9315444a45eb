Topology study
==============

The study chooses the gate drive and the sizes of the xcp5 stage. With clocks
of 0 to 0.4 V no switch gets more than about 0.4 V of gate drive. The
architecture, under "The gate-drive hazard", gives the lvt PMOS a threshold
near 0.45 V at 27 °C and more when cold, while the native NMOS is still on at
a gate-source voltage of 0 V. The study records four attempts. The fourth is
the design of xcp5.

Method
------

Each attempt is a design of ``gaulay.model.design``, and ``gaulay schematic
xcp5 --design NAME`` writes its schematic. Two measurements judge it.

Branch currents
    ``python -m gaulay.model.study currents --design NAME --condition
    vout5`` holds the stage nodes v1 to v5 at vdd plus 0.16 V a stage, which
    puts v5 at 1.0 V, and reads the current that each stage delivers into its
    node over the last 200 ns of 1 µs. Each branch moves its charge in its own
    half period, so this is the half-period average current of each branch,
    and it must reach 10 µA for row vout5. ``--condition steps`` does the same
    at 0.2 V a stage, twice the 0.1 V of rows step54 and step43, against the
    1 µA of those rows. The column "moved" is the largest change of a stage's
    current between the windows ending at 0.5 µs and at 1 µs, in µA. A large
    figure there means that the boost nodes had not settled. A test holds
    the nodes at the levels of a free-running load run at tt and 5 µA, where
    the mean of the five stage currents must match the load within 15 %.
    The tables below come from runs of this command on 2026-12-20.

Load runs
    ``signoff sim signoff/xcp5.toml load --schematic --samples 0 --at stages=5
    -D design=NAME --out build/study/NAME`` runs the load bench at the nine
    corners. The bench stops once the tail estimator holds its remaining error
    under 1 mV, or after 100 µs. The figures below come from these runs, made
    on 2026-12-20 on the committed schematics.

.. csv-table:: vout5 in volts at five stages, 10 uA and 20 pF, from the named runs, with the runs that ended unconverged
   :header: "corner", "boost_output", "per_stage_output", "boost_input_partner", "boost_input"

   tt, "1.448", "1.541", "1.592", "1.608"
   tt_cold, "1.253, unconverged at 100 us", "1.395, unconverged at 100 us", "1.649", "1.667"
   tt_hot, "1.449", "1.538", "1.445", "1.467"
   ss_cold, "0.951, unconverged at 100 us", "1.094, unconverged at 100 us", "1.540, unconverged at 100 us", "1.560"
   ss_room, "1.198", "1.334, unconverged at 100 us", "1.598", "1.613"
   ss_hot, "1.416", "1.502", "1.531", "1.547"
   ff_cold, "1.496", "1.592", "1.632", "1.649"
   ff_room, "1.488", "1.586", "1.500", "1.522"
   ff_hot, "1.281", "1.458", "1.311", "1.335"

Attempt 1, boost_output
-----------------------

The plan's boosted transfer gates. Each transfer gate is coupled to the
opposite clock by 0.5 pF and held at the stage output by a cross-coupled pair
of 1/0.35 µm pfet_01v8_lvt in the stage's n-well. The native switch of stage
1 is gated from its own stage, those of stages 2 to 5 from the opposite top
plate of the previous stage. Every stage has 40 µm of native switch in eight
fingers and 80 µm of transfer switch in eight fingers.

.. csv-table:: boost_output: branch current in uA at 0.16 V a stage, against 10 uA
   :header: "corner", "stage 1", "stage 2", "stage 3", "stage 4", "stage 5", "moved"

   tt, 13.91, 58.36, 44.70, 48.83, 51.88, 4.39
   tt_cold, 10.18, 43.08, 31.44, 35.60, 38.29, 3.48
   tt_hot, 6.55, 69.40, 57.71, 60.73, 64.83, 1.23
   ss_cold, 3.98, 18.72, 13.86, 15.89, 17.55, 0.36
   ss_room, 10.16, 35.41, 27.77, 30.43, 32.81, 2.52
   ss_hot, 13.88, 50.76, 41.56, 44.26, 47.22, 4.09
   ff_cold, 13.45, 70.65, 50.75, 56.86, 59.97, 4.01
   ff_room, 5.06, 81.47, 63.89, 68.39, 72.39, 1.00
   ff_hot, -28.64, 70.95, 61.40, 63.44, 69.48, 0.12

.. csv-table:: boost_output: branch current in uA at 0.2 V a stage, against 1 uA
   :header: "corner", "stage 1", "stage 2", "stage 3", "stage 4", "stage 5", "moved"

   tt, 4.02, 38.97, 29.68, 32.87, 35.57, 3.27
   tt_cold, 3.42, 26.00, 19.76, 22.21, 24.42, 2.53
   tt_hot, -6.98, 49.65, 38.88, 42.18, 45.77, 0.88
   ss_cold, 1.26, 9.53, 7.57, 8.44, 9.50, 0.22
   ss_room, 3.71, 21.31, 17.10, 18.70, 20.51, 1.79
   ss_hot, 4.06, 33.99, 27.22, 29.47, 31.93, 3.00
   ff_cold, 3.06, 47.64, 34.48, 39.17, 42.26, 3.03
   ff_room, -8.39, 58.51, 43.81, 48.41, 52.16, 0.73
   ff_hot, -46.78, 52.55, 39.81, 43.27, 48.60, 0.15

Stage 1 passes 4 µA at ss −20 °C, and the run at that corner falls through
1.0 V and is still falling at 100 µs. A gate held at the stage output swings
down to v_k − αb·Vφ, so the transfer switch sees αb·Vφ plus its own drop,
about 0.45 V, which leaves it in weak inversion when cold. Same-stage gating
leaves stage 1's native switch on at a gate-source voltage of 0 V, which
costs 29 µA of back flow at ff and 85 °C.

Attempt 2, per_stage_output
---------------------------

Gating and width chosen per stage, as finding R14 asks. Stage 1's native
switches take their gates from the boost nodes of their own stage, which swing
from vin down by αb·Vφ, and stages 2 to 5 keep previous-stage gating. The
native widths are 20, 10, 10, 15 and 20 µm from stage 1 up, wider where the
body effect has raised the threshold. The boost capacitors grow to 2 pF.

.. csv-table:: per_stage_output: branch current in uA at 0.16 V a stage, against 10 uA
   :header: "corner", "stage 1", "stage 2", "stage 3", "stage 4", "stage 5", "moved"

   tt, 51.86, 55.20, 54.73, 61.52, 67.16, 4.63
   tt_cold, 43.04, 42.46, 41.94, 46.49, 50.60, 1.69
   tt_hot, 46.25, 61.54, 62.10, 70.54, 77.03, 5.63
   ss_cold, 19.97, 18.73, 18.69, 20.40, 22.27, 0.13
   ss_room, 35.93, 33.80, 33.33, 37.28, 40.95, 1.08
   ss_hot, 46.48, 47.00, 46.56, 53.02, 58.52, 3.82
   ff_cold, 57.10, 67.79, 67.54, 74.75, 80.38, 6.10
   ff_room, 50.52, 73.54, 74.27, 82.88, 89.13, 6.30
   ff_hot, 22.40, 68.84, 71.54, 79.77, 85.19, 3.59

.. csv-table:: per_stage_output: branch current in uA at 0.2 V a stage, against 1 uA
   :header: "corner", "stage 1", "stage 2", "stage 3", "stage 4", "stage 5", "moved"

   tt, 23.89, 36.79, 36.74, 41.32, 45.56, 3.63
   tt_cold, 20.07, 26.55, 26.27, 29.04, 31.86, 1.31
   tt_hot, 13.14, 41.55, 42.37, 48.38, 53.58, 3.83
   ss_cold, 8.06, 10.15, 10.06, 10.86, 11.90, 0.08
   ss_room, 17.38, 21.07, 20.78, 23.07, 25.43, 0.83
   ss_hot, 21.84, 31.28, 31.12, 35.39, 39.34, 2.96
   ff_cold, 24.21, 45.49, 45.96, 51.13, 55.76, 4.68
   ff_room, 13.57, 50.17, 51.52, 57.93, 63.28, 4.31
   ff_hot, -20.48, 45.53, 47.83, 53.83, 58.80, 1.60

Every branch now passes more than 10 µA at 0.16 V a stage, but the load runs
at ss and tt at −20 °C and at ss at 27 °C do not converge in 100 µs. With the
clamp at the stage output, the boost node is set by a clamp that conducts in
weak inversion, and it creeps for tens of microseconds. The branch bench shows
the same creep in its column "moved".

Attempt 3, boost_input_partner
------------------------------

The clamps hold the top of each boost node at the stage input instead of the
stage output. The transfer gate then swings from v_(k−1) down to
v_(k−1) − αb·Vφ, and its drive when on is α·Vφ + αb·Vφ, about 0.7 V, whatever
the stage's gain. When off it sees the stage gain, about 0.25 V, from source
to gate, which lets the transfer switch leak back at hot corners. Stage 1 is
25/35 µm with 0.75 pF of boost, stages 2 to 5 are 15/25 µm with 0.5 pF, as
the sizing function below gave them from a branch table of this topology.

.. csv-table:: boost_input_partner: branch current in uA at 0.16 V a stage, against 10 uA
   :header: "corner", "stage 1", "stage 2", "stage 3", "stage 4", "stage 5", "moved"

   tt, 66.73, 53.75, 53.79, 53.93, 54.66, 1.47
   tt_cold, 54.77, 51.84, 51.76, 51.67, 52.16, 1.17
   tt_hot, 63.96, 49.78, 50.98, 51.38, 52.51, 1.50
   ss_cold, 28.71, 33.09, 33.36, 33.17, 33.38, 0.15
   ss_room, 45.70, 41.61, 41.56, 41.42, 41.73, 0.83
   ss_hot, 57.40, 44.44, 44.67, 44.77, 45.37, 1.26
   ff_cold, 79.45, 65.60, 65.49, 65.80, 66.81, 1.44
   ff_room, 76.05, 60.75, 61.76, 62.26, 63.58, 1.39
   ff_hot, 51.06, 46.07, 48.98, 49.68, 51.54, 0.68

.. csv-table:: boost_input_partner: branch current in uA at 0.2 V a stage, against 1 uA
   :header: "corner", "stage 1", "stage 2", "stage 3", "stage 4", "stage 5", "moved"

   tt, 50.96, 41.31, 41.30, 41.16, 41.49, 0.79
   tt_cold, 43.74, 41.55, 41.62, 40.98, 40.76, 0.71
   tt_hot, 41.40, 33.65, 34.66, 35.12, 36.18, 0.90
   ss_cold, 23.67, 26.66, 27.10, 26.41, 25.89, 0.10
   ss_room, 36.48, 33.13, 33.06, 32.49, 32.26, 0.49
   ss_hot, 42.74, 33.27, 33.42, 33.34, 33.66, 0.64
   ff_cold, 61.09, 50.97, 50.91, 50.86, 51.40, 0.78
   ff_room, 51.71, 42.85, 43.64, 44.14, 45.31, 0.83
   ff_hot, 18.01, 24.44, 26.65, 27.76, 29.77, 0.57

vout5 holds at all nine corners, with 0.31 V to spare at ff and 85 °C. At ss
and −20 °C the output still drifts after 100 µs, because the clamps, gated by
the partner boost node at about v_(k−1) − 0.35 V and with their body on the
stage well, conduct only in weak inversion at that corner. In a forced-node
run made during the study and not committed, a boost node of stage 3 started
50 mV off moved about 1 mV a microsecond at ss and −20 °C.

Attempt 4, boost_input
----------------------

The design of xcp5. The clamps of stages 2 to 5 take their gates from the
previous stage's boost node of the same phase, which lies one stage gain
lower than the partner node, and all clamps sit in an n-well of their own at
the stage input, which spares them the body effect of the stage well. Stage 1
has no previous stage, so its clamps are 4 µm wide. In forced-node runs made
while choosing these changes and not committed, previous-stage clamp gates let
the boost nodes of stage 3 settle within 2 µs from either side at ss and
−20 °C, and the own well with 4 µm clamps brought stage 1's boost nodes to
within about 8 mV of each other in 20 µs.

.. csv-table:: boost_input: branch current in uA at 0.16 V a stage, against 10 uA
   :header: "corner", "stage 1", "stage 2", "stage 3", "stage 4", "stage 5", "moved"

   tt, 71.37, 51.66, 51.52, 52.17, 53.68, 0.61
   tt_cold, 59.85, 47.47, 47.02, 47.54, 48.86, 0.41
   tt_hot, 68.87, 48.81, 49.90, 50.75, 52.61, 0.14
   ss_cold, 31.66, 29.40, 29.58, 29.77, 30.62, 1.71
   ss_room, 49.58, 37.84, 37.79, 38.10, 39.10, 0.67
   ss_hot, 60.97, 42.98, 43.28, 43.77, 45.04, 0.71
   ff_cold, 85.26, 62.81, 61.97, 63.00, 64.91, 0.44
   ff_room, 81.82, 58.86, 59.35, 60.46, 62.59, 0.14
   ff_hot, 55.16, 45.07, 47.99, 49.15, 51.74, 0.09

.. csv-table:: boost_input: branch current in uA at 0.2 V a stage, against 1 uA
   :header: "corner", "stage 1", "stage 2", "stage 3", "stage 4", "stage 5", "moved"

   tt, 54.57, 40.14, 40.34, 40.68, 41.83, 0.23
   tt_cold, 48.37, 38.34, 38.71, 38.66, 39.36, 0.48
   tt_hot, 44.04, 34.21, 35.15, 36.01, 37.74, 0.12
   ss_cold, 26.13, 23.39, 24.24, 23.97, 24.19, 0.92
   ss_room, 39.96, 30.34, 30.67, 30.58, 31.09, 0.24
   ss_hot, 45.44, 32.61, 33.02, 33.32, 34.30, 0.38
   ff_cold, 65.42, 49.40, 49.29, 49.88, 51.40, 0.10
   ff_room, 54.90, 42.90, 43.37, 44.41, 46.40, 0.11
   ff_hot, 18.81, 26.22, 28.31, 29.73, 32.38, 0.09

vout5 holds at all nine corners, at least 1.335 V at ff and 85 °C, and every
run converges within 18 µs. The worst branch current at the vout5 condition is
29 µA, at ss and −20 °C.

Sizes
-----

``gaulay.model.design.size`` sets the widths from the branch table of the
reference design of attempt 4 (20/30 µm with 1 pF), which ``python -m
gaulay.model.study table`` writes to ``gaulay/model/branch_reference.csv``.
For each stage it scales both switches by the factor that brings the stage's
worst-corner branch current to three times the 10 µA of row vout5, rounding up
to a whole multiple of 5 µm. The margin of three covers the wiring of the layout
and mismatch. It then sizes each boost capacitor to four times the
gate load of its node, estimated from the oxide capacitance and overlap, in
steps of 0.25 pF, which keeps αb near 0.8.

Each width is drawn in the fewest fingers of at most 10 µm that split it on the
manufacturing grid. The study's runs above drew every width in fingers of
5 µm. The wider fingers keep the widths and cut the devices of the pump's
extracted netlist from 158 to 118, which a tt load run on the extraction
repays in time (page xcp5, section Simulation cost).

.. list-table:: Stage sizes of xcp5
   :header-rows: 1

   * - Stage
     - Native switch
     - Transfer switch
     - Boost capacitor
     - Clamps
   * - 1
     - 25 µm, 4 fingers, L 0.5 µm
     - 40 µm, 4 fingers, L 0.35 µm
     - 1 pF
     - 4/0.35 µm
   * - 2 to 5
     - 20 µm, 2 fingers, L 0.5 µm
     - 25 µm, 4 fingers, L 0.35 µm
     - 0.5 pF
     - 1/0.35 µm

The flying capacitors stay at 5 pF. The tap gates are 10 µm of nfet_03v3_nvt
and 10 µm of pfet_g5v0d10v5 in one finger each, both L 0.5 µm, with the PMOS
well on v5.

Body bias
---------

Finding R9 asks that body bias stay inside the model's range. Each stage's
transfer switches have their well on the stage output, and the clamps on the
stage input. ``python -m gaulay.model.study stress`` runs the stress bench at
VTEG 0.3 V: tap 3 with stages 4 and 5 unloaded, tap 5 after 10 µs, and tap 3
again after 22 µs, with select edges of 10 ns. It judges from 5 µs on, after
the settling from set start values. The run on 2026-12-20 at the nine corners
gave:

* no device over its rating; the least margin is 0.29 V, on a stage-5 native
  switch at tt and −20 °C;
* no native junction forward-biased;
* after the trim from tap 3 to tap 5, the stage-5 transfer switches
  forward-bias their source junctions by 0.45 V at ff and 85 °C and by 0.66 V
  at ss and −20 °C, because the tap gate pulls v5, their well, down to vout.

The waveforms of tt, ss at −20 °C and ff at 85 °C were also split into the
steady parts and the parts after each trim. In steady state the PMOS
junctions are forward-biased by 0.04 to 0.09 V at tt and ss, and by up to
0.12 V at ff and 85 °C, where the clamp drains and the transfer switches of
stages 2 to 4 sit slightly above their wells. After the trim back to tap 3,
stage 4's transfer switches reach 0.17 to 0.22 V.

Select edges of 1 µs and 4 µs, run at the same two corners outside the
committed flow, lowered the worst figure at ss and −20 °C to 0.29 and 0.16 V
and at ff and 85 °C to 0.15 and 0.14 V, so slower selects alone do not bring
it under 0.1 V. R9 stays open, and a test records the trim case as a listed
miss.

Hand model
----------

``gaulay.model.hand`` is the plan's model with the dual-branch factor: each of
the two branches moves Iout / 2f a period, so a stage loses
Iout / (2·f·(C + Cp)). The switch loss of each stage is fitted against the
stage input, which is the source-to-substrate voltage of its native switches,
from load runs at tt with 1 and 10 µA (``python -m gaulay.model.study fit``,
written to ``gaulay/model/fit_tt.json``). Its resistance is linear in that
voltage, and the fit refuses a resistance that is zero or negative anywhere
over the span of stage inputs that its runs cover, with a message that gives
the fitted terms, and writes no file. The clock power is N times α·Vφ·Iout
plus a per-stage switch term fitted from the same runs.

The tests compare the model with an ideal-switch pump and with one
transistor-level run at tt and 5 µA. The ideal pump's output resistance is
compared with the difference of ``output()`` at its two loads over the
difference of the loads, and its clock power with ``clock_power()``. A model
with one stage too many or too few fails each comparison. A model without the
factor 2, applied as a patch to a copy of the package, fails the
output-resistance comparison, and its refit is refused.

Cost
----

One load run at tt converges in 8 µs of simulated time and took 8.5 s on one
core. The slowest, ss at −20 °C, converges in 18 µs and took 17.7 s. Both were
timed on the decks of the attempt's named run, rerun alone on one core. The
bench's maximum step is 0.4 ns, and a rerun at tt with 0.2 ns agrees within
2 mV in the tests.
