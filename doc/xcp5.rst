xcp5
====

xcp5 is the stage-trimmable charge pump of the harvester front end. Five
cross-coupled dual-branch stages raise the TEG input in series, and a tap gate
after each of stages 3, 4 and 5 puts one stage node on vout. The pages Topology
study and xcp_stage describe the stage, and Benches of xcp5 the benches that
judge it. This page gives the block as drawn.

The call draws it whole and writes build/xcp5.gds, build/xcp5.spice and
build/xcp5.pins::

    from gaulay.blocks import xcp
    xcp(stages=(3, 4, 5), cfly=5e-12).write('build/xcp5')

``make xcp5.gds`` runs this call. The highest entry of ``stages`` is the pump's
length, and every entry gets a tap gate. ``cfly`` is each flying capacitor.
The switch and boost sizes come from the topology study's sizing function for
the first stages of the chosen design. The schematic is the one that
``gaulay schematic xcp5 --design boost_input`` writes, so LVS compares the
drawing with the design that the study chose.

Arguments
---------

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Argument
     - Default
     - Accepted
   * - ``stages``
     - (3, 4, 5)
     - whole numbers in rising order without repeats, the first 2 or more
       and the last at most 5, the stages that the study sizes
   * - ``cfly``
     - 5e-12
     - a capacitance from 1 pF to 20 pF, in farads or as a string such as
       ``5p``
   * - ``name``
     - ``xcp`` and the length
     - the cell's name

Bad input stops the call with ``InputError``, whose message names the
argument, before anything is written. A ``cfly`` outside its range is refused
with the bound it passes. The upper bound is one MIM unit's 20 pF, and the
lower is the least flying capacitance that the sign-off's fixed list of pumps
holds. Trial pumps at 0.25, 0.5 and 0.75 pF were also clean in drc, lvs and
pex, but nothing under 1 pF is signed off.
``tests/cases/xcp_bad_input.txt`` holds the cases that
``tests/test_pump_layout.py`` runs. A tap after stage 1 is not drawn, because
stage 1 is wider than the others and its tap gate would not fit beside it.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 20 50

   * - Port
     - Layer
     - Direction
     - Function
   * - vin
     - met2
     - input
     - pump input, from the TEG through its series resistance
   * - clk1, clk2
     - met3
     - input
     - antiphase clocks from 0 V to twice VTEG, on the two clock buses
   * - s3, s4, s5
     - met1
     - input
     - tap select of each tap gate's NMOS, one-hot, high at v5
   * - s3_b, s4_b, s5_b
     - met1
     - input
     - complements for the tap gates' PMOS, low to select
   * - vout
     - met3
     - output
     - the selected tap, on the bus that joins the tap gates
   * - v5
     - met4
     - output
     - stage 5's node, the well of the tap gates and the supply of the
       select logic
   * - vss
     - met1
     - ground
     - ground and substrate, with the array's dummy plate

The stage nodes v1 to v4 and the top plates a1 to a5 and b1 to b5 carry
labels too, so that a bench can probe them by name under a layout fault.

Floorplan
---------

.. image:: xcp5_floorplan.png
   :alt: The floorplan of xcp5, with the MIM array on the left and the five stages and three tap gates on the right

``python doc/floorplan.py`` renders this picture from build/xcp5.gds, outlines
the parts, and prints their areas. With ``--stages`` and ``--cfly`` it does
the same for a pump that another call drew, taking the parts from that call,
and it refuses a GDS whose outline differs from the call's. The ten flying
capacitors form one MIM array of two columns and five rows, with one ring of
dummy units around it.
Column a, on the left, shares one met3 bottom plate on clk1, and column b
another on clk2. Each row holds the two capacitors of one stage, stage 1 at
the bottom. The array is a ``capmim`` of two rows and five columns turned a
quarter, so each row of the pump is a column of the primitive.

Beside each row sits the stage's switch part: the charge switches in a ptap
ring, the transfer switches in their own n-well with an ntap ring, the clamps
in an ntap ring at the stage input, and the two boost capacitors at the ends.
It is the stage generator's drawing without the flying capacitors, and it ties
its transfer switches' well to the stage output inside. Between the array and
the stages a channel holds the clk2 and clk1 buses on met3 and the vss bus on
met1. The tap gates stand beside stages 3, 4 and 5, with the vout bus on met3
and the v5 bus on met4 to their right.

