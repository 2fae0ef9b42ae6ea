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
3226e47 with an empty HOME, shared/ beside it), which ended SIGNOFF OPEN for both configurations. This commit differs
from it only in documents, the pending reasons, the cost table's column name and an unused measurement function taken
out. Analysis times are ngspice's own (`rusage all`), with the machine's eight cores busy; the cost of every run is
under Running it.

The channel bench (benches/channel.sp) runs the whole IP with the logic's own dither: a supply ramp, 4 clock periods
before reset, the 20 zero-input samples of the logic's offset window, 5 samples at -0.6 of full scale, and a band-edge
tone of amplitude 0.89 of full scale rising from that level at its steepest, 37 clock periods after the first edge.
Its measurement takes G1 from ring 1's own advance at zero input and at the level. It checks that the code is the
logic's d1 plus the step of its e1 estimate less one offset, and takes the first stage's and the e1 estimate's states
off exactly at the ends of every mean, so dc_error_pct is the logic's offset error against ring 1's own advance and
tone_error_pct judges every tone sample without a window (design notes, Channel run time). The noise-cancellation
filter is judged by leakage, the first-stage error that reaches the code (about 0 with the filter, 1 without it, 2
inverted), with its standard error in brackets. Power is taken at zero input after start-up. The bench gives no
figure while a first-stage count is not zero, or while ring 2's advance does not fit the measured pulse and dither
within 0.15 level rms.

| corner | mode | dc_error_pct | tone_error_pct | start_us | power_uw | ring 2 residual | leakage | analysis time (s) |
|---|---|---|---|---|---|---|---|---|
| tt | slow | 0.69 | 3.92 | 7.6 | 15.58 | 0.093 | +0.00 (0.15) | 2401 |
| tt | fast | 0.81 | 3.92 | 2.2 | 50.80 | 0.102 | +0.09 (0.05) | 2378 |
| slow | slow | 0.84 | 3.80 | 5.6 | 11.88 | 0.110 | +0.05 (0.13) | 2650 |
| slow | fast | 1.86 | 1.44 | 2.2 | 40.60 | 0.085 | +0.11 (0.19) | 2486 |
| fast | slow | 0.08 | 3.36 | 9.6 | 21.23 | 0.115 | -0.31 (0.14) | 2133 |
| fast | fast | 0.48 | 1.98 | 2.2 | 64.04 | 0.121 | -0.20 (0.09) | 2105 |

The function, DC and start-up rows are met at every corner in both modes. Both power rows are missed at tt: 15.58 uW
in slow mode and 50.80 uW in fast mode. The 79-period bench of commit d2e5f8b took power over its two levels and a
tone from the trough, whose mean input was negative, and gave 15.29 and 49.96 uW; at zero input the rings run faster.
Ring 2's bias leg and PMOS bias diode, four units each so that ring 2's PMOS gate line follows the dac within a
fast-mode sample, cost 0.66 uW more in slow mode than two units each (design notes, Ring 2's PMOS gate line lagged the
dac in fast mode). ncf_leakage is met everywhere except at the fast corner in slow mode (-0.31 against 0.29); the logic's fixed
rho g_d of 4.58 stands against ring 2's pulse gains of 2.99 to 5.38 until the dither correlator is built.

The first-stage bench (benches/first_stage.sp) runs bias, ring 1, buffers, detector, errext, sampler and clkbuf, and
checks every sample against ring 1's own phase. In slow mode it counts 4 samples from 5.5 us, 2 at -FS and 2 after a
step to +FS. In fast mode it counts 16 samples at -0.6375 of full scale, where CLKA comes within 0.1 level of each of
ring 1's 14 boundaries at the fast corner, then 2 after a step to +FS (design notes, Boundary samples). The width
deviation is the largest departure of a pulse's width error from the record's mean width error, which the row
first_stage_width holds within 0.12 level.

