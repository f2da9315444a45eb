Benches of xcp5
===============

The benches are plain ngspice decks that instantiate xcp5 by name, as
``signoff`` and the tests give it. Each feeds the pump from a TEG of the
corner's voltage through 50 Ω with antiphase sine clocks from 0 V to twice
that voltage at 100 MHz, and loads vout with a current sink and 20 pF. The
tap selects come from ideal sources referred to v5, because the select logic
belongs to the next release. The steps and settle benches draw this circuit
from ``benches/trimmed.inc``, whose selects start at the tap that the
parameter ``tap`` gives and which the control script moves by rewriting three
piecewise-linear sources. Every bench runs at a maximum step of 0.9 ns, and
every steady-state bench starts from the start table.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Bench
     - Conditions
     - Figures
   * - ``benches/load.sp``
     - 10 µA at the tap that ``stages`` selects
     - vout, ripple, efficiency, drift, and balance from its post script
   * - ``benches/steps.sp``
     - 1 µA, plateaus at 5, 4 and 3 stages in one run
     - d54, d43, drift, and vout5, vout4, vout3
   * - ``benches/settle.sp``
     - 1 µA, trims from 5 to 3 stages and back in one run
     - t_settle, t_down, t_up, drift, and vout5, vout3, vout5_again
   * - ``benches/startup.sp``
     - 1 µA at 5 stages, every node at 0 V, TEG and clocks switched on
       together
     - vout, and t_start once vout passes 0.75 V
   * - ``benches/stress.sp``
     - 10 µA, VTEG 0.3 V, tap 3, tap 5 and tap 3 again
     - the raw file of the stress check

Tail estimator
--------------

A short run reads a transient, so every steady-state bench runs in chunks of
2 µs and stops only when the tail estimator judges its output converged. The
estimator is ``benches/tail.inc``, a file of ngspice control lines that each
bench includes after every new sample. A sample is the output averaged over
its last 100 ns, ten clock periods. The first sample is taken over a run's
first 100 ns and the later ones 2 µs apart, so a run that starts at its level
meets the estimator's four samples at 6.1 µs.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Vector
     - Set by
     - Meaning
   * - ``samples``, ``n``
     - the bench
     - the samples so far, and the index of the newest
   * - ``limit``, ``floor``
     - the bench
     - the remaining error to reach, and the 50 µV below which a change is
       solver scatter
   * - ``converged``
     - the estimator
     - 1 when the rule below holds
   * - ``estimate``
     - the estimator
     - the remaining error, never less than the last change
   * - ``remaining``
     - the estimator
     - the signed distance from the newest sample to the extrapolated end
   * - ``unsettled``
     - the estimator
     - what a run that ends here unconverged prints, 99 times the larger of
       the last two changes

With Δ the last change and r the ratio of the last two changes, the remaining
error is Δ·r/(1 − r). The run stops when that is under the limit and the last
two ratios agree within 0.05, or when the last two changes are both under the
floor, in which case the estimate is 19 times the larger one. Fewer than four
samples, a ratio of 0.95 or more, a ratio at or below zero above the floor, and
a sample that is not a number never converge. A bench that runs out of chunks
prints ``unsettled`` as its drift, which fails the drift rows.

Start table
-----------

A run that starts at its converged state stops at the estimator's fourth
sample, so the load, steps and settle benches start from the state that the
extracted pump reaches at their corner. ``benches/start_table.inc`` holds a
row for each process, temperature, TEG voltage, tap and load that the
sign-off simulates: the load bench's 27 corner points at 10 µA and the first
plateau of the steps bench, at 5 stages and 1 µA, at nine corners, 36 rows in
all. The settle bench starts from the same 5-stage rows. A row gives the
26 nodes that fix the pump's state: v1 to v5, vout, the top plates a1 to b5
and the boost nodes ga1 to gb5. Each is the node's value at the end of a
converged run, where both clocks are back at the phase they start from.

``benches/start.inc``, included by each of the three benches before its run,
finds the row. The control script knows the temperature, the tap, the load
and the TEG voltage, and tells the process from the kit's thin-oxide
thickness ``sw_tox_lv_corner``, which is 4.300 nm at ss, 4.148 nm at tt and
4.000 nm at ff. A found row replaces the bench's start values through
``alterparam``, and the run is reset to take them. A run with no row, at
another TEG voltage or a corner outside the specification, starts from the
bench's own estimate. Mismatch samples and the topology study's other designs
start from their corner's row. A row that does not fit the pump lengthens
the run, because the estimator still decides when it ends, but where the pump
holds a mode slower than the estimator's bound of r = 0.95 every 2 µs, a start
near the level can end a run within its drift limit and short of its level
(findings S2, S3 and S7 of the design review). The generator therefore keeps
no row of a run that did not converge, and a test fails when the table was
written for other layout sources than the present ones.

