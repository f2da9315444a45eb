xcp_stage
=========

xcp_stage is one stage of the xcp5 charge pump, drawn by
``gaulay.blocks.xcp_stage.xcp_stage``. It holds the two branches of the
cross-coupled dual-branch stage. In each branch a native charge switch
connects the stage input to the top plate of the flying capacitor, and a
transfer switch connects that top plate to the stage output. The gate of each
transfer switch is boosted: a boost capacitor driven by the other branch's
clock lifts it, and a clamp holds it at the clamp source while its branch is
idle. The gates of the switches and of the clamps, the n-well tie and the top
plates are ports, so that the pump and the topology study can wire every
gate-drive variant without redrawing the stage. In the chosen design the pump
drives each clamp gate from the boost node of the previous stage in the same
phase.

Circuit
-------

The subcircuit is written by ``stage_circuit()`` from the sizes alone, apart
from the drawing, and LVS compares the layout against it. The default sizes
are those of stages 2 to 5 of the chosen design.

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - Drain, gate, source, body (top, bottom for capacitors)
     - Default size
   * - mna
     - sky130_fd_pr__nfet_03v3_nvt
     - a, ngate_a, vin, vss
     - W 20 µm in 4 fingers, L 0.5 µm
   * - mnb
     - sky130_fd_pr__nfet_03v3_nvt
     - b, ngate_b, vin, vss
     - W 20 µm in 4 fingers, L 0.5 µm
   * - mpa
     - sky130_fd_pr__pfet_01v8_lvt
     - vout, pgate_a, a, well
     - W 25 µm in 5 fingers, L 0.35 µm
   * - mpb
     - sky130_fd_pr__pfet_01v8_lvt
     - vout, pgate_b, b, well
     - W 25 µm in 5 fingers, L 0.35 µm
   * - mka
     - sky130_fd_pr__pfet_01v8_lvt
     - pgate_a, clamp_gate_a, clamp source, clamp body
     - W 1 µm in 1 finger, L 0.35 µm
   * - mkb
     - sky130_fd_pr__pfet_01v8_lvt
     - pgate_b, clamp_gate_b, clamp source, clamp body
     - W 1 µm in 1 finger, L 0.35 µm
   * - ca, cb
     - sky130_fd_pr__cap_mim_m3_1
     - a, clk1; b, clk2
     - 5 pF each, a 49.835 µm square
   * - cka, ckb
     - sky130_fd_pr__cap_mim_m3_1
     - pgate_a, clk2; pgate_b, clk1
     - 0.5 pF each, a 15.65 µm square

Two arguments set the clamps' nets. ``clamp`` names the clamp source:
``vin``, the chosen design and the default, or ``vout``, which the topology
study compares with it. ``clamp_body`` names the clamps' body. With
``source``, the chosen design and the default, the clamps sit in an n-well of
their own on the clamp source, which spares them the body effect of the
stage's n-well. With ``well`` they share the n-well of the transfer switches,
the net ``well``.

The widths, finger counts, lengths and capacitances are arguments of the
generator (``wn``, ``wp``, ``fingers_n``, ``fingers_p``, ``ln``, ``lp``,
``cfly``, ``cboost``, ``wclamp``, ``lclamp``). ``gaulay cell xcp_stage``
takes each of them, and ``--clamp`` and ``--clamp-body``, under the same
name. Each finger must be at least the kit's minimum width, each length
inside the kit's range for its device, and each capacitor at least the
smallest MIM unit, 6.75 fF. With ``-o`` the cell takes the last part of the
stem as its name.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - vin
     - met2, left edge
     - stage input
   * - vout
     - met2, right edge
     - stage output
   * - clk1, clk2
     - met3
     - bottom plates: clk1 of ca and ckb, clk2 of cb and cka
   * - a, b
     - met4
     - top plates of ca and cb, the pump nodes of the two branches
   * - ngate_a, ngate_b
     - met2, bottom edge
     - gates of the charge switches
   * - pgate_a, pgate_b
     - met2, bottom edge
     - gates of the transfer switches, also the top plates of cka and ckb
       and the clamp drains
   * - clamp_gate_a, clamp_gate_b
     - met2, bottom edge
     - gates of the clamps mka and mkb
   * - well
     - met1 on the transfer switches' ntap ring
     - n-well of the transfer switches, and of the clamps with
       ``clamp_body="well"``
   * - vss
     - met1 on the ptap ring
     - substrate, the body of both charge switches