| corner | mode | samples | bad words | missing pulses | spurious pulses | worst width error | width deviation | worst level slip | boundaries reached | analysis time (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | slow | 4 | 0 | 0 | 0 | 0.022 | 0.021 | 0.108 | 2 | 379 |
| tt | fast | 18 | 0 | 0 | 0 | 0.173 | 0.066 | 0.231 | 3 | 985 |
| slow | slow | 4 | 0 | 0 | 0 | 0.084 | 0.027 | 0.000 | 1 | 483 |
| slow | fast | 18 | 0 | 0 | 0 | 0.274 | 0.079 | 0.316 | 3 | 1090 |
| fast | slow | 4 | 0 | 0 | 0 | 0.024 | 0.013 | 0.000 | 2 | 340 |
| fast | fast | 18 | 0 | 0 | 0 | 0.112 | 0.050 | 0.203 | 14 | 941 |

Supply power of the first stage's blocks at tt (uW), from the 12-sample first-stage bench of commit d2e5f8b, which
gave them; the bench no longer measures them. The bias block's supply carries ring 1's diode current:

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

Ring 1 tuning (bench tuning), slow mode / fast mode, with the product's buffer on every node, each loaded by the
detector gates' inputs that it drives, and the spread of its 14 interval widths in levels:

| corner | advance at -FS | advance at +FS | advance at zero | tuning nonlinearity (% of span) | curvature eps | interval width spread | analysis time (s) |
|---|---|---|---|---|---|---|---|
| tt | 4.61 / 4.65 | 9.16 / 9.34 | 6.87 / 7.01 | 0.154 / 0.159 | +0.016 / -0.014 | 0.121 / 0.116 | 135 / 139 |
| slow | 4.83 / 4.41 | 9.27 / 8.20 | 7.08 / 6.35 | 0.423 / 0.737 | -0.040 / -0.065 | 0.120 / 0.078 | 130 / 134 |
| fast | 4.23 / 4.19 | 8.28 / 8.75 | 6.24 / 6.42 | 0.174 / 0.627 | +0.016 / +0.065 | 0.115 / 0.088 | 125 / 123 |

With a 2 fF load on each node in place of the buffers (CI run of commit d2e5f8b) the advances were 4% to 7% higher and
the nonlinearity 0.148 / 0.140, 0.415 / 0.721 and 0.178 / 0.625% at tt, the slow and the fast corner (design notes,
Tuning bench load). The tuning nonlinearity misses the specification's 0.1% at every corner. Its bend follows the
supply against the switches' gate voltages and changes sign between the corners (design notes, Tuning nonlinearity
above the specification's limit). doc/tuning.png shows the tuning curves at tt; `make plots` (thirlo/plots.py) makes
it from the runs of the last signoff run.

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
side, signoff/ring1.toml at low priority, and .ci/run prints make check's elapsed and CPU time.

On this 8-core machine the whole of CI (`bash .ci/run` on a clean clone of commit 3226e47, empty HOME, nothing else
running) took 51 minutes, of which make check took 3,043 s elapsed and 21,871 s (365 minutes) of CPU. The
specification runs of signoff/thirlo.toml took 2,780 s and its planted fault's six tuning runs 247 s after them.
signoff/ring1.toml ran beside it and ended within that time. The commit d2e5f8b before the benches were cut took 113
minutes. Each run's analysis time and transient timepoints, from ngspice's `rusage all` in that run (`make costs`
prints them for the last signoff run), in seconds / timepoints:

| bench | record | tt, slow | tt, fast | slow, slow | slow, fast | fast, slow | fast, fast | budget (s) |
|---|---|---|---|---|---|---|---|---|
| channel | 37 clock periods | 2401 / 67,070 | 2378 / 66,199 | 2650 / 71,400 | 2486 / 66,901 | 2133 / 60,825 | 2105 / 60,158 | 1800 |
| first_stage | 4 (slow mode) or 18 (fast mode) samples | 379 / 12,703 | 985 / 31,732 | 483 / 14,503 | 1090 / 32,156 | 340 / 11,384 | 941 / 29,211 | 360 |
| tuning | 9 levels of 1.35 to 1.5 periods | 135 / 22,802 | 139 / 23,726 | 130 / 22,359 | 134 / 22,901 | 125 / 21,388 | 123 / 21,634 | 120 |
| ring2 | known pulses and dither | 143 / 24,730 | 142 / 23,387 | 151 / 25,587 | 139 / 24,489 | 136 / 23,844 | 129 / 22,523 | 240 |
| tuning, planted fault | as tuning | 240 / 42,049 | 244 / 42,538 | 236 / 39,649 | 214 / 37,849 | 222 / 38,668 | 215 / 37,948 | |
| tuning, extracted ring 1 | as tuning | 2416 / 20,981 | 2420 / 22,069 | 2411 / 20,752 | 2416 / 21,208 | 2393 / 19,862 | 1277 / 19,726 | |

ngspice's analysis time is elapsed time. Every run of signoff/thirlo.toml had a core of its own, so there it is the
run's CPU time; the extracted ring's runs at low priority waited for cores, and their timepoints, fewer than the
schematic's, give their cost. The ring 2 bench is the only one within its budget. The channel's supply ramp, 4 periods
before reset and the logic's 20-sample offset window alone take 1,300 to 1,550 s, the fast-mode first-stage runs
spend about 16,000 timepoints on their boundary samples, and the tuning runs are 3 to 19 s over; the design notes
(Channel run time, Shortened first-stage bench, Tuning bench run time) say what was tried.

Single benches at tt: `make channel`, `make first-stage`, `make ring2`, `make tuning` and `make fast-change`. `make
crossed` runs the benches at the crossed corners and `make mismatch` the fixed-seed mismatch runs. `make layout` draws
ring 1 (build/gds/ring1.gds), and `signoff run signoff/ring1.toml` judges it.

## Contents

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a block; detector, errext, sampler and thirlo are parents included by the benches |
| benches | the ngspice decks tuning, first_stage, ring2, channel, fast_change and bias (the last two with no row), and the solver settings they share (solver.inc) |
| rtl, tb | the logic, its logging wrapper, the replay bench that runs it on a channel run's words, and its unit bench |
| thirlo | Python measurement code (numpy, scipy) run after each bench, the tuning plot and the cost table of a signoff run |
| tests | pytest; tests/cases for own inputs, tests/faults for deliberate-bug patches |
| signoff | thirlo.toml, ring1.toml, the copied limits, pending |
| layout | the KLayout scripts that draw ring 1 and its picture |
| doc | design review table, design notes, ring 1 layout, bias bank margins, crossed corners, tuning and layout plots |