``make start-table`` runs ``python -m gaulay.model.start``, which simulates
the load bench at its 27 points and the steps bench at nine corners with
``signoff sim`` on the extraction, reads the line each run appends to
``start.txt`` in its folder (``benches/record.inc``), and writes the table
with the commit of the layout and a digest of its sources in its first lines.
A run's line holds whether it converged, its remaining error and its level
besides its state. The generator does this twice, the second time starting
from the first table, because a run that stops at its drift limit leaves up
to a millivolt of a slow tail in its state. It leaves out the rows of runs
that did not converge, and exits with status 1 when there are any. It stops
with status 2, and writes nothing more, when a run's level moved from the
first pass to the second by more than the two runs' remaining errors, because
that run stopped short of its level. It refuses to run while the layout's
sources differ from the commit.

Steps
-----

The steps bench starts at 5 stages from the start table's row, converges,
moves the tap to 4 with a 10 ns select edge, converges again, and does the same
to 3 stages. Each plateau may take 40 chunks. d54 is the 5-stage level less the
4-stage level, d43 the 4-stage level less the 3-stage level, and drift the
largest remaining error of the three plateaus. Each lower plateau is reached by
a trim from the one above, as the pump is used, because a pump whose level
depends on the way it got there would read another step from a start of its
own (finding S1 of the design review).

Settle
------

The settle bench converges at 5 stages to the drift limit, trims to 3 stages,
follows the output until it has settled, and trims back to 5. After each trim
the run continues until its own estimate is under a tenth of the band's
half-width or under the noise floor, or until 75 µs after the trim. The final
value is the last sample plus ``remaining``. The band is ±2 % of the step
around it, narrowed on each side by the estimate, and the time of a direction
is the last time after its trim at which the output lies outside the band.
t_settle is the worse of t_down and t_up. A direction that runs out of time
unconverged, or that lies outside its band in its last chunk, prints 75 µs.
drift is the largest remaining error before the first trim and at the end of
each direction.

Start-up
--------

The start-up bench begins with every node at 0 V. The TEG rises to its
voltage in 10 ns, and both clocks grow from 0 V to their full swing over the
same 10 ns. The run stops once vout passes 0.75 V, which is all that the
startup row asks. From the first time point over 0.75 V, windows of 100 ns
follow one another until one's average passes 0.75 V too, so that a ripple
peak or a spike over 0.75 V is no start. The bench prints that window's
average as vout and its start as ``t_start`` in µs. A pump whose windows never
pass runs for 80 µs and prints vout averaged over its last 100 ns, with no
``t_start``. A pump that passes 0.75 V and then falls back under it passes the
row, which stays a listed miss (finding S4). The specification runs it at
0.17 V.

Branch balance
--------------

The two branches of a stage deliver in turn, so a balanced pump ripples each
stage node twice a clock period. A branch that delivers less than its partner,
such as one whose charge switch is an nfet_01v8, adds a ripple once a period.
A single weak switch costs vout only tens of millivolts, so the vout5 row does
not catch it (R10, R21), and the branch-balance check judges each stage node
by its ripple at the clock frequency f over its ripple at 2f.

The load bench writes v1 to v4, v5 and vout over its last 120 ns to
``balance.raw`` in its run folder on every run. Its post script in
``signoff/xcp5.toml``, ``.venv/bin/python -m gaulay.checks.balance --post``,
reads that file after each run and prints the worst ratio over v1 to the tap
that the run selects and vout. Two rows of ``signoff/xcp5.toml`` print that
figure. Both are stretch rows, which gate nothing, because the figure reads
over the limit at some corners of the clean extraction and in half of the
mismatch samples of the schematic at tt (finding R27 of the design review).
The fault nfet_01v8_switch is therefore caught by ``make balance``.

.. list-table::
   :header-rows: 1
   :widths: 18 57 25

   * - Row
     - Runs
     - Limit
   * - balance
     - 3, 4 and 5 stages at each of the nine corners
     - at most 0.1, stretch
   * - balance_mc
     - 5 stages, 40 mismatch samples at the typical corner
     - as balance

``make balance`` is the designer's single run. It simulates the extracted pump
at tt and 5 stages into ``build/balance``, where the post script prints
``balance`` among the bench's figures, then runs the check on the run's
``balance.raw`` for the figure of each node and fails when a node is over the
limit.

