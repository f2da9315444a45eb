xcp_stage
=========

xcp_stage is one stage of the xcp5 charge pump, drawn by
``gaulay.blocks.xcp_stage.xcp_stage``. It holds the two flying capacitors and
four switches of the cross-coupled dual-branch stage. The charge switch of
each branch connects the stage input to its top plate, and the transfer switch
connects that top plate to the stage output. The gates, the n-well tie and the
top plates are ports, so that the pump and the topology study can wire every
gate-drive variant without redrawing the stage.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - Drain, gate, source, body
     - Default size
   * - mna
     - sky130_fd_pr__nfet_03v3_nvt
     - a, ngate_a, vin, vss
     - W 40 µm in 8 fingers, L 0.5 µm
   * - mnb
     - sky130_fd_pr__nfet_03v3_nvt
     - b, ngate_b, vin, vss
     - W 40 µm in 8 fingers, L 0.5 µm
   * - mpa
     - sky130_fd_pr__pfet_01v8_lvt
     - vout, pgate_a, a, well
     - W 80 µm in 8 fingers, L 0.35 µm
   * - mpb
     - sky130_fd_pr__pfet_01v8_lvt
     - vout, pgate_b, b, well
     - W 80 µm in 8 fingers, L 0.35 µm
   * - ca, cb
     - sky130_fd_pr__cap_mim_m3_1
     - top a or b, bottom clk1 or clk2
     - 5 pF, a 49.835 µm square

The widths, finger counts, lengths and the flying capacitance are arguments
of the generator (``wn``, ``wp``, ``fingers_n``, ``fingers_p``, ``ln``,
``lp``, ``cfly``). The widths are provisional until the topology study sets
them.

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
     - bottom plates of ca and cb
   * - a, b
     - met4
     - top plates, the pump nodes of the two branches
   * - ngate_a, ngate_b
     - met2, bottom edge
     - gates of the charge switches
   * - pgate_a, pgate_b
     - met2, bottom edge
     - gates of the transfer switches
   * - well
     - met1 on the ntap ring
     - n-well of both transfer switches
   * - vss
     - met1 on the ptap ring
     - substrate, the body of both charge switches

Layout
------

The two charge switches sit side by side inside one ptap ring, with thick
oxide over the ring and the devices. The two transfer switches sit in one
n-well inside an ntap ring, 3 µm from the ptap ring. All four devices are
mirrored so that their gate bars face the bottom edge, where each gate leaves
on a met2 stub. Above the rings run four met2 tracks, vin and vout on the
lowest, then a and b. Met2 and met3 risers join each source and drain to its
track, and a via stack with a met4 tongue joins the a and b tracks to the top
plates. The two capacitors sit side by side above the tracks, each with its
own met3 bottom plate.

The top plate of each capacitor is contacted by via3 and met4 only in a frame
along its edge. A met4 plate over the whole capacitor made Magic extract
211 fF between each top plate and its clock, on top of the kit's model of the
capacitor, although the capm plate lies between met4 and met3. With the frame
that wiring capacitance is 22 fF.

Sign-off
--------

The figures below come from ``signoff run signoff/xcp5.toml``, run on
2026-12-20 on the sources they are committed with.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck or in Magic's full rules
   * - lvs
     - 34 devices and 12 ports match
   * - pex
     - 270 fF of wiring capacitance, no wire resistance
   * - area
     - 7,491 µm² bounding box

The flying capacitance is checked apart from the sign-off. The tests read the
capm rectangles from the written layout and run ngspice on the kit's typical
model of each. On 2026-12-20 that gave 4.997 pF for each unit against the 5 pF
asked for, inside the 1 % that the tests allow.
