Layout primitives
=================

The primitives are the cells that users draw directly: matched pairs, current
mirrors, MIM arrays with rings of dummies, guard rings and transmission
gates. Each is a generator in ``gaulay/prims/``, one cell a file, that returns
its cell, its pins on labelled metal and a subcircuit written from the
arguments apart from the drawing, so that LVS compares two independent
descriptions. Every MOS device of a primitive sits inside a closed tap ring
of its body, so that each cell signs off alone. A port on a ptap ring is
called ``vss``, because it is the substrate, and a port on an ntap ring
``well``.

Command line
------------

The commands take the forms that the users typed.

::

    gaulay prim pair --dev nfet_03v3_nvt --w 20 --l 0.5 --fingers 8 --style cc -o build/pair.gds
    gaulay prim capmim --dev cap_mim_m3_1 --c 5p --dummies 1
    gaulay prim ring --kind ptap --around pair
    gaulay prim mirror --dev pfet_01v8_lvt --l 0.35 --ratio 1:4
    gaulay prim tgate

Without ``-o`` a cell goes to ``build/NAME.gds``, with ``build/NAME.spice`` and
``build/NAME.pins`` beside it, and NAME is made from the arguments. With
``-o`` the three files take the stem given, with or without ``.gds``, and the
cell takes the stem's last part as its name. Each command notes the stem it
wrote last in ``build/last/``, so that ``--around pair`` wraps the last pair
written. ``--around`` also takes the stem of any cell that gaulay wrote.

A device the kit lacks, a size under its minimum, a malformed value such as
``5q`` or ``1:x``, a negative width or an ``--around`` target that does not
exist stops the command with a message that names the argument and a
non-zero exit. Nothing is written, and files written before stay as they
were. ``tests/cases/prim_bad_input.txt`` lists the refused commands that the
tests run.

pair and mirror
---------------

Both draw two devices of one kind in one row of fingers on a single
diffusion, built by ``gaulay.prims.row``. The unit of placement is two fingers
around one drain strip, so every drain strip lies between two fingers of one
device and every source strip is common. Dummy fingers at both ends have their
gate and both diffusions on the common source, so each is shorted and off.
Each gate net has a poly bar above or below the diffusion, and its li runs
along the bar to a met1 pad beside the row. Every strip carries a met1 strap.
Drain straps run up across all drain buses and source straps down to the
source bus, all on met2, with a via only where a strap meets its own bus, so
the wiring of both devices has the same shapes.

``pair(device, w, l, fingers, style="cc", dummies=1)`` draws a differential
pair. ``w`` is the total width and ``fingers`` the finger count of each
device, as for ``gaulay device mos``, and ``dummies`` counts the dummy fingers
at each end.

.. list-table::
   :header-rows: 1

   * - style
     - units from left to right
     - fingers of each device
   * - cc
     - ABBA repeated, common centroid
     - a multiple of 4
   * - id
     - AB repeated, interdigitated
     - even

In style cc the row is symmetric and the gate centroids of A and B coincide.
In style id the centroid of B lies one unit pitch right of that of A.

``mirror(device, w=4, l, fingers=2, ratio="1:4", dummies=1)`` draws a mirror
of ratio 1:k. The reference device has the total width ``w`` in ``fingers``
fingers, and the output device k times as many fingers of the same width. The
reference units lie in the middle of the row and the output units on both
sides, the odd one on the right. All gates join on one bar, whose pad reaches
up to the reference drain bus and ties it to the gates.

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Layer
     - Function
   * - pair
     - drain_a, drain_b
     - met2
     - drains of A and B
   * - pair
     - gate_a, gate_b
     - met1, left and right of the row
     - gates of A and B
   * - mirror
     - reference
     - met2, lower drain bus
     - reference drain and the common gate
   * - mirror
     - output
     - met2, upper drain bus
     - output drain
   * - both
     - source
     - met2
     - common source and the dummies
   * - both
     - vss or well
     - met1 on the body ring
     - body

The subcircuit has one line for each device and one line ``Xdummy`` for the
dummies, with all three nets on the source. LVS drops shorted devices from
both netlists, and the line stays so that a simulation of the schematic sees
the dummies' capacitance. Magic's extraction gives one dummy's terminal the whole
diffusion of the source net while the other devices keep their shares. In
the netlist that ``signoff run signoff/prims.toml`` extracted from the typed pair, the
source net's junctions add up to 14.86 µm² against the 7.975 µm² drawn. Only the source node's capacitance to the body is
overstated; without dummies the two agree.

capmim
------

``capmim(device="cap_mim_m3_1", c=5e-12, rows=1, columns=1, dummies=1,
dummy_width=None, bottom="shared")`` draws ``rows`` by ``columns`` active
units of capacitance ``c`` each, drawn as the MIM unit of
``gaulay.devices.mim``, inside ``dummies`` complete rings of dummy units.
``dummy_width`` is a dummy's width across its ring, by default the unit's
side. The pump's area budget cannot afford full-size dummies, so the width
may be as small as the kit's capm width, as long as a side dummy is no longer
than capm.6 allows, 20 times its width. Every pair of neighbouring units keeps
``UNIT_SPACE``, 1.48 µm, the largest of capm.2a, capm.2b and m3.2 with the
plates' enclosure, and Magic's capm.11.

