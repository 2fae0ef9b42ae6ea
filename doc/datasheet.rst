Thirlo datasheet
================

Thirlo is a current-input, second-order 1-1 MASH converter for a wearable photodiode channel on IHP SG13G2. The input
current starves a seven-stage ring oscillator, whose phase integrates the input and is read as one of 14 levels at
every clock edge. The time from the clock edge to ring 1's next rising boundary, two or three levels on, is the first
stage's quantization error. It is delivered as a pulse that steers a current into a second ring, which quantizes it
the same way. The logic differentiates both phases, cancels the first stage's error in a noise-cancellation filter
and leaves second-order shaped noise. It calibrates ring 2's gains in the background, so the filter follows the
corner, the supply and the temperature.

Every analog and mixed-signal block is transistor-level SPICE on the kit's sg13_lv devices and cap_cmim. Ring 1 is
drawn with the kit's KLayout cells and simulated from its extracted netlist. The logic is synthesisable
SystemVerilog, taken through the kit's stock OpenROAD flow.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - IIN
     - analog in
     - photodiode current into ring 1's diode, positive into the pin
   * - IREF
     - analog
     - 1 uA reference drawn out of the pin
   * - CLK
     - in
     - sample clock, 1 MHz in slow mode and 4 MHz in fast mode
   * - FAST
     - in
     - high selects the fast mode; change it only with RST_N low
   * - RST_N
     - in
     - logic reset, asynchronous and active low; hold it low through start-up, release it between 10 ns after a
       falling CLK edge and a quarter period before the next, and hold IIN at zero for 20 samples after
   * - CODE[15:0]
     - out
     - signed output in ring-1 levels with 10 fractional bits, offset removed, valid from the 23rd falling edge after
       reset
   * - OVR
     - out
     - high while ring 1's advance leaves 2 to 12 levels or a PH1 word has no bit set
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - FAST
     - Clock
     - Full scale
     - Band at OSR 32
   * - slow
     - low
     - 1 MHz
     - +-1 uA
     - 15.6 kHz
   * - fast
     - high
     - 4 MHz
     - +-4 uA
     - 62.5 kHz

The operating range is 1.08 to 1.32 V and -20 to 85 C. The corners are tt (1.2 V, 27 C), slow (ss, wcs
passives, 1.08 V, -20 C) and fast (ff, bcs passives, 1.32 V, 85 C).

Calibration
-----------

After reset the logic finds ring 2's own advance, the dither step, the pulse gain and the pulse's spill into the next
sample. Its loops adapt from the 64th to the 65,504th falling edge after reset, and the pulse gain is final at the
65,521st. The calibration needs a busy input: a held DC input whose advance is an even number of levels gives the
pulse gain nothing to adapt to, and it then stays at its reset value (Design notes, Background calibration).

Specification
-------------