Above each stage, the channel to the next one carries, lowest first, clk2 onto
the stage's right boost plate, the top plate of the far capacitor a on met5
across column b, the top plate of b on met4, the boost nodes of the stage on
met5 to the next stage's clamp gates, and the stage output on met4 to the next
stage's input. The section Branches gives how the routes of a and b are
matched. Both clocks leave the array through via2 in the unit space
above each row but the last and run on met2 under column b and the dummies to
their buses.

The row pitch is the array's unit pitch, a unit's side and the 1.48 µm unit
space, wherever that is at least what a stage and its channel need, 49.4 µm
for the stages of the chosen design. The channel's tracks stand at fixed
heights above the top of the tallest stage part, and its tightest pair is the
met5 run of the boost node gb across the next stage's pgate stacks, which
m5.2 keeps 1.6 µm apart. Under 4.625 pF the unit pitch is smaller, so the
array's rows are spread to the channel's pitch, and a column of filler
dummies stands in each gap, so that every flying capacitor still has a unit
one unit space away on every side. A filler lies on its column's bottom plate
and is tied to it. Where a plate is too short for the runs of a and b above
its stage, the stage drops below its plates until both runs land 1 µm inside
them. Every dummy and filler is the narrowest that capm.6 allows along its
length, rounded up to 0.1 µm, 2.5 µm at 5 pF, and the dummies' plate is tied
to vss below the array.

.. list-table:: Area by part, stages (3, 4, 5), µm²
   :header-rows: 1
   :widths: 46 18 18 18

   * - Part
     - 1 pF
     - 5 pF
     - 10 pF
   * - flying capacitor array with its dummy ring
     - 11,668
     - 28,806
     - 56,474
   * - switches and boost capacitors of the five stages
     - 8,824
     - 8,824
     - 8,824
   * - tap gates
     - 270
     - 270
     - 270
   * - channels and routing
     - 18,117
     - 19,150
     - 30,386
   * - bounding box
     - 38,879
     - 57,051
     - 95,954

The areas come from ``python doc/floorplan.py`` at commit 271f23a, and again
with the same figures at commit ce7a9a1, on build/xcp5.gds and, with
``--cfly 1p`` and ``--cfly 10p``, on build/prims/pump_c1p.gds and
build/prims/pump_c10p.gds. The 5 pF box is
214.61 by 265.835 µm, the figure of row area, whose limit is 60,000 µm². Its
ten active units hold 24,835 µm² of it. In the 1 pF array, spread to the
channel's pitch, the ten active units hold 4,926 µm² and the eight fillers
4,305 µm².

Branches
--------

The two branches of every stage are drawn alike, as a differential pair is.
Each top plate reaches its charge switch, its transfer switch and every finger
of each through the same resistance within 5 %. Each couples to its own clock
and to the other clock alike, within 1 fF under 20 fF and within 5 % above,
and the boost nodes ga and gb carry the same wiring capacitance within 5 %.
The layout does this in five places.

- In the stage part, the a and b stacks stand on their tracks where each
  branch runs as far to its charge switch as the other, and as far to its
  transfer switch (page xcp_stage).
- Every source and drain strip of a device holds an odd count of licons,
  which Magic's extraction feeds directly (page Devices and layout pieces,
  section MOS devices).
- a crosses column b on met5 from its plate's near edge, and b crosses column
  a on met5 from its plate's near edge as far as a's far edge, open there, so
  that each couples alike to the other's clock. b runs on met4 2 µm wide, as
  wide as a's met5, and a leaves met5 for met4 short of the stage's gb run.
- The clamp drains run side by side along the rings' bottom strip, and ga's
  met5 run to the next stage's clamp gate reaches 18 µm past it, which matches
  gb's longer run with its drop.
- vin and vout each run the whole width of the stage part, under both boost
  plates.

