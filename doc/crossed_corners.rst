Crossed corners
===============

The locked corners pair slow devices with a low supply and cold, and fast devices with a high supply and heat. The
specification's ranges also allow the crossings below. Each block's shortest bench was run once at them, outside CI,
on the schematic of commit 106c1ef, whose ring 1 PMOS bias diode was 7 um and whose ring 2 bias leg was one unit.
No run is repeated since those two changes. The first three crossings come from `make crossed`, which runs `signoff
sim` at a locked corner with one setting changed. The passives crossings were copies of the ring 2 run folders with the kit's
resistor and capacitor libraries set to the other extreme. The bias bank's margins at every crossing are in
doc/bias.rst (Bias bank).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Made from
   * - ff, 85 C, 1.08 V
     - fast corner, vdd = 1.08
   * - ss, 85 C, 1.08 V
     - slow corner, temp = 85
   * - ff, -20 C, 1.32 V
     - fast corner, temp = -20
   * - ss, -20 C, 1.08 V, res and cap bcs
     - slow corner, passives of the fast corner
   * - ff, 85 C, 1.32 V, res and cap wcs
     - fast corner, passives of the slow corner

Ring 2 and the dac
------------------

Ring 2 bench (benches/ring2.sp), slow mode / fast mode. The specification's advance window is 2 to 12 levels.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Advance least
     - Advance greatest
     - Pulse gain
     - Dither step
     - Fit residual (levels rms)
     - Dither spill
   * - ff, 85 C, 1.08 V
     - 3.99 / 3.90
     - 8.95 / 7.82
     - 6.32 / 5.06
     - 2.27 / 1.79
     - 0.094 / 0.150
     - 0.15 / 0.27
   * - ss, 85 C, 1.08 V
     - 3.56 / 3.20
     - 7.40 / 5.79
     - 4.80 / 3.21
     - 1.82 / 1.16
     - 0.087 / 0.117
     - 0.09 / 0.14
   * - ff, -20 C, 1.32 V
     - 3.21 / 3.27
     - 7.77 / 6.99
     - 5.82 / 4.77
     - 2.00 / 1.66
     - 0.092 / 0.132
     - 0.08 / 0.19
   * - ss, -20 C, 1.08 V, res and cap bcs
     - 3.84 / 3.52
     - 8.23 / 6.42
     - 5.53 / 3.35
     - 1.94 / 1.31
     - 0.088 / 0.097
     - 0.01 / 0.09
   * - ff, 85 C, 1.32 V, res and cap wcs
     - 2.80 / 2.72
     - 6.37 / 5.71
     - 4.48 / 3.77
     - 1.64 / 1.33
     - 0.061 / 0.126
     - 0.08 / 0.18

The advance stays inside the window at every crossing. At ff, 85 C and 1.08 V in fast mode the fit residual reaches
0.150 levels, the value above which the channel measurement gives no figure, and the dither's spill into the next
sample is 27% of its step, the largest seen. The channel was not run there.

First stage
-----------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Mode
     - Result
   * - ff, 85 C, 1.08 V
     - slow
     - no figure: ring 1's crossings were still out of order at the first checked sample, 5.5 us after the supply
   * - ff, 85 C, 1.08 V
     - fast
     - 11 samples, no bad word, missing or spurious pulse, worst width error 0.164 levels
   * - ss, 85 C, 1.08 V
     - slow
     - 11 samples, no bad word, missing or spurious pulse, worst width error 0.074 levels
   * - ss, 85 C, 1.08 V
     - fast
     - 11 samples, no bad word, missing or spurious pulse, worst width error 0.288 levels
   * - ff, -20 C, 1.32 V
     - slow
     - 11 samples, no bad word, missing or spurious pulse, worst width error 0.045 levels
   * - ff, -20 C, 1.32 V
     - fast
     - 11 samples, no bad word, missing or spurious pulse, worst width error 0.071 levels

The slow-mode failure at ff, 85 C and 1.08 V is the one the locked fast corner shows in slow mode (design notes, Ring 1
held at its balance point at the fast corner). The first-stage bench at the two passives crossings and the tuning
bench at every crossing are not run yet. Both stand on signoff/pending (crossed_corners).