Layout
------

The flying capacitors ca (clk1) and cb (clk2) sit side by side along the top.
Under each hangs the boost capacitor on the same clock, ckb under the left end
of ca and cka under the right end of cb. The two capacitors of a clock share
one met3 bottom plate: their met3 lies 1.2 µm apart (capm.2b between plates),
and met3 fills the gap, so clk1 and clk2 are each one plate with one pin.
Where the two plates overlap by less than 1 µm, as small units do, the met3
runs along the gap from one plate to the other and onto each by 1 µm.

Between the boost capacitors, below the flying ones, sit the device rings.
The two charge switches lie side by side inside one ptap ring, with thick
oxide over the ring and the devices. The ntap ring, 3 µm to its right, holds
mpb and mpa. The clamps mka and mkb follow, in that order. With
``clamp_body="source"`` they sit in a second ntap ring, whose n-well lies
1.27 µm (nwell.2a) from that of the transfer switches. A met1 riser from
the clamps' source strap to the top strip of that ring ties the clamps' well
to the clamp source. With ``clamp_body="well"`` the clamps sit in the
transfer switches' ring, right of mpa, and the drawing is otherwise the same.

All six devices are mirrored so that their gate bars face the bottom edge,
and the gate bars of the transfer switches and the clamps lie in one line.
Each gate leaves on a met2 stub to the bottom edge. The stubs of the transfer
gates start at a met1 to met4 stack on the gate bar, at the left end of mpb's
bar and at the right end of mpa's, next to the clamps. From each stack a met4
route runs out to the near side of the boost capacitor's top-plate frame:
pgate_b to the right side of ckb, pgate_a to the left side of cka, and keeps
0.3 µm (m4.2) below the met4 of the pump node stacks. A small boost plate, such as one of 50 fF at the default
sizes, hangs too high for a route at that depth to land on its side, and the
route then runs below the plate with the side of the frame reaching down to
it.

The clamp drains join the transfer gates in met3, both along the bottom strip
of the rings and under every gate stub. mkb's drain runs left to the stack on
mpb. mka's drain runs just above it to the stack on mpa, and its run reaches
on both sides to 1 µm short of mkb's risers, so that the boost nodes pgate_a
and pgate_b carry the same wiring capacitance within 5 %. The two clamp
sources are strapped in met1 and leave on one met3 riser.

Above the rings run four met2 tracks, lowest first vout, vin, a and b. vin and
vout each run the whole width of the stage, under the bottom plates of both
boost capacitors, so that neither couples to one clock more than to the
other. A met2 riser joins each drain of the transfer switches to vout, and
met3 risers join the sources of the charge switches to vin and the pump nodes
to a and b, so that vout passes the vin risers. A source leaves at three
quarters of its bus and a drain at a quarter of its bus. On devices of one to
three fingers, where those two points lie too close for a via pad beside a
riser, they leave at the far ends of the two buses. The clamp riser lands on
vin or on vout, as ``clamp`` asks.

A met2 to met4 stack on each pump node's track feeds its two switches. The a
stack lies between mna and mpa, and the b stack between mpb and mnb, placed
so that each branch runs as far along its track to its charge switch as the
other branch does, and as far to its transfer switch. The b risers pass the a
track on met3, so the a stack steps 1.05 µm clear of them where the ideal
point lies closer. A met4 tongue joins each stack to its flying capacitor, and
where the stack lies under the other capacitor the tongue jogs under the gap
below the plates to land on its own.

The top plate of each capacitor is contacted by via3 and met4 only in a frame
along its edge. A met4 plate over the whole capacitor made Magic extract
211 fF between each 5 pF top plate and its clock, on top of the kit's model
of the capacitor, although the capm plate lies between met4 and met3. The
side columns of the frame start two cut spaces from its rows: Magic merges
via3 cuts on capm that lie one space apart into one contact, and a column
one space from a row made a notched contact under its 0.32 µm minimum for
some plate sides.

For the default sizes the rings, with the gate stubs under them, reach lower
than the boost capacitors and set the height of the lower row, and the two
flying capacitors set the width. When the rings and the boost capacitors need
more width than the flying ones, the flying capacitors move apart, with cb
kept over the right end of the rings.

Stages of the chosen design
---------------------------