``python -m gaulay.checks.branches NETLIST`` computes these figures from the
netlist that ``signoff extract`` writes with wire resistance, for a and b of
every stage that the netlist holds. ``--cell NAME`` picks one subcircuit of a
file that holds several. Each feed is the effective resistance between the
flying capacitor's top-plate terminal and the pieces of the switch's fingers,
all joined for the switch and one at a time for its fingers. The couplings
add every extracted capacitor between the pieces of the two nets, and the
boost-node figure every capacitor from a piece of ga or gb to another net.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Column
     - Meaning
   * - charge feed, its fingers
     - plate to the charge switch, ohm, and the least and greatest of its
       fingers
   * - transfer feed, its fingers
     - plate to the transfer switch, ohm, and its fingers
   * - own clock, other clock
     - coupling of the node to the clock of its own capacitor (clk1 for a,
       clk2 for b) and to the other clock, fF
   * - boost node
     - wiring capacitance of ga or gb, fF
   * - clock to plate, clock to boost plate
     - from the clock port to the bottom of the flying capacitor and of the
       branch's boost capacitor, ohm, printed and not judged

The command prints one row a branch, then ``branches_check = pass`` or
``fail``, with each figure outside its tolerance on standard error. It exits
0 when all agree, 1 when one does not, and 2, with a message that starts with
``branches:``, when it reaches no figure: a missing netlist, a line it cannot
read, a value that is not a positive number, no subcircuit, a pump node
without its flying capacitor or either switch, a boost node or clock port
missing, or two ends that no resistors join. ``tests/test_branches.py``
compares its figures on ``tests/cases/branches_stage.spice`` with a hand
calculation.

.. list-table:: Branch figures of the extraction, before and after
   :header-rows: 1
   :widths: 10 8 12 13 12 13 10 10 12

   * - Stage
     - Branch
     - charge feed (Ω)
     - its fingers (Ω)
     - transfer feed (Ω)
     - its fingers (Ω)
     - own clock (fF)
     - other clock (fF)
     - boost node (fF)
   * - 1, before
     - a
     - 19.66
     - 27.31
     - 31.48
     - 48.49 to 48.85
     - 25.96
     - 7.29
     - 41.13
   * - 1, before
     - b
     - 29.19
     - 36.83
     - 32.61
     - 49.62 to 49.98
     - 25.11
     - 0.89
     - 43.75
   * - 2, before
     - a
     - 21.49
     - 22.31
     - 49.13
     - 61.46 to 219.11
     - 27.89
     - 7.29
     - 27.11
   * - 2, before
     - b
     - 30.33
     - 31.15
     - 50.67
     - 63.01 to 220.65
     - 27.03
     - 0.89
     - 30.72
   * - 5, before
     - a
     - 21.49
     - 22.31
     - 49.13
     - 61.46 to 219.11
     - 25.96
     - 6.86
     - 16.14
   * - 5, before
     - b
     - 30.33
     - 31.15
     - 50.67
     - 63.01 to 220.65
     - 24.35
     - 0.84
     - 18.08
   * - 1, after
     - a
     - 24.51
     - 32.50
     - 27.11
     - 44.12 to 44.48
     - 25.88
     - 7.45
     - 46.36
   * - 1, after
     - b
     - 24.15
     - 32.14
     - 27.24
     - 44.25 to 44.61
     - 26.77
     - 7.46
     - 45.96
   * - 2, after
     - a
     - 25.15
     - 25.97
     - 32.06
     - 59.70 to 60.06
     - 27.73
     - 7.34
     - 32.14
   * - 2, after
     - b
     - 24.97
     - 25.79
     - 31.98
     - 59.61 to 59.97
     - 28.68
     - 7.46
     - 32.86
   * - 5, after
     - a
     - 24.88
     - 25.70
     - 31.80
     - 59.43 to 59.79
     - 25.80
     - 6.95
     - 18.29
   * - 5, after
     - b
     - 24.97
     - 25.79
     - 31.98
     - 59.61 to 59.97
     - 25.69
     - 7.43
     - 19.11

Stages 3 and 4 read as stage 2 within 0.1 fF, and the charge switches' fingers
all share one piece, so each range is one figure. The figures before come
from ``signoff extract`` of the pump drawn by the sources of commit 6db7ccc,
those after from the extraction that ``signoff run signoff/xcp5.toml`` wrote
for the layout of commit 34b4aad. Before, the check failed on every stage,
and after it passes.

