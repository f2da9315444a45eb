xcp_stage
=========

xcp_stage is one stage of the xcp5 charge pump, drawn by
``gaulay.blocks.xcp_stage.xcp_stage``. It holds the two branches of the
cross-coupled dual-branch stage. In each branch a native charge switch
connects the stage input to the top plate of the flying capacitor, and a
transfer switch connects that top plate to the stage output. The gate of each
transfer switch is boosted: a boost capacitor driven by the other branch's
clock lifts it, and a pair of cross-coupled clamps holds the gate of the
idle branch at the clamp source. The gates, the n-well tie and the top plates
are ports, so that the pump and the topology study can wire every gate-drive
variant without redrawing the stage.

Circuit
-------

The subcircuit is written by ``stage_circuit()`` from the sizes alone, apart
from the drawing, and LVS compares the layout against it.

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
     - W 30 µm in 6 fingers, L 0.35 µm
   * - mpb
     - sky130_fd_pr__pfet_01v8_lvt
     - vout, pgate_b, b, well
     - W 30 µm in 6 fingers, L 0.35 µm
   * - mka
     - sky130_fd_pr__pfet_01v8_lvt
     - pgate_a, pgate_b, clamp, well
     - W 1 µm in 1 finger, L 0.35 µm
   * - mkb
     - sky130_fd_pr__pfet_01v8_lvt
     - pgate_b, pgate_a, clamp, well
     - W 1 µm in 1 finger, L 0.35 µm
   * - ca, cb
     - sky130_fd_pr__cap_mim_m3_1
     - a, clk1; b, clk2
     - 5 pF each, a 49.835 µm square
   * - cka, ckb
     - sky130_fd_pr__cap_mim_m3_1
     - pgate_a, clk2; pgate_b, clk1
     - 1 pF each, a 22.195 µm square

The clamp source is the net that the argument ``clamp`` names: ``vin``, the
chosen design and the default, or ``vout``, which the topology study compares
with it. The widths, finger counts, lengths and capacitances are arguments of
the generator (``wn``, ``wp``, ``fingers_n``, ``fingers_p``, ``ln``, ``lp``,
``cfly``, ``cboost``, ``wclamp``, ``lclamp``). The widths are provisional
until the topology study sets them.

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
   * - well
     - met1 on the ntap ring
     - n-well of the transfer switches and the clamps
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

Between the boost capacitors, below the flying ones, sit the device rings.
The two charge switches lie side by side inside one ptap ring, with thick
oxide over the ring and the devices. The ntap ring, 3 µm to its right, holds
one n-well with, from left to right, mpb, mka, mkb and mpa. All six devices
are mirrored so that their gate bars face the bottom edge, and in the n-well
the gate bars of the transfer switches and the clamps lie in one line. Each
gate leaves on a met2 stub to the bottom edge; the stubs of the transfer gates
start at a met1 to met4 stack on the gate bar.

The clamps are wired at the gate bars. mka's gate joins mpb's gate bar and
mkb's gate joins mpa's in met1. mkb's drain crosses under mka in met2 to the
mpb-mka strap, and mka's drain crosses over mkb in met3 to the stack on mpa's
gate. From each stack a met4 route runs out to the near side of the boost
capacitor's top-plate frame: pgate_b to the right side of ckb, pgate_a to the
left side of cka. The two clamp sources are strapped in met1 and leave on one
met3 riser.

Above the rings run four met2 tracks, lowest first vout, vin, a and b. vin
runs from the left edge and vout to the right edge, under the bottom plates
of the boost capacitors. Met2 risers join the sources of the charge switches
to vin and the drains of the transfer switches to vout, and met3 risers join
the pump nodes to a and b. A source leaves at three quarters of its bus and
a drain at a quarter of its bus; on devices of one to three fingers, where
those two points lie too close for a via pad beside a riser, they leave at
the far ends of the two buses. The clamp riser lands on vin or on vout, as
``clamp`` asks; it is the only part of the drawing that the argument changes.
A via stack with a met4 tongue joins the a track to ca over the left side of
the ptap ring, and the b track to cb past the right side of the ntap ring.

The top plate of each capacitor is contacted by via3 and met4 only in a frame
along its edge. A met4 plate over the whole capacitor made Magic extract
211 fF between each 5 pF top plate and its clock, on top of the kit's model
of the capacitor, although the capm plate lies between met4 and met3. With the
frame that wiring capacitance is 23 fF for a flying capacitor and 10 fF for
a boost capacitor. The side columns of the frame start two cut spaces from
its rows: Magic merges via3 cuts on capm that lie one space apart into one
contact, and a column one space from a row made a notched contact under its
0.32 µm minimum for some plate sides.

For the default sizes the boost capacitors set the height of the lower row,
and the two flying capacitors set the width. When the rings and the boost
capacitors need more width than the flying ones, the flying capacitors move
apart, with cb kept over the right end of the rings so that the b stack lands
on it.

Sign-off
--------

The figures below come from ``.venv/bin/gaulay cell xcp_stage -o
build/xcp_stage`` (the command behind ``make stage``) followed by
``signoff run signoff/xcp5.toml --only drc,lvs,pex``, run on 2026-12-20 on
the sources they are committed with.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck or in Magic's full rules
   * - lvs
     - 14 devices and 12 ports match
   * - pex
     - 291.5 fF of wiring capacitance, no wire resistance
   * - area
     - 7,543.6 µm² bounding box, 102.23 µm by 73.79 µm

The wiring capacitance is mostly each clock's bottom plate to the substrate
(46 fF each), the flying top-plate frames to their clocks (23 fF each), the
n-well to the substrate (34 fF) and the boost top-plate frames to their clocks
(10 fF each). vin and vout each couple 3 fF to the clock plate they run under.

The same command passed drc, lvs and pex for ``clamp="vout"`` (290 fF of
wiring, the same area) and for the sizes at the ends of the range the stage
is drawn for: wn 10 to 40 µm in 2 to 8 fingers, wp 20 to 60 µm in 4 to 12
fingers, cboost 0.5 to 2 pF, cfly 2 to 5 pF, both clamp sources, and clamps
from 0.42 to 4 µm wide and 0.35 to 1 µm long, each written to
``build/xcp_stage`` in turn, and for 50 random sizes inside that range. It
also passed for one to twelve fingers of either switch. The bounding box ran
from 3,467 µm² (wn 10 in 2 fingers, wp 20 in 4, cboost 0.5 pF, cfly 2 pF) to
9,913 µm² (wn 40 in 8 fingers, wp 60 in 12, cboost 2 pF, cfly 5 pF). In
about 240 such runs Magic's DRC crashed three times (exit -11, during its
CIF-based checks); each of those layouts passed when the same run was
repeated, and Magic passed the same input 16 times out of 16 when run alone.

The capacitances are checked apart from the sign-off. The tests read the capm
rectangles from the written layout and run ngspice on the kit's typical model
of each. On 2026-12-20 that gave 4.997 pF for each flying unit against the
5 pF asked for and 0.999 pF for each boost unit against 1 pF, inside the 1 %
that the tests allow. A second test draws the stage with a 1.5 pF boost and
checks that the plates it draws are the ones its netlist names.