``gaulay cell xcp5_stage --stage N`` draws stage N, from 1 at the pump input
to 5, of the chosen design, as the cell ``xcp5_stageN``. It takes every size
of the stage from ``gaulay.model.design.DESIGNS["boost_input"]()`` and the
flying capacitance from that design's ``cfly``, so a change in the study's
sizing changes the cells with no edit of the layout. The cell's subcircuit is
the one of the same name in the pump's schematic ``xcp5``. A stage number
outside 1 to 5 stops the command with a message that names ``--stage``, exit
status 2, and nothing written.

With the study's present branch table, stages 2 to 5 have the default sizes.
Stage 1 has no previous stage to drive its clamps, so the pump drives them
from the stage's own boost nodes and the design gives it 4 µm clamps in one
finger. Its branch current gives it native switches of 25 µm in 5 fingers,
transfer switches of 40 µm in 8 fingers and 1 pF boost capacitors. ``make stage`` writes the five cells to ``build/``, and
``signoff/xcp5.toml`` lists each of them.

Sign-off
--------

The figures below come from ``make stage schematics``, which runs
``.venv/bin/gaulay cell xcp_stage -o build/xcp_stage`` and
``.venv/bin/gaulay cell xcp5_stage --stage N -o build/xcp5_stageN`` for N
from 1 to 5, followed by ``signoff run signoff/xcp5.toml --only
drc,lvs,pex``, run on 2026-12-20 on the sources they are committed with. In
every cell drc found no violation in the kit's KLayout deck or in Magic's
full rules, LVS matched 10 devices and 14 ports, and the extraction gave no
wire resistance.

.. list-table::
   :header-rows: 1

   * - Cell
     - Wiring capacitance
     - Bounding box
   * - xcp_stage (defaults)
     - 266.8 fF
     - 7,089.1 µm², 102.23 µm by 69.345 µm
   * - xcp5_stage1
     - 310.6 fF
     - 7,543.6 µm², 102.23 µm by 73.79 µm
   * - xcp5_stage2 to xcp5_stage5
     - 266.8 fF
     - 7,089.1 µm², 102.23 µm by 69.345 µm

