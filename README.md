# Thirlo

Thirlo is a current-input, second-order 1-1 MASH converter built from two ring oscillators, for the photodiode
channel of a wearable optical sensor on IHP SG13G2. The input current and a bias current flow into the diode of the
first ring, whose every stage is starved at both ends by copies of that diode's current, so the ring's phase
integrates the input. All seven stages are read at each sample, giving 14 levels a period. The time from the clock to
the next rising node boundary is the first stage's quantization error, delivered as a pulse that steers a current
into the second ring. The logic differentiates both phases and cancels the first stage's error in a
noise-cancellation filter, leaving second-order shaped noise. A pin selects the slow mode (1 MHz, +-1 uA full scale)
or the fast mode (4 MHz, +-4 uA). Every analog and mixed-signal cell is hand-written transistor-level SPICE on the
kit's sg13_lv devices and cap_cmim, and the logic is synthesisable SystemVerilog.

```
   IREF   FAST                    IIN (photodiode)
    |      |                        |
 +--v------v---+  I_R1     +--------v----+  starve  +-------+ N1[6:0] +---------+ B1[6:0] +----------+
 | bias        |---------->| ring 1 diode|--------->| ring1 |-------->| buffers |-------->| detector |
 | cascoded    |           +-------------+          +-------+         +---------+         +----------+
 | PMOS bank,  |  I_L      +-------------+          +-------+ N2[6:0] +---------+ B2[6:0]      | T[13:0]
 | FAST on the |---------->| ring 2 diode|--------->| ring2 |-------->| buffers |--+           v
 | ref. side   |           +------^------+          +-------+         +---------+  |   +--------------+
 |             |  PMATCH   +------+----------------------+                         |   | errext:      |
 |             |---------->| dac: I_E while PULSE, I_D  |<------- PULSE ----------+---| 14 latch_r,  |
 +-------------+  PCASC    | while DITHER_R, else dump  |                          |   | OR14         |
                           +----------------------------+                          |   +------+-------+
   CLK -> clkbuf -> CLKA pulse (errext, PH2, dither retime), CLKB pulse (second rank)  |          | S[13:0]
                                                                                     v          v
                                  sampler: 14 latch on S (CLKB) -> PH1, 7 latch on B2 (CLKA) -> PH2,
                                           1 latch on DITHER (CLKA) -> DITHER_R
                                                      |
                      logic (rtl/thirlo_logic.sv): decode, differentiate, offset, per-sample Gd, NCF,
                      LFSR, overrange flag -> CODE, OVR, DITHER
```

## Ports

| port | direction | description |
|---|---|---|
| IIN | analog in | photodiode current into ring 1's diode, positive into the pin |
| IREF | analog | 1 uA reference drawn out of the pin |
| CLK | in | 1 MHz (slow mode) or 4 MHz (fast mode) |
| FAST | in | high selects the fast mode; change it only with RST_N low |
| RST_N | in | logic reset; hold it low for at least the start-up time, and hold IIN at zero for 20 samples after it rises; CODE stays 0 until the 23rd falling clock edge after it |
| CODE[15:0] | out | signed output in ring-1 levels with 10 fractional bits, offset removed |
| OVR | out | high while d1 leaves 2 to 12 or a PH1 word has no bit set |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Results

Ring 1 is drawn, and its extracted figures are in doc/layout.rst (Ring 1 layout). Every figure below comes from the
schematic, from the signoff run of signoff/thirlo.toml in one whole CI run (`bash .ci/run` on a clean clone of commit
d2e5f8b with an empty HOME, shared/ beside it), which ended SIGNOFF OPEN for both configurations. This commit differs
from it only in comments, documents and a layout script that draws the same GDS.

The channel bench (benches/channel.sp) runs the whole IP with the logic's own dither: a supply ramp, 4 clock periods
before reset, 20 zero-input samples for the offset, two DC levels of 17 samples at +0.6 and -0.6 of full scale, and 20
samples of a tone at the band edge starting at its trough, 79 clock periods after the first edge. Its measurement takes
G1 and the offset from ring 1's own frequency at the two DC levels, compares the code with G1 times the pin current
through a 15-sample triangular window, and judges the tone at the whole-sample latency by which ring 1's own advance
follows the input. It gives no figure while a first-stage count is not zero, or while ring 2's advance does not fit
the measured pulse and dither within 0.15 level rms. The analysis times are ngspice's elapsed time, with other
runs sharing the machine's eight cores.