Post script
~~~~~~~~~~~

.. code-block:: text

   python -m gaulay.checks.balance --post [--frequency F] [--periods N] [--instance NAME]

signoff starts the script in the project's root after each run of the load
bench, with these variables set.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Variable
     - Meaning
   * - ``SIGNOFF_DIR``
     - the run's folder, which holds ``balance.raw``
   * - ``SIGNOFF_STAGES``
     - the stage count that the run selects, a whole number from 1 to 5,
       which may be written as 5.0

At 3 stages the script judges v1, v2, v3 and vout, and at 5 stages all six
nets. Standard output holds only figures.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - ``balance``
     - the worst ratio of ripple at f over ripple at 2f among the nets judged
   * - ``balance_NET``
     - the ratio of each net judged, from v1 to vout

Each net over the limit is written to standard error with both amplitudes.
The script exits 0 whenever it reaches a figure, within the limit or over it,
because the row judges the figure. It exits 2 with a message that starts with
``balance:`` and names the cause when ``SIGNOFF_DIR`` or ``SIGNOFF_STAGES`` is
not set, when the stage count is not a whole number from 1 to 5, and for each
cause of exit 2 that the check gives below.

Check
~~~~~

.. code-block:: text

   python -m gaulay.checks.balance RAW [--frequency F] [--nets NETS] [--periods N] [--instance NAME]

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Argument
     - Default
     - Meaning
   * - ``RAW``
     -
     - the ngspice ASCII raw file of a tran run
   * - ``--post``
     -
     - in place of ``RAW`` and ``--nets``, read the run that the
       environment names, as above
   * - ``--frequency``
     - 100e6
     - the clock frequency f in Hz
   * - ``--nets``
     - v1,v2,v3,v4,v5,vout
     - the nets to judge, separated by commas
   * - ``--periods``
     - 10
     - the whole clock periods at the end of the run that the check reads
   * - ``--instance``
     - xdut
     - the bench's instance name of the pump

Each net is found in the raw file under its own name, as v5 and vout are, or
inside the instance, as xdut.v1 is. A net found under both names stops the
check. Each amplitude is the Fourier component over the last whole periods of
the run, with the waveform taken as straight between the raw file's points and
each step integrated exactly. The uneven steps of a tran run therefore need no
resampling, and a constant level adds nothing. Straight lines between points h
apart scale a sine of frequency f by the square of sin(πfh)/(πfh). At the
bench's steps of 0.9 ns that flattens the ripple at 2f by 10 % and the ripple
at f by 3 %, which reads the ratio 8.5 % high. A node that is still
settling adds a slope, which the check does not remove, so it reads a
converged run.

The check prints ``balance_NET`` for each net in the order given, then the
worst ratio as ``balance_worst`` and its net as ``balance_worst_node``, and
last ``balance_check = pass`` or ``balance_check = fail``. Each net over the
limit is written to standard error with both amplitudes. A pump of one branch
reads 2, because the sawtooth of a charge packet delivered once a period holds
half as much at 2f as at f.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Exit
     - Meaning
   * - 0
     - every net is within the limit
   * - 1
     - a net is over the limit
   * - 2
     - the check reached no figure: a raw file that is missing, truncated or
       garbled, a value that is not finite, a time that does not rise, a net
       that the file lacks or holds under both names, a run shorter than the
       periods asked for, a net that ripples less than 1 µV at 2f, or a bad
       option

Figures
~~~~~~~

The limit sits between two runs of ``make balance`` on the sources of commit
1509af8, when the target simulated the schematic, one on the worktree and one
on a copy with the planted fault ``tests/faults/single_switch.patch``, which
makes the charge switch mnb of stage 5 an nfet_01v8. vout read 1.608 V in the
clean run and 1.529 V in the faulted run, both within the vout5 row.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Net
     - Clean
     - One nfet_01v8 switch in stage 5
   * - v1
     - 0.00058
     - 0.115
   * - v2
     - 0.0019
     - 0.966
   * - v3
     - 0.00068
     - 1.273
   * - v4
     - 0.00047
     - 1.102
   * - v5
     - 0.00008
     - 0.856
   * - vout
     - 0.00016
     - 1.824

The clean run took 13 s of wall time with its schematics built, and the
faulted run 36 s in a fresh copy that built its Python environment and
schematics first.

