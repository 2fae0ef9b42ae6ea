Crossed corners
===============

The locked corners pair slow devices with a low supply and cold, and fast devices with a high supply and heat. The
specification's ranges also allow the crossings below. Each block's shortest bench (ring2, tuning and first_stage)
was run once at each of them in both modes, outside CI, on the schematic of commit 085234d, whose benches and cells
are those of commit 3226e47. The first three crossings come from `make crossed`, which runs `signoff sim` at a locked
corner with one setting changed. The passives crossings are copies of the run folders of the CI run of commit 3226e47
with the kit's resistor and capacitor libraries set to the other extreme; a copy of one run folder left unchanged gave
the CI run's figures to the last digit. The bias bank's margins at every crossing are in doc/bias.rst (Bias bank).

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
     - 3.98 / 3.87
     - 8.93 / 7.78
     - 6.17 / 4.94
     - 2.34 / 1.83
     - 0.050 / 0.081
     - 0.08 / 0.13
   * - ss, 85 C, 1.08 V
     - 3.56 / 3.16
     - 7.43 / 5.82
     - 4.78 / 3.21
     - 1.84 / 1.24
     - 0.044 / 0.063
     - 0.06 / 0.08
   * - ff, -20 C, 1.32 V
     - 3.16 / 3.27
     - 7.66 / 6.98
     - 5.79 / 4.70
     - 2.06 / 1.72
     - 0.065 / 0.077
     - 0.04 / 0.11
   * - ss, -20 C, 1.08 V, res and cap bcs
     - 3.81 / 3.51
     - 8.10 / 6.39
     - 5.40 / 3.48
     - 1.97 / 1.37
     - 0.064 / 0.054
     - 0.01 / 0.06
   * - ff, 85 C, 1.32 V, res and cap wcs
     - 2.76 / 2.65
     - 6.36 / 5.68
     - 4.44 / 3.81
     - 1.69 / 1.38
     - 0.037 / 0.065
     - 0.06 / 0.11

The advance stays inside the window at every crossing. With ring 2's four-unit bias leg the fit residual is at most
0.081 levels, where the one-unit leg gave 0.150 at ff, 85 C and 1.08 V in fast mode. The pulse gain spans 3.21 to 6.17
over the crossings, wider than the locked corners' 2.99 to 5.38, which the dither correlator must follow.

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
     - 5.28 / 5.45
     - 10.62 / 11.31
     - 0.312 / 0.184
     - +0.032 / +0.013
     - 0.129 / 0.154
   * - ss, 85 C, 1.08 V
     - 4.86 / 4.67
     - 9.54 / 8.81
     - 0.143 / 0.872
     - -0.014 / -0.082
     - 0.133 / 0.100
   * - ff, -20 C, 1.32 V
     - 4.50 / 4.45
     - 8.80 / 9.10
     - 0.075 / 0.441
     - +0.006 / +0.045
     - 0.119 / 0.087
   * - ss, -20 C, 1.08 V, res and cap bcs
     - 5.87 / 5.40
     - 11.29 / 10.11
     - 0.380 / 0.687
     - -0.036 / -0.061
     - 0.126 / 0.097
   * - ff, 85 C, 1.32 V, res and cap wcs
     - 3.52 / 3.47
     - 6.88 / 7.21
     - 0.164 / 0.536
     - +0.015 / +0.056
     - 0.115 / 0.076

The advance stays inside 2 to 12 levels at every crossing, with the least margin at ff, 85 C and 1.08 V in fast mode
(11.31 at +FS) and with bcs passives at the slow corner in slow mode (11.29): the smaller swing at 1.08 V and the
smaller cap_cmim both speed ring 1 up. The nonlinearity misses 0.1% at every crossing but ff, -20 C, 1.32 V in slow
mode (0.075%); the worst is 0.872% at ss, 85 C, 1.08 V in fast mode, above the locked corners' worst of 0.737%. The
tuning bench's margin figures put the reference cascode 54 and 83 mV into triode at ff, 85 C and 1.08 V, as
bias_margin on signoff/pending records for the fast corner.

First stage
-----------

First-stage bench (benches/first_stage.sp): 4 samples in slow mode, 18 in fast mode, whose 16 boundary samples are
set for the fast corner and reach fewer boundaries elsewhere. Width deviation is the largest departure of a pulse's
width error from the record's mean (the specification's SNDR rows give it 0.12 level, first_stage_width).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Mode
     - Result
   * - ff, 85 C, 1.08 V
     - slow
     - no bad word, missing or spurious pulse; width error 0.025, deviation 0.021 levels
   * - ff, 85 C, 1.08 V
     - fast
     - no bad word, missing or spurious pulse; width error 0.184, deviation 0.078, level slip 0.253 levels
   * - ss, 85 C, 1.08 V
     - slow
     - no bad word, missing or spurious pulse; width error 0.084, deviation 0.029 levels
   * - ss, 85 C, 1.08 V
     - fast
     - no bad word, missing or spurious pulse; width error 0.303, deviation 0.097, level slip 0.316 levels
   * - ff, -20 C, 1.32 V
     - slow
     - no bad word, missing or spurious pulse; width error 0.040, deviation 0.015 levels
   * - ff, -20 C, 1.32 V
     - fast
     - no bad word, missing or spurious pulse; width error 0.081, deviation 0.041 levels
   * - ss, -20 C, 1.08 V, res and cap bcs
     - slow
     - no bad word, missing or spurious pulse; width error 0.104, deviation 0.031 levels
   * - ss, -20 C, 1.08 V, res and cap bcs
     - fast
     - no bad word, missing or spurious pulse; width error 0.320, deviation 0.092, level slip 0.259 levels
   * - ff, 85 C, 1.32 V, res and cap wcs
     - slow
     - no figure: ring 1 sat at its balance point, every node at one voltage, until 4.4 us and ran in order from
       5.0 us, so the 4-sample record from 5.5 us held 23 ordered crossings, fewer than the two periods the check
       needs
   * - ff, 85 C, 1.32 V, res and cap wcs
     - fast
     - no bad word, missing or spurious pulse; width error 0.086, deviation 0.041 levels

Every counted sample is clean, and every width deviation is inside first_stage_width's 0.12 level, the largest 0.097
at ss, 85 C and 1.08 V in fast mode. The one failure is ring 1's start at ff, 85 C, 1.32 V with wcs passives in slow
mode: it holds at its DC balance point for about 2.8 us after the supply, the start-up hazard that the 7 um PMOS bias
diode made worse (design notes, Ring 1 held at its balance point at the fast corner), and the shortened bench leaves
it too short a record to judge. It is not mended; it stands on signoff/pending (crossed_corners). The channel was not
run at any crossing.
