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
cell takes the stem's last part as its name, which must be a letter followed
by letters, digits and underscores. ``--around NAME`` wraps ``build/NAME.gds``
when that file exists, and otherwise takes NAME as the path of a cell's GDS,
with or without ``.gds``. It prints which cell it wraps and keeps no record of
earlier commands, so ``--around pair`` wraps the pair of the first typed
command.

A device the kit lacks, a size under its minimum or over its upper bound
(README, section Generators), a malformed value such as ``5q`` or ``1:x``, a
negative width, a cell name that is not valid, a folder that cannot be
written or an ``--around`` target that does not exist stops the command with
a message that names the argument and exit status 2. Nothing is written, and
files written before stay as they were. ``tests/cases/prim_bad_input.txt``
and ``tests/cases/command_bad_input.txt`` list the refused commands that the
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

``mirror(device, w=4, l, fingers=None, ratio="1:4", dummies=1)`` draws a
mirror of ratio m:n, reference to output, with m and n whole numbers from 1
up. ``ratio`` is a string ``"m:n"``, or a whole number k for 1:k. The
reference device has the total width ``w`` in ``fingers`` fingers, and the
output device n/m times as many fingers of the same width. The reference's
units must split into m equal parts and the output's into n, so ``fingers``
is a multiple of 2m, and without it the mirror takes 2m. ``w`` keeps its
default of 4 µm for every ratio, so a ratio such as 3:4, whose 6 reference
fingers do not divide 4 µm onto the grid, needs ``w`` given. All gates join on
one bar, whose pad reaches up to the reference drain bus and ties it to the
gates. The cell's name carries the ratio as ``_r4_`` for 1:4 and as
``_r2to5_`` for 2:5.

A ratio not in lowest terms, such as 2:4, is refused, because it would draw
the cell of 1:2 under a second name. A row holds at most 48 fingers of
reference and output together, dummies aside, and the reference at most the
24 fingers of any one device. A ratio whose least finger counts already pass
a bound is refused naming ``--ratio``, and a finger count that passes one is
refused naming ``--fingers``.

In a mirror of ratio 1:k the reference units lie together in the middle of
the row and the output units on both sides, the odd one on the right. For
any other ratio the reference's units spread among the output's. With a
reference units and N units in all, counted from 0 at the left, reference
unit i of the left half sits at the middle of its equal share of the row,
(2i + 1)N/2a − 1/2 rounded half down, and its partner in the right half at
the mirrored place. An odd unit left over takes the middle of the row, or the
place just left of it when N is even. The row is then symmetric and both
devices share a centroid, unless both have an odd number of units. No
placement of such counts shares a centroid, and this one keeps the
centroids N/2ab unit pitches apart, the least that the counts allow.

.. list-table::
   :header-rows: 1

   * - ratio
     - reference fingers
     - units from left to right, R reference and O output
   * - 1:4
     - 2
     - O O R O O
   * - 1:3
     - 4
     - O O O R R O O O
   * - 2:5
     - 4
     - O R O O O R O
   * - 2:5
     - 8
     - O R O O O R O O R O O O R O
   * - 3:4
     - 6
     - O R O R O R O
   * - 5:3
     - 10
     - R O R R O R O R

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

Without dummies each end finger owns its outer source strip, and the
subcircuit gives those strips to the device at each end, found from the sizes
alone. A mirror of ratio 1:k has output at its right end, and at its left end
too unless the output has a single unit. Any other mirror has one device at
both ends, the reference when m is greater than n and the output otherwise.

capmim
------

``capmim(device="cap_mim_m3_1", c=5e-12, rows=1, columns=1, dummies=1,
dummy_width=None, bottom="shared", pitch=None)`` draws ``rows`` by
``columns`` active units of capacitance ``c`` each, drawn as the MIM unit of
``gaulay.devices.mim``, inside ``dummies`` complete rings of dummy units.
``dummy_width`` is a dummy's width across its ring, by default the unit's
side. The pump's area budget cannot afford full-size dummies, so the width
may be as small as the kit's capm width, as long as a side dummy is no longer
than capm.6 allows, 20 times its width. Every pair of neighbouring units keeps
``UNIT_SPACE``, 1.48 µm, the largest of capm.2a, capm.2b and m3.2 with the
plates' enclosure, and Magic's capm.11.