On the schematic of commit 6db7ccc, ``signoff sim signoff/xcp5.toml load
--schematic --corner tt --samples 0 --at stages=3`` and the same at
``stages=5`` printed these figures through the post script, each run taking
6 s of wall time. Both met the balance row, with v2 the worst node.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Figure
     - 3 stages
     - 5 stages
   * - ``balance_v1``
     - 0.00240
     - 0.00240
   * - ``balance_v2``
     - 0.00557
     - 0.00558
   * - ``balance_v3``
     - 0.00146
     - 0.00300
   * - ``balance_v4``
     -
     - 0.00241
   * - ``balance_v5``
     -
     - 0.00042
   * - ``balance_vout``
     - 0.00069
     - 0.00017

The page xcp5, section Rows after extraction, gives the figures of the
extracted pump at every corner and sample. On the schematic under mismatch,
``signoff sim signoff/xcp5.toml load --schematic --corner tt --samples 10
--at stages=5`` read 0.039 to 0.383, five of the ten samples over 0.1, and
the same at ss_cold read 0.249 to 0.861, all ten over, on the sources of this
change, whose schematic netlist is that of commit 6db7ccc. The ratio sets the
ripple at f against a ripple at 2f that is only 2.5 mV at v1 and v4 of the
extraction at ss_cold, so a branch that mismatch alone leaves weaker than its
partner reads like one that a wrong switch weakens.

Results
-------

The figures below come from ``signoff run signoff/xcp5.toml`` on the sources
of commit b66c7ef, which simulated the schematic at a 0.4 ns step while the
whole pump had no layout. Each row was met at every corner. The sign-off now
runs the benches on the pump's rc extraction, and the page xcp5 gives those
figures.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 12

   * - Corner
     - d54 (V)
     - d43 (V)
     - steps drift (mV)
     - t_down (µs)
     - t_up (µs)
     - settle drift (mV)
     - start-up vout (V)
     - start-up drift (mV)
   * - tt
     - 0.313
     - 0.313
     - 0.48
     - 1.18
     - 1.74
     - 0.18
     - 1.462
     - 0.35
   * - tt_cold
     - 0.328
     - 0.332
     - 0.28
     - 1.89
     - 2.48
     - 0.28
     - 1.561
     - 0.63
   * - tt_hot
     - 0.281
     - 0.279
     - 0.52
     - 0.86
     - 1.37
     - 0.52
     - 1.303
     - 0.009
   * - ss_cold
     - 0.325
     - 0.334
     - 0.83
     - 4.56
     - 5.05
     - 0.81
     - 1.570
     - 15.9
   * - ss_room
     - 0.324
     - 0.328
     - 0.75
     - 2.07
     - 2.89
     - 0.75
     - 1.533
     - 0.58
   * - ss_hot
     - 0.304
     - 0.303
     - 0.21
     - 1.28
     - 1.93
     - 0.43
     - 1.415
     - 0.73
   * - ff_cold
     - 0.318
     - 0.317
     - 0.11
     - 1.02
     - 1.52
     - 0.80
     - 1.486
     - 0.07
   * - ff_room
     - 0.291
     - 0.288
     - 0.16
     - 0.78
     - 1.22
     - 0.16
     - 1.349
     - 0.002
   * - ff_hot
     - 0.253
     - 0.250
     - 0.02
     - 0.69
     - 1.06
     - 0.02
     - 1.156
     - 0.62

At ss_cold the start-up run had not converged after 80 µs. It passed 0.75 V
after about 8 µs and 1.5 V after about 22 µs, and was still creeping up by
0.1 to 0.2 mV every 2 µs, so its reading is low by an amount that the run
does not tell.

The pump pulls its output down. At the trim to tap 3 the output shares its
charge with the pump's capacitance at v3 and then settles through the pump's
output resistance, so at tt vout falls about 70 % of the 0.625 V step within
0.1 µs and settles in 1.18 µs, where 1 µA alone would take 12.5 µs to slew 20 pF.

Checks of the benches
---------------------

