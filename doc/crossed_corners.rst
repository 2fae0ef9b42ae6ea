Crossed corners
===============

The locked corners pair slow devices with a low supply and cold, and fast devices with a high supply and heat. The
specification's ranges also allow the crossings below. Each block's shortest bench (ring2, tuning and first_stage)
was run once at each of them in both modes, outside CI, with ring 1's extracted netlist and the other blocks'
schematics of commit e030ff8. The first three crossings are `signoff sim` runs at a locked corner with one setting
changed, as `make crossed` makes them. The passives crossings are copies of the nominal run folders of `make
mismatch` at the slow and the fast corner with the kit's resistor and capacitor libraries set to the other extreme,
run again with ngspice and measured by the benches' own scripts. The bias bank's margins at every crossing are in
doc/bias.rst (Bias bank), from the schematic of commit 085234d.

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
     - 3.98 / 3.88
     - 8.95 / 7.81
     - 6.22 / 4.93
     - 2.32 / 1.80
     - 0.064 / 0.110
     - 0.09 / 0.16
   * - ss, 85 C, 1.08 V
     - 3.57 / 3.16
     - 7.47 / 5.86
     - 4.78 / 3.21
     - 1.84 / 1.22
     - 0.066 / 0.091
     - 0.08 / 0.10
   * - ff, -20 C, 1.32 V
     - 3.18 / 3.26
     - 7.72 / 7.00
     - 5.80 / 4.78
     - 2.04 / 1.70
     - 0.071 / 0.106
     - 0.04 / 0.16
   * - ss, -20 C, 1.08 V, res and cap bcs
     - 3.82 / 3.47
     - 8.16 / 6.42
     - 5.44 / 3.44
     - 1.95 / 1.36
     - 0.074 / 0.080
     - -0.01 / 0.06
   * - ff, 85 C, 1.32 V, res and cap wcs
     - 2.78 / 2.64
     - 6.32 / 5.71
     - 4.44 / 3.79
     - 1.67 / 1.37
     - 0.043 / 0.087
     - 0.07 / 0.12

The advance stays inside the window at every crossing. With the two-unit bias leg the fit residual is at most 0.110
level rms, at ff, 85 C and 1.08 V in fast mode. The pulse gain spans 3.21 to 6.22 over the crossings, wider than the
locked corners' 3.01 to 5.34, which the background calibration must follow.

Ring 1 tuning
-------------

Tuning bench (benches/tuning.sp, the product's buffer load), slow mode / fast mode. The specification's tuning
nonlinearity limit is 0.1% of span.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Advance at -FS
     - Advance at +FS
     - Nonlinearity (% of span)
     - eps
     - Interval width spread
   * - ff, 85 C, 1.08 V
     - 4.77 / 4.96
     - 9.63 / 10.27
     - 0.341 / 0.087
     - +0.036 / +0.003
     - 0.144 / 0.152
   * - ss, 85 C, 1.08 V
     - 4.51 / 4.32
     - 8.87 / 8.10
     - 0.178 / 0.967
     - -0.017 / -0.089
     - 0.139 / 0.098
   * - ff, -20 C, 1.32 V
     - 4.07 / 4.05
     - 7.98 / 8.31
     - 0.102 / 0.424
     - +0.009 / +0.042
     - 0.138 / 0.091
   * - ss, -20 C, 1.08 V, res and cap bcs
     - 5.39 / 4.92
     - 10.34 / 9.13
     - 0.431 / 0.779
     - -0.041 / -0.069
     - 0.131 / 0.094
   * - ff, 85 C, 1.32 V, res and cap wcs
     - no figure / 3.19
     - no figure / 6.65
     - no figure / 0.546
     - no figure / +0.056
     - no figure / 0.082

The advance stays inside 2 to 12 levels at every crossing, with the least margin with bcs passives at the slow corner
in slow mode (10.34 at +FS). The nonlinearity misses 0.1% at every crossing but ff, 85 C, 1.08 V in fast mode
(0.087%); the worst is 0.967% at ss, 85 C, 1.08 V in fast mode, above the locked corners' worst of 0.818%. At ff,
85 C, 1.32 V with wcs passives in slow mode the bench gave no figure: ring 1 runs slowest there (3.19 levels a
sample at -FS in fast mode), and the bench's first level, sized for the locked corners, held 1.14 ring periods,
fewer than the 1.2 that the measurement needs. The short bench's levels are not lengthened for it.

First stage
-----------

First-stage bench (benches/first_stage.sp): 4 samples in slow mode, 18 in fast mode, whose 16 boundary samples are
set for the fast corner and reach fewer boundaries elsewhere. Width deviation is the largest departure of a pulse's
width error from the record's mean (first_stage_width allows 0.12 level).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Mode
     - Result
   * - ff, 85 C, 1.08 V
     - slow
     - no bad word, missing or spurious pulse; width error 0.032, deviation 0.020 levels
   * - ff, 85 C, 1.08 V
     - fast
     - no bad word, missing or spurious pulse; width error 0.163, deviation 0.058, level slip 0.226 levels
   * - ss, 85 C, 1.08 V
     - slow
     - no bad word, missing or spurious pulse; width error 0.078, deviation 0.026 levels
   * - ss, 85 C, 1.08 V
     - fast
     - no bad word, missing or spurious pulse; width error 0.285, deviation 0.075, level slip 0.273 levels
   * - ff, -20 C, 1.32 V
     - slow
     - no bad word, missing or spurious pulse; width error 0.045, deviation 0.013 levels
   * - ff, -20 C, 1.32 V
     - fast
     - no bad word, missing or spurious pulse; width error 0.073, deviation 0.034, level slip 0.204 levels
   * - ss, -20 C, 1.08 V, res and cap bcs
     - slow
     - no bad word, missing or spurious pulse; width error 0.098, deviation 0.029 levels
   * - ss, -20 C, 1.08 V, res and cap bcs
     - fast
     - no bad word, missing or spurious pulse; width error 0.297, deviation 0.071, level slip 0.165 levels
   * - ff, 85 C, 1.32 V, res and cap wcs
     - slow
     - no bad word, missing or spurious pulse; width error 0.044, deviation 0.017 levels
   * - ff, 85 C, 1.32 V, res and cap wcs
     - fast
     - no bad word, missing or spurious pulse; width error 0.077, deviation 0.032, level slip 0.140 levels

Every counted sample is clean, and every width deviation is inside first_stage_width's 0.12 level, the largest 0.075
at ss, 85 C and 1.08 V in fast mode. At ff, 85 C, 1.32 V with wcs passives in slow mode the schematic run of commit
085234d gave no figure, because ring 1 held at its DC balance point until 4.4 us and the 4-sample record held too few
ordered crossings. With the extracted ring and ring 1's phase numbered from 3 clock periods before the first checked
edge, that case is clean. The channel was not run at any crossing.
