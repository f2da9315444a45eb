Devices and layout pieces
=========================

The device generators in ``gaulay/devices/`` draw one MOS device, one MIM
unit, or a tap, contact or via piece. The stage, the pump and the primitives
are built from them. A MOS device drawn from the command line is a complete
cell that signs off alone. The pieces are drawn for placing inside a cell
that supplies what they lack.

MOS devices
-----------

The generators draw the MOS devices of the table below, which
``gaulay.tech.MOS`` holds. Every device takes fingers from 0.42 µm wide, the
least width that both the kit's rules (difftap.2) and its model bins allow,
and lengths over the range given. The stress check holds each device to its
rating.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - Length, µm
     - Rating, V
     - Drawn over the gates
   * - nfet_01v8
     - NMOS, thin oxide
     - 0.15 to 20.2
     - 1.8
     - nsdm
   * - nfet_01v8_lvt
     - NMOS, thin oxide, low threshold
     - 0.15 to 20.2
     - 1.8
     - nsdm, lvtn
   * - pfet_01v8
     - PMOS, thin oxide
     - 0.15 to 20.2
     - 1.8
     - psdm, nwell
   * - pfet_01v8_lvt
     - PMOS, thin oxide, low threshold
     - 0.35 to 20.2
     - 1.8
     - psdm, nwell, lvtn
   * - nfet_03v3_nvt
     - NMOS, thick oxide, native
     - 0.5 to 0.905
     - 3.3
     - nsdm, hvi, hvntm, lvtn, lvid
   * - pfet_g5v0d10v5
     - PMOS, thick oxide
     - 0.5 to 20.2
     - 5.0
     - psdm, nwell, hvi

The model bins of the thin-oxide devices and of pfet_g5v0d10v5 run on to
100 µm, and the table stops them at 20.2 µm. The kit gives the native
nfet_03v3_nvt a maximum length of 0.908 µm, which lies off the grid, so
0.905 µm is the longest that the generator draws.

Magic's extraction tells a low-threshold device from the standard one by
lvtn alone, which reaches at least 0.18 µm past every gate (lvtn.4b). A
PMOS's n-well encloses its lvtn by lvtn.10. An NMOS's lvtn lies on no well
and off the tap of its ring.

MOS device alone
----------------

``gaulay device mos`` draws the device inside a closed tap ring of its body,
through ``mos_cell(device, w, l, fingers)``. An NMOS gets a ptap ring, a PMOS
an ntap ring whose n-well covers the device's own. The ring is drawn 0.5 µm
clear of the device's outline, under thick oxide for the thick-oxide devices,
and the body port ``b`` lies on the ring's met1.

::

    gaulay device mos --dev nfet_01v8 --w 10 --l 0.15 --fingers 4 -o build/nfet_alone

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - d
     - met2
     - drain bus over the diffusion, joining every drain strip
   * - g
     - met1
     - gate bar above the diffusion
   * - s
     - met1
     - source bus below the gates
   * - b
     - met1
     - body, on the tap ring

``w`` is the total width and ``fingers`` the finger count, and each finger
must be at least the device's least width and lie on the 5 nm grid. ``l``
lies in the device's range under MOS devices.

Inside the stage and the primitives the devices are drawn bare, by
``mos(device, w, l, fingers)``, and share the tap rings that their block
draws around whole rows.

Every source and drain strip holds an odd count of licons, its column
shortened by one cut pitch, centred, where the finger's width would leave
room for an even count. Magic's extraction with wire resistance feeds a strip
of an even count that serves one finger through a ladder of its diffusion,
and every other strip directly. The outer source strips of a 25 µm pfet of
four fingers were fed through 196.7 Ω against 39.0 Ω for the middle one, and
the four fingers of each transfer switch of the pump from stage 2 up through
219 and 61 Ω. With odd counts the four fingers of that pfet drawn alone read
41.0 to 41.4 Ω, in ``signoff extract`` runs of the device alone at the
sources of commit 6db7ccc and with the change.

Naming
------

Without ``-o`` a cell goes to ``build/NAME.gds`` with ``build/NAME.spice`` and
``build/NAME.pins`` beside it, where NAME is made from the arguments, such as
``nfet_01v8_w10_l0p15_f4``. With ``-o`` the cell and its subcircuit take the
stem's last part as their name, in every command that draws layout. A name
that a subcircuit inside the cell already has, such as a stage named after
its own charge switch, stops the command with a message that names
``--output``.

Pieces
------

.. list-table::
   :header-rows: 1

   * - Command
     - Draws
     - Alone
   * - ``gaulay device mim``
     - one cap_mim_m3_1 unit, ports top and bottom
     - clean in drc, lvs and pex
   * - ``gaulay device tap``
     - a ptap or ntap ring, or with ``--strip`` a strip, met1 over its
       contacts, an ntap in its n-well
     - clean in drc
   * - ``gaulay device contact``
     - licons with li on poly, ndiff, pdiff, ptap or ntap, an ntap in its
       n-well
     - clean in drc, except on ndiff
   * - ``gaulay device via``
     - a via stack from one routing layer to another
     - clean in drc

The last column comes from a scratch run of ``signoff run --only
drc,lvs,pex`` on 2026-12-20, outside the repository, on each piece at three
to eighteen sizes. A contact on ndiff drawn alone is an n-diffusion with no p-tap within 15 µm
and breaks LU.2, which the cell that holds it must meet. Magic reads pdiff
drawn alone on the substrate as a tap, whose contacts want licon.7, so the
pdiff contact encloses its licons by 0.12 µm and needs 0.41 µm a side. At
the enclosure of ndiff, 0.06 µm, it failed licon.7 in Magic at 0.29, 1 and
100 µm a side in a scratch drc run on 2026-12-21. With 0.12 µm the same run
at seven sizes from 0.41 to 100 µm a side was clean. The sign-off's LVS
judges only cells that hold a device, so the tap, contact and via pieces are
judged inside the cells that use them.

Sign-off
--------

``signoff/prims.toml`` signs off every MOS device of the kit's table alone at
three sizes, drawn by ``make prims`` into ``build/prims/``: the narrowest
finger at the shortest length, a middle size, and a wide device of 8 to 12
fingers at a long length. The figures are those of ``signoff run
signoff/prims.toml --only drc,lvs,pex`` on 2026-12-21 on the sources they are
committed with, in which each cell was clean in drc, lvs and pex.

.. list-table::
   :header-rows: 1

   * - Device
     - Sizes, w/l in µm and fingers
     - Areas, µm²
   * - nfet_01v8
     - 0.42/0.15 in 1, 10/0.15 in 4, 120/20.2 in 12
     - 13.0, 27.7, 3,439.1
   * - nfet_01v8_lvt
     - 0.42/0.15 in 1, 12/0.5 in 3, 120/20.2 in 10
     - 14.0, 40.7, 3,321.9
   * - pfet_01v8
     - 0.42/0.15 in 1, 6/0.15 in 3, 60/4 in 8
     - 19.8, 31.9, 454.5
   * - pfet_01v8_lvt
     - 0.42/0.35 in 1, 25/0.35 in 5, 120/20.2 in 10
     - 20.8, 64.4, 3,438.0
   * - nfet_03v3_nvt
     - 0.42/0.5 in 1, 2/0.5 in 2, 120/0.905 in 12
     - 16.4, 22.6, 242.4
   * - pfet_g5v0d10v5
     - 0.42/0.5 in 1, 10/0.5 in 2, 100/20.2 in 8
     - 24.4, 53.6, 2,901.4

The fault ``tests/faults/untapped_device.patch`` draws the device alone
without its ring, and drc catches it (LU.2).