Each figure names its source and the run that made it. Transistor figures come from the schematic with ring 1's
extracted netlist, the model's from the real-number model with parameters from block runs at the same corner and
mismatch sample, and its jitter is an estimate from .noise. Figures are given slow mode / fast mode.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - ring 1 advance at -FS and +FS (levels)
     - 2 to 12
     - 4.24 to 8.43 / 4.29 to 8.59
     - 4.51 to 8.62 / 4.08 to 7.55
     - 3.80 to 7.46 / 3.79 to 7.94
     - extracted, CI runs of commits e030ff8 and f76ac6c
   * - tuning nonlinearity (% of span)
     - 0.1
     - 0.172 / 0.253
     - 0.467 / 0.818
     - 0.206 / 0.633
     - extracted, CI runs of commits e030ff8 and f76ac6c; missed
   * - DC output error at -0.6 of full scale, G1 from ring 1's advance at zero and at that level (% of full scale)
     - 5
     - 1.54 / 0.18
     - 0.56 / 0.34
     - 0.77 / 1.15
     - schematic, CI runs of commits e030ff8 and f76ac6c
   * - tone error (% of full scale)
     - 5
     - 2.08 / 2.05
     - 2.78 / 3.46
     - 4.9975 / 2.63
     - schematic, CI runs of commits e030ff8 and f76ac6c
   * - start-up (us)
     - 20
     - 11.6 / 2.2
     - 5.6 / 2.2
     - 19.6 / 5.7
     - schematic, CI runs of commits e030ff8 and f76ac6c
   * - power, transistors (uW)
     - 15 / 50 at tt
     - 14.97 / 48.88
     - 11.39 / 38.72
     - 20.46 / 61.40
     - schematic, CI runs of commits e030ff8 and f76ac6c
   * - SNDR at OSR 32 (dB)
     - 52
     - 50.31 to 51.72 / 46.97 to 49.15
     - 42.13 to 42.92 / 38.10 to 38.28
     - 49.71 to 50.20 / 40.46 to 41.13
     - model, three mismatch samples each, CI run of commit 34f833b; missed
   * - pulse-gain error after 65,536 samples (%)
     - 1
     - 0.25 to 1.30 / 1.21 to 1.34
     - 0.46 to 2.41 / 0.48 to 2.51
     - 0.68 to 1.47 / 0.99 to 2.66
     - model with the logic, three mismatch samples each, CI run of commit 34f833b; missed in 10 of 18 runs
   * - mean first-stage code, model against transistors (% of full scale)
     - 2
     - 1.17 / 1.90
     - 0.62 / 2.36
     - 2.15 / 2.77
     - model and schematic, signoff sim of commit 320d39b; missed at three of six
   * - logic bench failures, outputs unknown after reset
     - 0, 0
     - 0, 0
     -
     -
     - Icarus, signoff sim of commit 904ad6f
   * - routing violations, worst setup and hold slack (ns)
     - 0, 0, 0
     - 0, 60.25, 0.115
     -
     -
     - stock OpenROAD flow at its slow and fast corners, 5% derate, run of commit f76ac6c's logic

The SNDR rows miss because ring 1's tuning bend gives a second harmonic of -48 to -52 dBc at tt, and because of the
jitter estimate at the slow corner. The stretch rows (SNDR 62 dB, fast-mode power 40 uW) are not met. The DC output
error row holds the logic's offset error at that one level; ring 1's tuning bend over the input range is not in it.

Power
-----

power_slow and power_fast count the transistor circuit, which the channel bench measures at zero input after
start-up. The logic's power comes from the routed design at the typical corner with the activity of the channel
replays at tt, routed logic of commit f76ac6c with the channel replays of the CI run of commit e030ff8.

.. list-table::
   :header-rows: 1

   * - Mode
     - Transistors (uW)
     - Logic (uW)
     - Total (uW)
   * - slow
     - 14.97
     - 61.4
     - 76.4
   * - fast
     - 48.88
     - 242
     - 291

The replays end before the calibration starts, so every register is clocked and the calibration's arithmetic
toggles at every sample. The logic then draws four to five times the transistors' power, and power after the
calibration is final is not measured.

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
     - Source
   * - ring 1 with its cmim loads
     - 8,272
     - drawn, ring1.area_um2 of signoff/ring1.toml
   * - other analog blocks
     - about 5,600
     - estimate: their capacitor and gate area at ring 1's drawn density, not drawn
   * - logic
     - 119,598
     - standard-cell area after the stock flow, run of commit f76ac6c's logic, on a 674 um square die at 29%
       utilisation
   * - whole IP
     - about 133,500
     - sum of the above

Curves
------

.. image:: tuning.png

Ring 1's tuning at tt in both modes, and its residual from a straight line (extracted, CI run of commit e030ff8).

.. image:: spectrum.png

The model's output spectrum at tt in both modes, -1 dBFS tone at a fifth of the band (model, mismatch sample 1, signoff sim of commit 320d39b, made by thirlo/plots.py).

.. image:: convergence.png

The pulse-gain calibration in the model at tt, against the model's own pulse gain (model, mismatch sample 1, signoff sim of commit 320d39b, made by thirlo/plots.py).

.. image:: ring1_layout.png

Ring 1's layout.