The clock feeds are printed and not judged. clk2 reaches the boost plate of
ga through 11.6 to 13.6 Ω, over the met2 run above the stage, and clk1 that of
gb through 0.4 to 3.2 Ω, and clk1 reaches the plates of a through 4.3 Ω
against 2.8 Ω for clk2 and b, both before and after. In trials outside the
repository, a 2.5 µm met2 run for clk1 made the flying plates' feeds 2.84
against 2.80 Ω, and with it a met3 strap over a 3 µm clk2 run brought ga's
feed to 2.3 to 4.9 Ω. In single runs of ``signoff sim`` at ss −20 °C and 5
stages the first trial read the balance figure 0.200 and the second 0.186,
against 0.142 without either, so neither is kept (R27).

Sign-off
--------

``signoff/xcp5.toml`` lists xcp5 as a cell with its layout, the chosen
design's schematic and ``parasitics = "rc"``, and simulates every netlist
with ngspice's KLU solver through ``[spice] options``. The layout is clean in
both DRC decks, and LVS matches its 56 devices and 12 ports. Magic's
extraction with wire resistance of the layout of commit 3d765fe gives 118
devices, one for each MOS finger and MIM unit, 1,970 resistors, 648
capacitors and 1,899 fF of wiring on 552 nodes. Every bench then runs on
that netlist at the nine corners, the load rows' mismatch samples too.

The fixed list of sizes in ``signoff/prims.toml`` holds nine more whole
pumps, which ``make prims`` draws into ``build/prims/`` by the same call and
which are judged in drc, lvs and pex with wire resistance but not simulated.

.. list-table::
   :header-rows: 1
   :widths: 30 20 14 36

   * - Cell
     - ``stages``
     - ``cfly``
     - What it covers
   * - pump_c1p
     - (3, 4, 5)
     - 1 pF
     - the least cfly, rows spread to the channel's pitch and stages
       17.805 µm below their plates
   * - pump_c2p5
     - (3, 4, 5)
     - 2.5 pF
     - spread rows, stages 4.81 µm below their plates
   * - pump_c4p6
     - (3, 4, 5)
     - 4.6 pF
     - the narrowest filler, 2.4 µm, with stages in line with their
       plates
   * - pump_c4p625
     - (3, 4, 5)
     - 4.625 pF
     - the tightest rows at the unit pitch, 49.405 µm
   * - pump_c10p
     - (3, 4, 5)
     - 10 pF
     - a unit pitch above the channel's, 3.6 µm dummies
   * - pump_c20p
     - (3, 4, 5)
     - 20 pF
     - the greatest cfly
   * - pump_stages23
     - (2, 3)
     - 5 pF
     - three stages with taps after 2 and 3
   * - pump_stages45
     - (4, 5)
     - 5 pF
     - two taps
   * - pump_stages23_c1p
     - (2, 3)
     - 1 pF
     - the shortest pump at the least cfly

.. list-table:: Planted faults
   :header-rows: 1
   :widths: 22 48 30

   * - Fault
     - Change, in a copy
     - Caught by
   * - nfet_01v8_stage
     - both charge switches of stage 5 become nfet_01v8, in the schematic
       and the layout
     - spec:vout5
   * - nfet_01v8_switch
     - the charge switch of branch b of stage 5 becomes nfet_01v8, in the
       schematic and the layout
     - ``make balance``, a command fault
   * - open_tap_gate
     - the second tap gate's output is left unconnected in the layout
     - lvs
   * - shorted_cap
     - the top plate of a3 is tied to its bottom plate, clk1, in the layout
     - lvs

Each fault is a patch in ``tests/faults`` whose first lines say that it is a
deliberate test bug, and ``tests/test_fault_patches.py`` applies each to a copy
of the sources. LVS of a copy with the open tap gate reported the gate's output
as a net of its own, and with the shorted capacitor one MIM unit short and a1
to a5 and b1 to b5 unmatched, in runs of ``signoff run signoff/xcp5.toml
--only lvs`` on patched copies of commit f8e43a1.

``make rings`` runs the ring check on the pump too: at commit 3732223 it found
21 closed rings around its 80 gates and one MIM array with its complete ring
of dummies.

