pair and mirror
===============

The matched pair ``gaulay.prims.pair.pair`` and the current mirror
``gaulay.prims.mirror.mirror`` draw two devices of one kind in one row of
fingers that share a single diffusion. Both are built by
``gaulay.prims.row.draw_row`` and differ only in the order of their units,
their gate bars and their drain buses.

Row
---

The unit of placement is two fingers around one drain strip, so every drain
strip lies between two fingers of the same device and every source strip is
common. A row therefore holds an even number of fingers of each device.
Dummy fingers at both ends have their gate and both diffusions on the common
source, so that each is shorted and off. Their gates join on a short poly bar
that is contacted over the outermost source strip, whose li reaches it.

Each gate net has a poly bar above or below the diffusion, clear of the end
caps of the other fingers that it passes. Its li leaves along the bar to a
met1 pad beside the row, which is the gate's pin. Every strip carries a met1
strap. Drain straps run up across all drain buses and source straps down to
the source bus, all on met2, with a via only where a strap meets its own bus.
The straps of both devices are therefore the same shapes. li passes under the
straps.

The row sits inside a closed tap ring of the body: a ptap ring around NMOS,
and an ntap ring with its n-well around PMOS. The ring is thick oxide where
the device is.

pair
----

``pair(device, w, l, fingers, style="cc", dummies=1, name=None)`` draws a
differential pair. ``w`` is the total width of each device and ``fingers``
the finger count of each, as for ``gaulay device mos``. The gates of A join on
a bar above the diffusion with their pad on the left, and the gates of B on a
bar below with their pad on the right. The drain bus of B lies nearer the
diffusion and that of A above it.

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

In style cc the row is symmetric, so the gate area centroids of A and B
coincide. In style id the centroid of B lies one unit pitch, twice the finger
pitch, right of that of A.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - drain_a, drain_b
     - met2, drain buses
     - drains
   * - gate_a
     - met1 pad, left
     - gates of A
   * - gate_b
     - met1 pad, right
     - gates of B
   * - source
     - met2, source bus
     - common source and the dummies
   * - vss or well
     - met1 on the ring
     - body: vss on a ptap ring, well on an ntap ring

Without ``name`` the cell is called
``pair_DEVICE_wW_lL_fFINGERS_STYLE_dDUMMIES``, with dots written as p.

mirror
------

``mirror(device, w=4, l=None, fingers=2, ratio="1:4", dummies=1, name=None)``
draws a mirror of ratio 1:k. The reference device has the total width ``w``
in ``fingers`` fingers. The output device has k times as many fingers of the
same width. ``ratio`` is the string ``"1:k"`` or the whole number k, from 1
up. ``l`` has no default, and a call without it is refused.

The reference units lie in the middle of the row and the output units are
split over both sides, the odd unit on the right. All gates join on one bar
above the diffusion. Its pad on the left reaches up to the reference drain
bus, the lower of the two, and ties the reference drain to the gates there.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - reference
     - met2, lower drain bus
     - reference drain and the common gate
   * - output
     - met2, upper drain bus
     - output drain
   * - source
     - met2, source bus
     - common source and the dummies
   * - vss or well
     - met1 on the ring
     - body, as for the pair

Without ``name`` the cell is called
``mirror_DEVICE_wW_lL_fFINGERS_rK_dDUMMIES``.

Circuit
-------

``pair_circuit`` and ``mirror_circuit`` write the subcircuit from the
arguments alone, one line for each device with the finger width, ``m`` and
``mult`` equal to its finger count and the mean junction of a finger, and one
line ``Xdummy`` for the dummies of both ends with all three nets on the
source. The LVS of ``signoff`` drops shorted devices from both netlists, and a
run of the pair with and without that line passed either way. The line stays
so that a simulation of the schematic sees the dummies' capacitance.

Refused arguments
-----------------

Each of these raises ``InputError`` naming the argument.

.. list-table::
   :header-rows: 1

   * - Argument
     - Refused
   * - device
     - a MOS device the kit lacks
   * - w
     - a finger under the kit's minimum width or off the grid
   * - l
     - missing, out of the kit's range or off the grid
   * - fingers
     - not a positive whole number, odd, or in style cc no multiple of 4
   * - style
     - anything but cc and id
   * - ratio
     - anything but 1:k or k with k a whole number from 1 up, such as 1:x,
       2:4, 0 and 1:0
   * - dummies
     - not a whole number, or negative