The wiring capacitance of the default stage is mostly each clock's bottom
plate to the substrate (42 fF each), the flying top-plate frames to their
clocks (23 fF and 22 fF), the transfer switches' n-well to the substrate
(21 fF), vin to the substrate (15 fF, most of it the clamps' n-well) and the
boost top-plate frames to their clocks (7 fF each).

The same command passed drc, lvs and pex for each of 110 sizes, each written
to ``build/xcp_stage`` in turn with ``gaulay cell xcp_stage``, one of them
only after Magic had crashed on it, as told below. They were the default
sizes with each of the four pairs of ``clamp`` and ``clamp_body`` (264.6 to
269.4 fF of wiring, the same area), eight sets of sizes at the ends of the
range the stage is drawn for, each with all four pairs, one to twelve fingers
of either switch, and 50 random sizes inside the range. The range is wn 10 to
40 µm in 2 to 8 fingers, wp 20 to 60 µm in 4 to 12 fingers, cboost 0.5 to
2 pF, cfly 2 to 5 pF, and clamps from 0.42 to 4 µm wide and 0.35 to 1 µm
long. The bounding box ran from 3,467.0 µm² (wn 10 in 2 fingers, wp 20 in 4,
cboost 0.5 pF, cfly 2 pF, clamps in the stage's well) to 10,116.9 µm² (wn 40
in 8 fingers, wp 60 in 12, cboost 2 pF, cfly 5 pF, clamps in their own well),
and the wiring capacitance from 182.6 fF to 374.6 fF. The clamps' own well
adds 125 µm² at the smallest of these sizes and 204 µm² at the largest. At
the default sizes it adds none, since the flying capacitors set the width
there.

``signoff/prims.toml`` signs off twelve more sizes of the stage in CI, each
under a name of its own, which ``make prims`` draws into ``build/prims/``.
Arguments not named keep their defaults. Widths are in µm with their finger
counts, and lengths in µm. The areas are the bounding boxes that ``signoff
run signoff/prims.toml`` gave on 2026-12-20 on the sources they are committed
with, in a run where all twelve were clean in drc, lvs and pex.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sizes
     - Area, µm²
   * - stage_minimum
     - wn 0.42 in 1, wp 0.42 in 1, cfly 0.5 pF, cboost 0.25 pF, wclamp 0.42
     - 1,705.8
   * - stage_two_narrow_fingers
     - wn 0.84 in 2, wp 1.68 in 2, lp 0.5, cfly 0.5 pF, clamps in the
       stage's well
     - 2,183.9
   * - stage_wn5_wp10_one_finger
     - wn 5 in 1, wp 10 in 2, cfly 1 pF
     - 2,766.3
   * - stage_narrow_fingers
     - wn 5.04 in 12, wp 5.04 in 12, cfly 1 pF
     - 3,822.3
   * - stage_wn20_wp40_four_fingers
     - wn 20 in 4, wp 40 in 4, cfly 2 pF
     - 4,121.1
   * - stage_longest
     - wn 15 in 3, wp 50 in 5, ln 0.905, lp 20.2, lclamp 20.2, cfly 3.3 pF
     - 20,396
   * - stage_odd_fingers
     - wn 35 in 7, wp 77 in 11, cfly 6 pF, cboost 1 pF, clamps on vout
     - 8,782.0
   * - stage_clamp_vout_well
     - wn 36 in 6, wp 64 in 8, ln 0.6, lp 1, cfly 8 pF, clamps 3 by 2 on
       vout in the stage's well
     - 11,017
   * - stage_study_largest
     - wn 60 in 12, wp 120 in 10, cfly 8 pF
     - 11,532
   * - stage_maximum
     - wn 120 in 12, wp 120 in 12, cfly 10 pF, cboost 2 pF
     - 14,906
   * - stage_smallest_capacitors
     - cfly 6.75 fF, cboost 6.75 fF
     - 995.3
   * - stage_small_boost
     - cboost 50 fF, clamps on vout
     - 7,089.1

Scratch runs of ``signoff run --only drc,lvs,pex`` on 2026-12-20, outside
the repository, passed 138 more random sizes. 58 had one to twelve fingers,
widths up to 124 µm and cfly 0.5 to 10 pF, and 80 had up to 24 fingers,
widths up to 239 µm, cfly 6.75 fF to 20 pF, cboost 6.75 fF to 5 pF and
clamps up to 25 µm wide. Magic's DRC crashed in 2 of 4 runs of one list of
40 of these sizes, as told below, and found them clean in the other two.
Before the two changes for small capacitors above,
every one of seven sizes with a 50 fF boost capacitor failed met4.2, and a
stage with either capacitor at 10 fF or less stopped with a bare
``ValueError``.

Magic's DRC crashed (exit -11, after loading its DRC CIF style) on one of the
random sizes: wn 35.77 µm in 7 fingers, wp 28.77 µm in 7, cboost 0.58 pF,
cfly 4.40 pF, clamps 2.63 µm by 0.53 µm on vout in their own well. Run again,
that size crashed Magic in 7 of 18 runs and passed in the other 11, and sizes
that set one of its arguments back to the default crashed it in 6 of 32 runs.
The default sizes with cfly 4.40 pF passed 8 runs of 8. No run with any other
size in ``build/xcp_stage`` crashed it.

The wider scratch runs met the same crash. ``signoff run`` places a list's
cells side by side in one layout for Magic, and a list of 40 sizes crashed it
in 2 of 4 runs. Bisected over 80 more runs, the crash came from one size, wn
63.765 µm in 9 fingers, wp 135.825 µm in 15, cfly 10 pF, cboost 5 pF, clamps
1 µm by 0.5 µm on vin in the stage's well. Placed away from the origin of the
layout, next to another cell or alone and moved by 100 µm, it crashed Magic
in about half the runs. At the origin it passed 10 runs of 10. Run by hand
with address-space randomisation turned off, each placement gave the same
result every time, so the chance lies in Magic's memory layout. Which shape
Magic fails on is not known. Magic has not crashed on the fixed list: its
drc passed in all 10 runs of the primitives' sign-off made with the twelve
sizes in it.

The capacitances are checked apart from the sign-off. The tests read the capm
rectangles from the written layout and run ngspice on the kit's typical model
of each. On 2026-12-20 that gave 4.997 pF for each flying unit against the
5 pF asked for and 0.499 pF for each boost unit against 0.5 pF, inside the
1 % that the tests allow. A second test draws the stage with a 1.5 pF boost
and checks that the plates it draws are the ones its netlist names.