``pitch`` is the distance between the left edges of neighbouring columns of
active units, by default a unit's side and ``UNIT_SPACE``, which the pump
widens to line its rows up with its stages. A wider pitch puts a column of
filler dummies between each two columns of units, one unit space from both,
so that each unit keeps a neighbour one unit space away on every side. A
filler lies on its row's bottom plate and is tied to it, and the ring's
dummies run along the fillers too. The filler must be as wide as capm.1 and
capm.6 ask along the unit's side, and no longer than capm.6 allows along the
ring's dummies, so a pitch between the default and that least spread is
refused. The command line has no ``--pitch``.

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
list of 27 more sizes of the primitives, which ``make prims`` draws into
``build/prims/``. The same list holds twelve sizes of the pump stage and three of
each MOS device drawn alone, described under Sign-off in the pages xcp_stage
and Devices and layout pieces, and nine whole pumps, which the page xcp5
lists under Sign-off. The primitives' part of the list covers pairs
of both styles from the kit's minimum finger width
to 16 fingers, mirrors of 1:1 to 1:8 in thin and thick oxide, of 2:5 and 3:4,
and of 5:3 without dummies, whose centroids cannot meet, MIM arrays from
0.25 pF to 5 pF units with none, one and two dummy rings and narrow dummies,
transmission gates in thin, low-threshold and thick devices with odd finger
counts, a pair, a mirror and a transmission gate of nfet_01v8_lvt, and both
kinds of guard ring.

The specification of the primitives holds two rows, both measured by
``benches/mirror.sp`` on the typed 1:4 pfet_01v8_lvt mirror. The bench feeds
the reference with 10 µA and holds the output at the reference's drain
voltage through a unity buffer, so that the ratio is the layout's alone. The
binding row ``mirror_ratio`` judges the ratio error at nine corners. The
stretch row ``mirror_ratio_mc`` judges it in 40 fixed-seed mismatch samples
at tt, against the same 1 % limit, and gates nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - Typed mirror, 2 x 2/0.35 µm reference
     - Scaled mirror, 2 x 20/14.4 µm reference
   * - ``mirror_ratio``, worst of nine corners
     - 5.2e-11 %
     - 5.2e-10 %
   * - ``mirror_ratio_mc``, worst of 40 samples
     - 20.3 %, met by 6 samples
     - 0.32 %, met by all
   * - ratio spread (one sigma) in the 40 samples
     - 0.327, 8.2 % of 4
     - 0.0062, 0.16 % of 4

The typed mirror's column comes from ``signoff run signoff/prims.toml`` and
``signoff sim signoff/prims.toml mirror --samples 40`` on commit 8826a9c,
which gave the same figures. The systematic error is nil because the bench
holds both drains at one voltage and the extracted devices are identical.

The typed mirror's units are far too small for a 1 % match. The ratio error
of a mirror falls with the square root of the reference's gate area, so a
1 % worst sample needs 20.3² ≈ 410 times the area, 287 µm² a finger instead
of 0.7 µm². The scaled column checks that estimate with one more run, which
keeps the ratio and the finger count and draws each finger 20 µm wide and
14.4 µm long (288 µm²) with ``gaulay prim mirror --dev pfet_01v8_lvt --w 40
--l 14.4 --ratio 1:4``. It was made by ``signoff sim CONFIG mirror --samples
40`` in a scratch folder outside the repository, with a copy of
``benches/mirror.sp`` naming that cell and a configuration holding that cell
and the locked limits of the primitives. Its spread is 52 times smaller
where area alone predicts 20 times, so area scaling overstates the area that
1 % needs for this change of shape. The typed mirror keeps its size, because
the locked specification names it.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - MIM spacing
     - ``tests/faults/mim_spacing.patch`` draws the units of an array with
       two units along a side 0.8 µm apart, which in the fixed list is the
       two-by-two array without dummies
     - drc
   * - ring gap
     - ``tests/faults/ring_gap.patch`` leaves out the tap of one side of every
       guard ring that ``gaulay.prims.ring`` draws
     - ``make rings``, as a command fault
   * - untapped device
     - ``tests/faults/untapped_device.patch`` draws a MOS device alone without
       the tap ring of its body
     - drc

The MIM spacing fault cut ``UNIT_SPACE`` for every array until the fixed list
grew to 62 cells. Magic's DRC then crashed (exit −11, after "Loading DRC CIF
style") on the faulted copy in 3 of 4 runs of ``signoff run
signoff/prims.toml``, and a crash is no catch. Run by hand on the same
faulted layout, Magic crashed in 1 of 5 runs alone, 1 of 2 beside a second
Magic run, and 2 of 4 with three processes sharing one core, and never in 4
runs of the clean layout with the same load. The crash follows the 3,426
capm.2a and capm.11 errors of the faulted arrays and the load on the machine,
not the design. The fault now cuts the spacing in one array, which keeps the
planted error that drc must catch in 16 error shapes. Its faulted layout ran
6 times by hand with three processes sharing one core without a crash, and
``signoff run signoff/prims.toml --only faults`` passed 3 of 3 runs with a
busy loop on its two cores.
