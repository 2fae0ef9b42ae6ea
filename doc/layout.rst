Ring 1 layout
=============

Ring 1 is drawn by layout/ring1.py, a KLayout script that places the kit's sg13_lv_nmos, sg13_lv_pmos, cap_cmim and
via_stack PCells and draws every wire itself. `make layout` writes build/gds/ring1.gds, and `make layout-plot` draws
doc/ring1_layout.png from it. The device sizes are those of cells/ring1.spice and are set once, at the top of the
script.

.. image:: ring1_layout.png

Floorplan
---------

The cell is 168.5 um wide and 49.1 um high (8272 um2). From the bottom up:

.. list-table::
   :header-rows: 1

   * - Band
     - Contents
   * - substrate tie
     - p+ strip on Metal1 across the whole cell, VSS
   * - NMOS tracks
     - Metal2 tracks for PB and the seven NMOS stage sources
   * - NMOS mirror row
     - 21 units of w = 4 um, l = 6 um and a dummy at each end, gates on one Metal1 bar (IIN) above the row
   * - NMOS switches
     - seven w = 1 um, l = 0.13 um devices at a 20 um stage pitch
   * - node tracks
     - seven Metal4 tracks N0 to N6 across all stages, with VSS shields between them
   * - PMOS switches
     - seven w = 2 um, l = 0.13 um devices, above the NMOS switches
   * - PMOS mirror row
     - 14 starve units and the bias diode, all w = 6 um, l = 6 um, the diode in the middle, a dummy at each end, gates
       on one Metal1 bar (PB) below the row
   * - PMOS tracks
     - Metal2 tracks for the seven PMOS stage sources
   * - well tie
     - n+ strip on Metal1 in the n-well, VDD

The seven cap_cmim loads (15.5 um square) lie in one row over the switches and node tracks, one above each stage.
Their bottom plates (Metal5) join a bus along the top edge that drops to the substrate tie at the left. Each top
plate reaches its node track through a TopMetal1 tab and a via stack in the gap to the next capacitor. The n-well
runs from below the PMOS switches to the well tie.

Matching
--------

Every mirror unit is a separate one-finger device with its own diffusion. In the NMOS row the four diode units and
the bias leg sit in the middle (diode, diode, bias leg, diode, diode), and the two starve units of each stage sit at
mirrored places on either side, stage 0 outermost. The PMOS row has the bias diode in the middle and the stage
units mirrored the same way. Dummy units at both row ends have gate, source and drain on the supply of their row.

The seven stages are one drawing repeated at a 20 um pitch, in one orientation. Every ring node has the same wiring:
a node track across the whole stage row, a Metal3 riser from its stage's drains across all node tracks, a riser to
the next stage's gates across all node tracks, and the same capacitor tab. Only the height of its track differs.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Label layer
     - Description
   * - IIN
     - Metal1
     - diode input, the NMOS gate bar
   * - N0 to N6
     - Metal4
     - ring nodes, the node tracks at their left ends
   * - VDD
     - Metal1
     - well tie strip
   * - VSS
     - Metal1
     - substrate tie strip

Checks
------

signoff/ring1.toml judges the drawn ring. Its tuning bench is benches/tuning.sp with the extracted ring in place of
the schematic, and the bias cell from its schematic.

The checks were run with `signoff run signoff/ring1.toml --only drc,lvs,pex` on the layout of this commit:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no error in the kit's KLayout deck (density and antenna rules not run)
   * - lvs
     - match
   * - pex
     - 619.7 fF of wiring capacitance (ring1.wiring_fF), capacitance only

Extracted wiring capacitance by net, from the same extraction:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - N0 to N6
     - 41.3 to 41.5 each
   * - source_n0 to source_n6
     - 29.0 falling to 12.1, stage 0 highest
   * - source_p0 to source_p6
     - 12.4 to 20.2
   * - PB
     - 112.6
   * - IIN
     - 83.1

The stage sources differ because the starve units of stage 0 sit at the row ends and those of stage 6 next to the
diode, so their Metal2 tracks differ in length.

The tuning bench, with the product's buffer on every ring 1 node, ran on the extracted ring at every corner in the
signoff run of signoff/ring1.toml, and on the schematic in the signoff run of signoff/thirlo.toml, both in one whole
CI run of commit 3226e47 (advance in levels a sample at -FS, zero and +FS, nonlinearity in % of span):

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - Advance, extracted
     - Nonlinearity, extracted
     - eps, extracted
     - Advance, schematic
     - Nonlinearity, schematic
     - eps, schematic
   * - tt
     - slow
     - 4.24, 6.32, 8.43
     - 0.172
     - +0.018
     - 4.61, 6.87, 9.16
     - 0.154
     - +0.016
   * - tt
     - fast
     - 4.29, 6.46, 8.59
     - 0.253
     - -0.023
     - 4.65, 7.01, 9.34
     - 0.159
     - -0.014
   * - slow
     - slow
     - 4.51, 6.59, 8.62
     - 0.467
     - -0.044
     - 4.83, 7.08, 9.27
     - 0.423
     - -0.040
   * - slow
     - fast
     - 4.08, 5.86, 7.55
     - 0.818
     - -0.072
     - 4.41, 6.35, 8.20
     - 0.737
     - -0.065
   * - fast
     - slow
     - 3.80, 5.61, 7.46
     - 0.206
     - +0.019
     - 4.23, 6.24, 8.28
     - 0.174
     - +0.016
   * - fast
     - fast
     - 3.79, 5.82, 7.94
     - 0.633
     - +0.065
     - 4.19, 6.42, 8.75
     - 0.627
     - +0.065

The extracted ring runs 7 to 10% slower than the schematic and bends the same way at every corner, as much or more.
The specification's limit of 0.1% is missed everywhere on the extracted ring, and the row stands on signoff/pending.
With 2 fF on each node in place of the buffers (CI run of commit d2e5f8b) the extracted nonlinearity was 0.165 /
0.237, 0.458 / 0.801 and 0.213 / 0.625% (slow mode / fast mode) at tt, the slow and the fast corner.

Two diagnostic pairs of runs at tt, on the first drawing with a 6 um PMOS bias diode, took copies of its tuning decks
and removed one group of extracted wiring capacitors:

.. list-table::
   :header-rows: 1

   * - Extracted netlist
     - Slow mode nonlinearity (%)
     - Slow mode eps
     - Fast mode nonlinearity (%)
     - Fast mode eps
   * - whole
     - 0.165
     - +0.017
     - 0.239
     - -0.022
   * - without the stage sources' wiring
     - 0.128
     - +0.013
     - 0.196
     - -0.017
   * - without the ring nodes' wiring
     - 0.187
     - +0.019
     - 0.174
     - -0.015

The wiring on the stage sources raises the nonlinearity in both modes. The node wiring lowers it in slow mode and
raises it in fast mode. Each diagnostic run took 9.2 to 12.9 CPU-minutes.

Planted layout fault
--------------------

tests/faults/ring1_switch_source_via.patch leaves out the via from each NMOS switch's source to its Metal3 riser, so
the switch sources float. signoff/ring1.toml's fault check plants it in a copy, redraws the ring and runs LVS, which
finds 32 nets in the layout against 25 in the schematic (`signoff run signoff/ring1.toml --only faults`, 10 s).

In signoff/thirlo.toml ring 1 is its extracted netlist in the tuning, first-stage, channel and fast-change benches,
which signoff extracts from build/gds/ring1.gds at the start of each run.