| corner | mode | dc_error_pct | tone_error_pct | start_us | power_uw | ring 2 residual | analysis time (min) |
|---|---|---|---|---|---|---|---|
| tt | slow | 1.91 | 2.96 | 9.6 | 15.3 | 0.118 | 77 |
| tt | fast | 0.34 | 3.79 | 2.2 | 50.0 | 0.099 | 72 |
| slow | slow | 2.29 | 1.93 | 11.6 | 11.7 | 0.105 | 82 |
| slow | fast | 3.49 | 3.16 | 2.2 | 39.8 | 0.086 | 75 |
| fast | slow | 1.67 | 2.84 | 9.6 | 20.8 | 0.118 | 66 |
| fast | fast | 2.14 | 2.99 | 2.2 | 62.5 | 0.108 | 63 |

The function, DC and start-up rows are met at every corner in both modes, and power_fast at tt with 0.04 uW to spare
(49.96 uW). power_slow is missed at tt by 0.29 uW (15.29 uW): ring 2's bias leg and PMOS bias diode, four units each so
that ring 2's PMOS gate line follows the dac within a fast-mode sample, cost 0.66 uW more in slow mode than two units
each (design notes, Ring 2's PMOS gate line lagged the dac in fast mode). With two units each, in a copy run by
`signoff sim` at tt, the channel gave 14.63 and 47.81 uW and ring 2 residuals of 0.114 and 0.127; that variant is not
run at the other corners.

The first-stage bench (benches/first_stage.sp) runs bias, ring 1, buffers, detector, errext, sampler and clkbuf over
12 samples of an input ramp from -FS to +FS, and checks every sample against ring 1's own phase.

| corner | mode | bad words | missing pulses | spurious pulses | worst width error | worst level slip | analysis time (min) |
|---|---|---|---|---|---|---|---|
| tt | slow | 0 | 0 | 0 | 0.019 | 0.000 | 13 |
| tt | fast | 0 | 0 | 0 | 0.163 | 0.087 | 16 |
| slow | slow | 0 | 0 | 0 | 0.078 | 0.000 | 14 |
| slow | fast | 0 | 0 | 0 | 0.258 | 0.200 | 16 |
| fast | slow | 0 | 0 | 0 | 0.035 | 0.000 | 11 |
| fast | fast | 0 | 0 | 0 | 0.107 | 0.121 | 12 |

Supply power of the first stage's blocks at tt (first-stage bench, uW); the bias block's supply carries ring 1's diode
current:

| mode | bias | ring1 | buffer | detector | errext | clock | sampler |
|---|---|---|---|---|---|---|---|
| slow | 6.44 | 3.84 | 0.50 | 0.34 | 0.06 | 0.23 | 0.08 |
| fast | 21.66 | 13.48 | 0.71 | 0.76 | 0.22 | 0.90 | 0.33 |

Ring 2 and the dac under known pulses and dither (benches/ring2.sp):

| corner | mode | a2 | pulse gain | g_d | rho | fit residual | width spread | advance min, max |
|---|---|---|---|---|---|---|---|---|
| tt | slow | 3.13 | 5.38 | 1.99 | 2.71 | 0.057 | 0.089 | 3.42, 7.57 |
| tt | fast | 3.00 | 4.03 | 1.54 | 2.62 | 0.062 | 0.001 | 3.33, 6.59 |
| slow | slow | 3.14 | 4.61 | 1.65 | 2.80 | 0.048 | 0.066 | 3.21, 6.76 |
| slow | fast | 2.73 | 2.99 | 1.16 | 2.58 | 0.057 | 0.026 | 2.92, 5.39 |
| fast | slow | 2.92 | 5.19 | 1.98 | 2.62 | 0.042 | 0.108 | 3.27, 7.42 |
| fast | fast | 2.74 | 4.50 | 1.63 | 2.76 | 0.075 | 0.004 | 3.13, 6.63 |

The logic holds a2 = 3.07, g_d = 1.68 and rho = 2.73 for both modes until the dither correlator is built.

Ring 1 tuning (bench tuning), slow mode / fast mode, with the spread of its 14 interval widths in levels:

| corner | advance at -FS | advance at +FS | advance at zero | tuning nonlinearity (% of span) | curvature eps | interval width spread |
|---|---|---|---|---|---|---|
| tt | 4.88 / 4.92 | 9.67 / 9.87 | 7.26 / 7.40 | 0.148 / 0.140 | +0.015 / -0.012 | 0.157 / 0.155 |
| slow | 5.03 / 4.60 | 9.65 / 8.57 | 7.38 / 6.63 | 0.415 / 0.721 | -0.039 / -0.064 | 0.152 / 0.111 |
| fast | 4.53 / 4.50 | 8.87 / 9.38 | 6.69 / 6.89 | 0.178 / 0.625 | +0.017 / +0.065 | 0.154 / 0.130 |

The tuning nonlinearity misses the specification's 0.1% at every corner. Its bend follows the supply against
the switches' gate voltages and changes sign between the corners (design notes, Tuning nonlinearity above the
specification's limit). doc/tuning.png shows the tuning curves at tt; `make plots` (thirlo/plots.py) makes it from
the runs of the last signoff run.

A change of FAST with the logic in reset (`make fast-change`, benches/fast_change.sp, at tt on the schematic of commit
51489f8, before the later changes to ring 1, ring 2 and the dac) took the rings to their new speed within 5% in these times:

| change | ring 1 (us) | ring 2 (us) |
|---|---|---|
| slow to fast | 1.02 | 1.01 |
| fast to slow | 0.92 | 1.79 |

The bias bank's saturation margins at every locked and crossed corner are in doc/bias.rst (Bias bank), and the
blocks' runs at the crossed corners in doc/crossed_corners.rst. `make mismatch` runs the tuning and first-stage
benches with three fixed seeds of the kit's mismatch models at every corner and the channel with three at tt, and
writes doc/mismatch.rst; it has not been run yet.

## Running it

The project needs these tools on the PATH: `signoff` (the project's sign-off command), ngspice 45, KLayout 0.30, Icarus Verilog
13 (iverilog and vvp), GNU make and patch, and Python 3.11. The IHP SG13G2 kit must lie under
`$PDK_ROOT` (default /opt/pdk). Python packages are pinned in requirements.txt.

The main job, the whole channel at the typical corner in both modes:

    python3 -m pip install -r requirements.txt && make channel

The tests that CI runs (the pytest suite, then `signoff run` on every configuration in signoff/):

    make check

`signoff` prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is on the pending list, signoff/pending, which .ci/run prints. make check runs the two configurations side by
side, signoff/ring1.toml at low priority. On this 8-core machine the whole of CI took 113 minutes for commit d2e5f8b,
with other runs sharing the machine for its first 45 minutes: 93 minutes of signoff/thirlo.toml's specification runs,
most of them the six channel runs of 79 clock periods each (63 to 82 minutes each at chgtol = 1e-18), then 19 minutes
for the planted fault's six tuning runs. signoff/ring1.toml ran beside it and ended within that time. That is far
more than the 75 minutes aimed at, and a channel run is more than the 30 CPU-minutes
budgeted; the design notes (Channel run time) say what was tried.

Single benches at tt: `make channel`, `make first-stage`, `make ring2`, `make tuning` and `make fast-change`. `make
crossed` runs the benches at the crossed corners and `make mismatch` the fixed-seed mismatch runs. `make layout` draws
ring 1 (build/gds/ring1.gds), and `signoff run signoff/ring1.toml` judges it.

## Contents

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a block; detector, errext, sampler and thirlo are parents included by the benches |
| benches | the ngspice decks tuning, first_stage, ring2, channel, fast_change and bias (the last two with no row), and the solver settings they share (solver.inc) |
| rtl, tb | the logic, its logging wrapper, the replay bench that runs it on a channel run's words, and its unit bench |
| thirlo | Python measurement code (numpy, scipy) run after each bench |
| tests | pytest; tests/cases for own inputs, tests/faults for deliberate-bug patches |
| signoff | thirlo.toml, ring1.toml, the copied limits, pending |
| layout | the KLayout scripts that draw ring 1 and its picture |
| doc | design review table, design notes, ring 1 layout, bias bank margins, crossed corners, tuning and layout plots |