The load bench's post script prints the branch-balance figure on every run,
and the rows balance and balance_mc print it at the nine corners, three stage
counts and 40 mismatch samples. Both rows are stretch rows, and the fault
nfet_01v8_switch is caught by ``make balance``, one load run of the extracted
pump at tt and 5 stages, which fails over the limit of 0.1. The section Rows
after extraction gives the figures and finding R27 of the design review the
reason: the clean extraction reads over 0.1 at 10 of the 27 corner points,
and device mismatch alone reads over 0.1 on the schematic in half of the
samples at tt.

Simulation cost
---------------

Extraction with wire resistance makes every bench run slower, and the sign-off
runs the load, steps, settle and start-up benches on the extracted netlist
alone. One tt load run of 8 µs at five stages, in ``signoff sim
signoff/xcp5.toml load --corner tt --samples 0 --at stages=5`` on the layout of
commit 34be782, took these seconds of wall time, with at most three other runs
sharing the machine:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Netlist, maximum step
     - default solver
     - KLU
     - KLU per simulated µs
   * - schematic, 0.4 ns
     - 12.5
     - 10.9
     - 1.4
   * - extracted, 0.4 ns
     - 279.8
     - 101.8
     - 12.7
   * - extracted, 0.8 ns
     -
     - 52
     - 6.5

KLU gave the same figures as the default solver to the last printed digit,
and the extracted netlist costs 9.4 times the schematic at the same step. The
sign-off therefore runs every bench at 0.8 ns, and the pump is drawn with
fingers of up to 10 µm. Drawn so, at commit 3d765fe, a tt load run that
stopped at 6.1 µs took 38.7 s, of which ngspice's own count gave 7,643 time
points, 29,934 Newton iterations, 13.4 s evaluating the devices and 19.3 s
factoring the matrix. The resistors of a net join its pieces densely, 482 of
them among the 68 nodes of vss and 200 to 224 among the 37 to 42 nodes of
each of v1 to v4, which makes the matrix costly to factor.

Each bench's 0.8 ns step was confirmed on the extracted netlist at tt against
a run at 0.4 ns: the load level agreed within 1.0 mV, the start-up level
within 0.4 mV, d54 and d43 within 0.2 mV, and the settle levels within 0.8 mV
with t_settle 20 ns apart. The ripple reads about 6 % lower at 0.8 ns (1.897
against 2.026 mV at tt), because the coarser points miss part of each peak.

Without ``rshunt``, KLU stalled a steps run and a settle run of the extracted
pump near 2 µs, repeating Newton iterations without converging. The same steps
deck went on past 10 µs with the default solver, with E sources in place of
its B sources, or with shunts, and ran to its end with shunts. The sign-off
therefore shunts every node with 1e12 Ω, which left the tt load figures as
they were to the last digit.

An extracted run costs in proportion to its time points, and at 0.8 ns it
takes one at each maximum step, so the benches now run at 0.9 ns. Runs at tt
of the sign-off's decks on the extraction of commit 45ee865's layout, made
outside the repository at 0.9 ns and at 0.45 ns, agreed within 1.14 mV in the
load level, 1.07 mV in the steps levels with d54 and d43 within 0.23 mV,
1.07 mV in the settle levels with t_settle 10 ns apart, and 4.7 ns in
t_start. The ripple reads 8.6 % lower at 0.9 ns (1.839 against 2.011 mV),
because the coarser points miss more of each peak. A maximum step of 1 ns
took 22 % less time than 0.8 ns in a tt load run of the extraction, but it
failed the half-step rerun on the schematic at tt: vout differed by 2.11 mV
from the run at 0.5 ns, and the efficiency read 35.4 % against 41.1 %,
because at exactly ten points a period every period is sampled at the same
phases.

CI budget
~~~~~~~~~