Stand-in pumps of a few behavioural sources test what the benches measure.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Test file
     - Cases
   * - ``tests/test_tail_estimator.py``
     - a tail whose remaining error is 0.99 mV converges and one of 1.01 mV
       does not, a falling tail extrapolates downwards, ratios 0.56 and 0.5 do
       not converge, the noise floor takes the larger of two changes in either
       order and needs both under 50 µV, three samples never converge, and a
       garbled sample, a sample that is not a number and a missing estimator
       file fail the run
   * - ``tests/test_tail.py``
     - the load bench on the 14 µs tail of R16, the two tails of R17, the
       wobble of R18 and a steady ramp either side of the noise floor
   * - ``tests/test_steps.py``
     - levels of 1.5, 1.2 and 1.0 V read as d54 0.3 V and d43 0.2 V, a slow
       plateau at 4 stages or at 3 stages fails drift, and a pump whose
       4-stage level is 1.45 V after a trim from 5 stages and 1.35 V from a
       start of its own reads d54 as 0.05 V (S1)
   * - ``tests/test_settle.py``
     - ramps that enter the band 45 and 49 µs after the trim pass and one at
       51 µs fails, t_down and t_up of 30 and 40 µs in either order report
       40 µs, the 14 µs tail of R16 fails, the slow mode of R19 reads 53 µs
       and fails, and a step that never settles fails
   * - ``tests/test_startup.py``
     - a start that passes 0.75 V at ln 2 µs is timed there, levels that
       settle 0.5 mV either side of 0.75 V pass and fail, with 0.5 mV of
       ripple levels of 0.7497 V fail and 0.7505 and 0.7520 V pass, a 30 ns
       spike over 0.75 V is no start, a start still below 0.75 V at the end
       of its span prints its level and no time, and a start that falls back
       under 0.75 V is a listed miss (S4)
   * - ``tests/test_start_table.py``
     - a run takes its own row of a written table and no other, a TEG voltage
       2 µV either side of the row's and another tap, load, temperature or
       process find none, thicknesses either side of each threshold tell the
       process, run folders name their corners in either order, a missing,
       garbled or doubled record and a missing table fail, an unconverged
       run gives no row whichever comes first, a level that moved 1.03 mV
       between passes against estimates of 0.5 mV each is refused either way
       and one of 1.01 mV is kept (S2), the committed table carries the
       digest of the present layout sources and a changed or missing source
       changes or stops the digest (S7), and a load run at tt started from a
       table 0.3 V too high reaches the level of a run from the committed
       table within their drifts
   * - ``tests/test_balance.py``
     - ratios 1 % either side of the limit, a weak branch at v3 named worst
       whether v3 comes first or second, a packet pump of one branch whose
       ripple at f matches the hand value of (I/(f·C))/π within 2 %, the load
       bench writing its raw file on every run at 3 and 5 stages, the post
       script judging v1 to the selected tap and vout, a case 1 % past the
       limit that the post script still prints and exits 0 on, and a missing,
       truncated or garbled raw file, a missing net, a run too short, a node
       without ripple, a missing run folder or stage count and a stage count
       of 0, 6 or x failing with exit status 2
   * - ``tests/test_single_switch.py``
     - the planted single-switch fault, applied to a copy, changes the mnb
       switch of stage 5 alone to nfet_01v8 in the schematic and in the
       drawn stage

The same files run each bench on the pump's schematic at tt, once at the
bench's 0.9 ns step and once at 0.45 ns, and require every level to agree
within 2 mV, t_settle within 0.1 µs and t_start within 10 ns. At the earlier
step of 0.4 ns, against 0.2 ns, the steps, settle and start-up levels agreed
within 0.22 mV in ``python -m gaulay.checks.timestep`` runs at b66c7ef. The page xcp5 gives the same comparison on the extraction.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 46

   * - Figure at tt
     - Bench
     - Hand or second run
     - Comparison
   * - d54
     - 0.3126 V
     - 0.3184 V
     - The hand model's gain of the fifth stage at 1 µA, with the switch loss
       fitted at tt. The test allows 10 %.
   * - d43
     - 0.3127 V
     - 0.3128 V
     - As d54, for the fourth stage.
   * - start-up t_start at 0.17 V
     - 0.7991 µs
     - 0.8018 µs
     - The same bench at half the step, in the half-step rerun of
       ``tests/test_startup.py`` with the benches of commit 18da349. The
       test allows 10 ns. A stand-in whose output passes 0.75 V at ln 2 µs reads
       0.6931 µs.
   * - t_down
     - 1.18 µs
     - 12.5 µs
     - The step slewed by 1 µA through 20 pF. This misses by a factor of ten,
       because the pump takes the output's charge, and stays as a listed miss.
   * - t_up
     - 1.74 µs
     - 1.04 µs
     - The hand model's output resistance at 5 stages, 13.3 kΩ, times 20 pF,
       settled to 2 %. The test allows a factor of 1.5 and fails at 1.68,
       because the pump's own capacitance takes part in the transient and
       the hand model has none. It stays as a listed miss.

Both misses are ``xfail`` tests in ``tests/test_settle.py``. The steps
readings were compared with a second run at ss_cold, the corner of the largest
steps drift, in which each plateau ran 30 µs. Its levels differed by at most
0.6 mV from the bench's, inside the bench's 0.83 mV estimate.

Cost
----

The README, section Setting up a fresh machine, gives the minutes that each
bench takes in CI.