Each dummy has its top plate tied to its bottom plate, by via3 on its capm,
met4 and via3 on the met3 in the gap to its neighbour. All dummies share one
met3 plate, which keeps capm.2b from the active plates and has the port
``dummy``. Left floating, that plate was a node with only capacitors in the
extracted netlist, where ngspice found a singular matrix.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - top1 to topN
     - met4, each unit's frame
     - top plates, row by row from the bottom left
   * - bottom
     - met3
     - all bottom plates, with ``bottom="shared"``
   * - bottom1 to bottomR
     - met3
     - one bottom plate for each row, from the bottom, with ``bottom="rows"``
   * - dummy
     - met3
     - the dummies, when there are any

ring
----

``ring(kind, around)`` draws a guard ring around a drawn cell or around the
files that gaulay wrote at a stem, with the cell inside. A ptap ring lies
1.0 µm clear of the cell's outline. It taps the substrate, so it takes the
cell's ``vss`` port or adds one. An ntap ring sits on an n-well band of its
own, 1.77 µm clear of the outline, so that the band keeps nwell.2a from any
well inside, and it adds the port ``guard``.

tgate
-----

``tgate(device_n="nfet_03v3_nvt", device_p="pfet_g5v0d10v5", wn=10, wp=10,
ln=0.5, lp=0.5, fingers_n=2, fingers_p=2)`` draws a transmission-gate switch.
The defaults are the pump's tap gate. The NMOS sits in a ptap ring and the
PMOS in an ntap ring with its n-well, side by side, each thick oxide where its
device is. Both devices have their drain on ``a`` and their source on ``b``.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - a
     - met2
     - drains of both devices
   * - b
     - met2
     - sources of both devices
   * - gate_n, gate_p
     - met1, inside the rings
     - gates
   * - vss
     - met1, ptap ring
     - NMOS body
   * - well
     - met1, ntap ring
     - PMOS well

Checks
------

``make rings`` runs the ring check on the stage cells and on every primitive
that ``make prims`` draws::

    python -m gaulay.checks.rings FILE.gds [FILE.gds ...]

A merged tap component with one hole is a closed ring, ptap under psdm and
ntap under nsdm. Each must have licons, and mcons over li, with no bare
stretch longer than 1.0 µm, li over every licon and a closed loop of met1 over
it. Every gate outside n-well must lie inside a closed ptap ring, and every
gate in n-well inside a closed ntap ring in its own n-well. A tap that is
neither a rectangle nor a closed loop is an open ring. MIM units within
2.0 µm of one another form an array, a unit whose top and bottom plates are
one net is a dummy, and an array with a dummy must have units on all eight
sides of every active unit. An array with no dummy at all claims no ring, so
a cell whose dummies were all removed passes. The last line is
``rings_check = pass`` or ``fail``, with exit 0 or 1. A file that is missing,
unreadable or holds other than one top cell exits 2.

``make centroids`` runs the common-centroid check on every pair of style cc::

    python -m gaulay.checks.centroid FILE.gds --nets gate_a,gate_b [--tolerance 0.01]

It finds the gates of each net through the layout's connectivity and passes
when their area-weighted centroids lie within the tolerance, 0.01 µm by
default. A device is found by its gate net, so the check cannot judge a
mirror, whose devices share one.

Sign-off
--------

``signoff/prims.toml`` signs off the cells of the typed commands and a fixed
list of 24 more sizes of the primitives, which ``make prims`` draws into
``build/prims/``. The same list holds ten sizes of the pump stage and three of
each MOS device drawn alone, described under Sign-off in the pages xcp_stage
and Devices and layout pieces. The primitives' part of the list covers pairs
of both styles from the kit's minimum finger width
to 16 fingers, mirrors of 1:1 to 1:8 in thin and thick oxide, MIM arrays from
0.25 pF to 5 pF units with none, one and two dummy rings and narrow dummies,
transmission gates in thin, low-threshold and thick devices with odd finger
counts, a pair, a mirror and a transmission gate of nfet_01v8_lvt, and both
kinds of guard ring.

The specification of the primitives holds one row, the stretch row
``mirror_ratio``, measured by ``benches/mirror.sp``. The bench feeds the
reference of the typed 1:4 pfet_01v8_lvt mirror with 10 µA and holds the
output at the reference's drain voltage through a unity buffer, so that the
ratio is the layout's alone.

The spec check of ``signoff`` ends in an error on a specification without a
binding row. It still runs the mirror bench at nine corners and prints the
stretch row's figure, and the row ``prims:spec:run`` of ``signoff/pending``
keeps the error open, so the run of the primitives ends ``SIGNOFF OPEN``.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - MIM spacing
     - ``tests/faults/mim_spacing.patch`` cuts ``UNIT_SPACE`` to 0.8 µm
     - drc
   * - ring gap
     - ``tests/faults/ring_gap.patch`` leaves out the tap of one side of every
       guard ring that ``gaulay.prims.ring`` draws
     - ``make rings``, as a command fault
   * - untapped device
     - ``tests/faults/untapped_device.patch`` draws a MOS device alone without
       the tap ring of its body
     - drc