The checks of CI and the sign-offs run side by side on two cores, and CI must
end within 60 minutes, and within 45 before the calib bench. ``.ci/run`` on a
clean clone of commit 18da349, pinned with ``taskset`` to two cores of an
8-core machine that ran nothing else, with an empty environment, took
56.4 minutes of wall time and 107.5 CPU minutes, 190 % of one core. It is
over the 45 minutes. The items overlap in time, so the table gives what
each took of wall time while it shared the two cores: the check times that
``signoff`` printed, pytest's own time, and for each bench the time of its
runs summed over their folders' file times. None of these is a CPU time of
its own; only the whole run's is.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - Runs
     - Minutes while sharing
   * - pytest
     - 1,172 cases, the stress run on the extraction 13.7 of them
     - 28.8
   * - primitives' DRC, LVS, PEX and spec
     - 81 cells, the mirror bench
     - 10.9, 7.6, 8.1 and 3.4
   * - primitives' faults
     - 3, two of them a whole DRC again
     - 17.5
   * - pump's DRC, LVS and PEX
     - 7 cells
     - 1.0, 1.1 and 1.3
   * - load, summed
     - 27 corner points and 40 samples, each 6.1 µs
     - 66.9
   * - steps, summed
     - 9, the first plateau 6.1 µs
     - 14.5
   * - settle, summed
     - 9
     - 12.6
   * - startup, summed
     - 9, at most 12.0 µs
     - 1.9
   * - pump's spec check
     - 
     - 49.4
   * - pump's faults
     - 4
     - 5.9
   * - calib bench, reserved
     - 9 corners, at least 162 points
     - at most 12 on two cores
   * - whole run
     -
     - 56.4

Against the run of commit 34b4aad, whose load runs at ss −20 °C took
10.1 µs and at ss 27 °C and tt −20 °C 8.1 µs, every load run now stops at
6.1 µs, and the steps run at ss −20 °C at 28.1 µs against 36.1 µs. The
start-up runs end between 0.58 µs at ff_room and 12.0 µs at ss −20 °C, where
the run at ss −20 °C had gone on to 78.1 µs, and together take 1.9 minutes
against 10.4 in the issue's measurement. These cuts did not bring the whole
run down, because the CPU time of each run grows with what shares its cores:
the run of commit 050d32a, with the start table and the 0.8 ns step, took
55.4 minutes and 103.7 CPU minutes while other simulations ran on the
machine's other cores. What remains is the load bench's 67 runs of at least
6.1 µs each, the steps and settle benches' six plateaus a corner, which the
locked limits keep as two runs (finding R28 of the design review), and the
primitives' two DRC faults, each of which reruns the DRC of every cell.

Rows after extraction
---------------------

The figures below come from ``signoff run signoff/xcp5.toml`` on the layout and
benches of commit 34b4aad, with the branches drawn alike, which simulated the
rc extraction at nine corners. Ripple, load drift and balance are the worst of
3, 4 and 5 stages.

.. csv-table:: Load rows of the extracted pump, 10 uA and 20 pF
   :header: "corner", "vout5 (V)", "ripple (mV)", "load drift (mV)", "efficiency (%)", "balance"

   tt, "1.567", "1.88", "0.48", "42.3", "0.058"
   tt_cold, "1.623", "1.71", "0.51", "62.8", "0.013"
   tt_hot, "1.420", "2.41", "0.05", "23.0", "0.129"
   ss_cold, "1.496", "1.09", "0.64", "69.2", "0.148"
   ss_room, "1.570", "1.22", "0.58", "61.1", "0.052"
   ss_hot, "1.504", "1.70", "0.83", "39.0", "0.127"
   ff_cold, "1.609", "2.31", "0.16", "41.6", "0.016"
   ff_room, "1.480", "2.72", "0.02", "24.7", "0.162"
   ff_hot, "1.283", "3.15", "0.00", "12.6", "0.040"

vout5 is met at every corner, least at ff_hot, where it read 1.282 V before
the branches were drawn alike, in the CI run of commit 4a25bf5, and the
topology study's schematic 1.335 V. The stretch row efficiency misses its
35 % at ff_hot, ff_room and tt_hot, as before the change (12.6 % at ff_hot)
and as on the schematic (finding C1 of the design review). In the 40
mismatch samples at tt vout5 was at least 1.565 V, the ripple at most
1.95 mV and the drift at most 0.52 mV. d54 was at least 0.243 V and d43 at
least 0.240 V, both at ff_hot, t_settle at most 5.73 µs at ss_cold, the steps
and settle drifts at most 0.98 mV at ss_hot, and the start-up level at least
1.117 V at ff_hot.

The balance figure is over 0.1 at 10 of the 27 corner points: at all three
stage counts at ss_cold, ss_hot and ff_room, and at 4 stages at tt_hot. In the
40 mismatch samples it read 0.044 to 0.758, 37 of them over 0.1. Both balance
rows are stretch rows, and finding R27 of the design review gives why.
