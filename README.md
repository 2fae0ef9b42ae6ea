# Thirlo

Thirlo is a current-input, second-order 1-1 MASH converter built from two ring oscillators, for the photodiode
channel of a wearable optical sensor on IHP SG13G2. The input current and a bias current flow into the diode of the
first ring, whose every stage is starved at both ends by copies of that diode's current, so the ring's phase
integrates the input. All seven stages are read at each sample, giving 14 levels a period. The time from the clock to
the next rising node boundary is the first stage's quantization error, delivered as a pulse that steers a current
into the second ring. The logic differentiates both phases and cancels the first stage's error in a
noise-cancellation filter, leaving second-order shaped noise. A pin selects the slow mode (1 MHz, +-1 uA full scale)
or the fast mode (4 MHz, +-4 uA). Every analog and mixed-signal cell is hand-written transistor-level SPICE on the
kit's sg13_lv devices and cap_cmim, and the logic is synthesisable SystemVerilog. The datasheet is doc/datasheet.rst.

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
                      background calibration, LFSR, overrange flag -> CODE, OVR, DITHER
```

## Ports

| port | direction | description |
|---|---|---|
| IIN | analog in | photodiode current into ring 1's diode, positive into the pin |
| IREF | analog | 1 uA reference drawn out of the pin |
| CLK | in | 1 MHz (slow mode) or 4 MHz (fast mode) |
| FAST | in | high selects the fast mode; change it only with RST_N low |
| RST_N | in | logic reset; hold it low for at least the start-up time, release it between 10 ns after a falling clock edge and a quarter period before the next, and hold IIN at zero for 20 samples after it rises; CODE stays 0 until the 23rd falling clock edge after it, and the calibrated pulse gain is final at the 65,521st |
| CODE[15:0] | out | signed output in ring-1 levels with 10 fractional bits, offset removed |
| OVR | out | high while d1 leaves 2 to 12 or a PH1 word has no bit set |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Results

Ring 1 is drawn (doc/layout.rst, Ring 1 layout; ring1.area_um2 is 8272 um2), and every bench of
signoff/thirlo.toml simulates its extracted netlist with the other blocks' schematics. The figures below come from
`signoff sim` runs of the decks and cells of commit e030ff8 with the machine's cores shared: the channel at each
corner, and the first-stage, tuning and ring 2 benches from the nominal runs that `make mismatch` makes beside its
samples. The whole CI runs of commits e030ff8, f76ac6c and 34f833b (Running it) gave the same figures; the cells and
decks of these benches are unchanged since e030ff8, and the logic's calibration starts after a channel run's last
sample.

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

| corner | mode | dc_error_pct | tone_error_pct | start_us | power_uw | ring 2 residual | leakage |
|---|---|---|---|---|---|---|---|
| tt | slow | 1.54 | 2.08 | 11.6 | 14.97 | 0.110 | +0.06 (0.12) |
| tt | fast | 0.18 | 2.05 | 2.2 | 48.88 | 0.109 | +0.06 (0.10) |
| slow | slow | 0.56 | 2.78 | 5.6 | 11.39 | 0.090 | -0.01 (0.11) |
| slow | fast | 0.34 | 3.46 | 2.2 | 38.72 | 0.096 | +0.52 (0.11) |
| fast | slow | 0.77 | 4.9975 | 19.6 | 20.46 | 0.122 | +0.05 (0.16) |
| fast | fast | 1.15 | 2.63 | 5.7 | 61.40 | 0.142 | -0.10 (0.08) |

The function, DC and start-up rows are met at every corner in both modes, and both power rows at tt. Three figures lie close to
their limits. Slow-mode power is 0.03 uW under the specification's 15 uW. At the fast corner in slow mode the tone
error is 0.0025% of full scale under its 5%, and start-up 0.4 us under its 20 us; there ring 1 runs in order from
1.6 us and ring 2 from 4.8 us, and the start-up figure is where the four-sample mean of ring 2's own advance, whose
fit residual is 0.12 level rms, last strays 5% from the median of the record's end (design notes, Ring 1's extracted
netlist in the benches). ncf_leakage is met except at the slow corner in fast mode, +0.52 against 0.29, where ring
2's pulse gain is 3.05 against the logic's reset value of 4.58, because the channel's 37 clock periods end before
the logic's calibration starts at falling edge 64.

The first-stage bench (benches/first_stage.sp) runs bias, ring 1, buffers, detector, errext, sampler and clkbuf, and
checks every sample against ring 1's own phase. In slow mode it counts 4 samples from 5.5 us, 2 at -FS and 2 after a
step to +FS. In fast mode it counts 16 samples at -0.3985 of full scale, where CLKA comes within 0.1 level of each of
ring 1's 14 boundaries at the fast corner, then 2 after a step to +FS (design notes, Boundary samples). The width
deviation is the largest departure of a pulse's width error from the record's mean width error, which the row
first_stage_width holds within 0.12 level.

| corner | mode | samples | bad words | missing pulses | spurious pulses | worst width error | width deviation | worst level slip | boundaries reached |
|---|---|---|---|---|---|---|---|---|---|
| tt | slow | 4 | 0 | 0 | 0 | 0.015 | 0.017 | 0.169 | 0 |
| tt | fast | 18 | 0 | 0 | 0 | 0.164 | 0.055 | 0.271 | 1 |
| slow | slow | 4 | 0 | 0 | 0 | 0.078 | 0.027 | 0.000 | 1 |
| slow | fast | 18 | 0 | 0 | 0 | 0.259 | 0.064 | 0.287 | 3 |
| fast | slow | 4 | 0 | 0 | 0 | 0.028 | 0.013 | 0.000 | 0 |
| fast | fast | 18 | 0 | 0 | 0 | 0.101 | 0.041 | 0.031 | 14 |

Supply power of the first stage's blocks at tt (uW), from the 12-sample first-stage bench of commit d2e5f8b, which
gave them; the bench no longer measures them. The bias block's supply carries ring 1's diode current:

| mode | bias | ring1 | buffer | detector | errext | clock | sampler |
|---|---|---|---|---|---|---|---|
| slow | 6.44 | 3.84 | 0.50 | 0.34 | 0.06 | 0.23 | 0.08 |
| fast | 21.66 | 13.48 | 0.71 | 0.76 | 0.22 | 0.90 | 0.33 |

Ring 2 and the dac under known pulses and dither (benches/ring2.sp):

| corner | mode | a2 | pulse gain | g_d | rho | fit residual | width spread | advance min, max |
|---|---|---|---|---|---|---|---|---|
| tt | slow | 3.13 | 5.34 | 1.98 | 2.69 | 0.067 | 0.091 | 3.44, 7.58 |
| tt | fast | 3.00 | 4.00 | 1.51 | 2.65 | 0.087 | 0.000 | 3.32, 6.59 |
| slow | slow | 3.14 | 4.61 | 1.64 | 2.81 | 0.064 | 0.067 | 3.21, 6.77 |
| slow | fast | 2.73 | 3.01 | 1.15 | 2.62 | 0.078 | 0.024 | 2.92, 5.47 |
| fast | slow | 2.92 | 5.22 | 1.97 | 2.66 | 0.058 | 0.111 | 3.27, 7.49 |
| fast | fast | 2.74 | 4.48 | 1.61 | 2.79 | 0.098 | 0.005 | 3.16, 6.67 |

The logic starts from a2 = 3.07, g_d = 1.68 and a pulse gain of 4.58 in both modes and calibrates all three, with
the pulse's spill, in the background (Model and logic).

Ring 1 tuning (bench tuning), slow mode / fast mode, with the product's buffer on every node, each loaded by the
detector gates' inputs that it drives, and the spread of its 14 interval widths in levels:

| corner | advance at -FS | advance at +FS | advance at zero | tuning nonlinearity (% of span) | curvature eps | interval width spread |
|---|---|---|---|---|---|---|
| tt | 4.24 / 4.29 | 8.43 / 8.59 | 6.32 / 6.46 | 0.172 / 0.253 | +0.018 / -0.023 | 0.132 / 0.116 |
| slow | 4.51 / 4.08 | 8.62 / 7.55 | 6.59 / 5.86 | 0.467 / 0.818 | -0.044 / -0.072 | 0.125 / 0.079 |
| fast | 3.80 / 3.79 | 7.46 / 7.94 | 5.61 / 5.82 | 0.206 / 0.633 | +0.019 / +0.065 | 0.136 / 0.093 |

On the schematic with the same load the nonlinearity was 0.154 / 0.159, 0.423 / 0.737 and 0.174 / 0.627% at tt,
the slow and the fast corner (CI run of commit 3226e47), and with 2 fF on each node in place of the buffers 0.148 /
0.140, 0.415 / 0.721 and 0.178 / 0.625% (CI run of commit d2e5f8b, design notes,
Tuning bench load). The tuning nonlinearity misses the specification's 0.1% at every corner. Its bend follows the
supply against the switches' gate voltages and changes sign between the corners (design notes, Tuning nonlinearity
above the specification's limit). doc/tuning.png shows the tuning curves at tt; `make plots` (thirlo/plots.py) makes
it from the runs of the last signoff run.

A change of FAST with the logic in reset (`make fast-change`, benches/fast_change.sp, at tt with ring 1 extracted,
`signoff sim` of the deck of commit e030ff8) took the rings to within 5% of their new speed in these times:

| change | ring 1 (us) | ring 2 (us) |
|---|---|---|
| slow to fast | 0.98 | 3.08 |
| fast to slow | 0.93 | 1.15 |

The bias bank's saturation margins at every locked and crossed corner are in doc/bias.rst (Bias bank), and the
blocks' runs at the crossed corners in doc/crossed_corners.rst. `make mismatch` runs the tuning, first-stage and
ring 2 benches with three fixed seeds of the kit's mismatch models at every corner in both modes and the channel with
three at tt, and writes doc/mismatch.rst, made from the runs of commit e030ff8. Every first-stage sample is clean. Seed 2 of the
channel gave no figure, because ring 2's fit residual exceeded 0.15 level rms, and seed 3 missed ncf_leakage in fast
mode by 0.002 (design notes, Mismatch runs).

### Model and logic

The real-number model (model/, one SystemVerilog file a block) runs the logic itself. The model bench
(thirlo/model.py) simulates ring 1's tuning and interval widths, ring 2 with the dac under known pulses and dither,
the error chain and `.noise` of each ring at the corner and mismatch sample that signoff sets, then runs the model
with a -1 dBFS tone at a fifth of the band for 65,536 samples of calibration and a record of 16,384. Its jitter is an
estimate from `.noise` (design notes, Real-number model). Figures from the CI run of commit 34f833b, three mismatch
samples a corner and mode, slow mode / fast mode; a second `signoff sim` of its tt runs gave the same:

| corner | sndr_db | gd_error_pct | ring 2's pulse gain G2 | ring 1 jitter estimate (level a sample) |
|---|---|---|---|---|
| tt | 50.31 to 51.72 / 46.97 to 49.15 | 0.25, 0.33, 1.30 / 1.21, 1.33, 1.34 | 5.06 to 5.88 / 3.83 to 4.16 | 0.0085 / 0.0115 |
| slow | 42.13 to 42.92 / 38.10 to 38.28 | 0.46, 1.07, 2.41 / 0.48, 0.76, 2.51 | 4.23 to 4.41 / 3.02 to 3.08 | 0.021 / 0.022 |
| fast | 49.71 to 50.20 / 40.46 to 41.13 | 0.68, 0.90, 1.47 / 0.99, 1.25, 2.66 | 5.00 to 5.62 / 4.36 to 4.42 | 0.0071 / 0.0088 |

Neither row is met. With ring 2's own gains in the logic the model still gives 47 to 52 dB at tt, because ring 1's
tuning bend makes a second harmonic of -48 to -52 dBc, and at the slow corner the jitter estimate takes most of the
rest (design notes, Ring 1's tuning bend in the model). The logic calibrates the pulse gain in the background from
reset values 22% to 52% away, to within 0.25% to 2.66% (doc/convergence.png); 10 of the 18 runs end more than 1%
off, and at a held DC input of an even advance the pulse gain does not adapt at all (design notes, Background
calibration; design review, F1 and F2).

The agreement bench compares the model's mean first-stage code with ring 1, its detector, errext and sampler at
-0.6, 0 and +0.6 of full scale (code_error_pct, the largest of the three, % of full scale). In `signoff sim` runs of commit 320d39b and in the CI run
of commit f76ac6c it gave 1.17 /
1.90 at tt, 0.62 / 2.36 at the slow corner and 2.15 / 2.77 at the fast corner (slow mode / fast mode), so the row
model_agreement misses at three of the six. Each transistor input counts one sample, whose pulse-width deviation of
0.04 to 0.06 level is up to 2.8% of full scale; counting more costs more than the bench's budget, which it already
exceeds (420 to 637 s of analysis in the CI run, against 300).

The error-chain bench runs ring 1, its buffers, the detector, errext and clkbuf over three clock edges from a set
state, and measures each pulse's width against ring 1's own phase as the model bench does. The row
error_chain_parity holds the odd levels' mean width error less the even levels' within 0.12 level. The planted
errext fault, odd levels reset one window early, reads 0.78 to 0.87 there and takes the model at tt in slow mode from
50.42 dB and 0.38% to 14.62 dB and 76.7% (design notes, Error chain row).

| corner | mode | advance an edge | width error, even | width error, odd | parity error |
|---|---|---|---|---|---|
| tt | slow | 5.198 | 0.0038 | 0.0038 | 0.000028 |
| tt | fast | 5.327 | 0.1218 | 0.1228 | 0.0010 |
| slow | slow | 5.409 | 0.0575 | 0.0562 | 0.0013 |
| slow | fast | 4.815 | 0.2114 | 0.2080 | 0.0033 |
| fast | slow | 4.617 | -0.0159 | -0.0166 | 0.00066 |
| fast | fast | 4.823 | 0.0720 | 0.0728 | 0.00086 |

These are `signoff sim` runs of commit 980fef0, whose error-chain deck and measurement this commit keeps.

The logic bench (tb/logic_bench.sv, Icarus) checks the decoders, differentiators, filter, offset, LFSR and overrange
flag against known answers, runs the logic in a closed loop with a behavioural stand-in for the IP through its
calibration, and checks that every output is known after reset. It found no failure and no unknown output
(`signoff sim` of commit 904ad6f, about 25 CPU-seconds); the planted decoder fault gives 19 failures.

The logic goes through the kit's stock OpenROAD flow (flow/run.sh, bench flow, slow and fast corners, 5% derate). On
commit f76ac6c's logic it routed with no violation, worst setup slack 60.25 ns (RST_N recovery) and worst hold slack
0.115 ns, with two nets over the antenna rule after detailed routing. It holds 363 flip-flops and 119,598 um2 of cells
on a 674 um square die at 29% utilisation, and the run took 28 minutes on one core, 19 of them in detailed routing,
against the 10 CPU-minutes budgeted.

The logic's power at tt, from the routed design with the activity of the channel replays of the CI run of commit
e030ff8 (`make flow-power`), is far above the transistors'. The power rows count the transistor circuit alone.

| mode | transistors (uW) | logic (uW) | logic registers | logic arithmetic | logic clock tree | total (uW) |
|---|---|---|---|---|---|---|
| slow | 14.97 | 61.4 | 24.3 | 25.8 | 11.3 | 76.4 |
| fast | 48.88 | 242 | 96.5 | 101 | 44.9 | 291 |

The replays cover the 37 clock periods of a channel run, before the calibration starts, so every register is
clocked and the calibration's arithmetic follows the words; the figures after calibration are not measured (design
notes, Logic power).

## Running it

The project needs these tools on the PATH: `signoff` (the project's sign-off command), ngspice 45, KLayout 0.30, Icarus Verilog
13 (iverilog and vvp), Yosys with read_slang, OpenROAD, GNU make and patch, and Python 3.11. OpenROAD-flow-scripts must
lie under `$FLOW_HOME` (default /opt/orfs/flow) and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk). Python
packages are pinned in requirements.txt.

The main job, the whole channel at the typical corner in both modes:

    python3 -m pip install -r requirements.txt && make channel

The tests that CI runs (the pytest suite, then `signoff run` on every configuration in signoff/):

    make check

`signoff` prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is on the pending list, signoff/pending, which .ci/run prints. make check runs the two configurations side by
side, signoff/ring1.toml at low priority, and .ci/run prints make check's elapsed and CPU time.

On this 8-core machine the whole of CI (`bash .ci/run` on a clean clone of commit 34f833b, empty HOME, shared/
beside it, nothing else running) took 59 minutes and exited 0, with SIGNOFF OPEN for both configurations. make check
took 3,520 s elapsed and 23,184 s (386 minutes) of CPU, and pytest gave 239 passed. The specification runs of
signoff/thirlo.toml took 3,209 s and its three planted faults 256 s after them; signoff/ring1.toml ran beside it at
low priority (drc, lvs, pex and its planted layout fault passed) and ended within that time. The flow bench's single
run started 32 minutes in and took 22 minutes, and it ended last. The CI run of commit f76ac6c, with two other jobs on
the machine, took 81 minutes. Every transistor figure of both runs equals the CI run of commit e030ff8 given above to
the digits shown, and the run of 34f833b gave the same timepoints as the table below with 1,478 to 1,811 s for a
channel run. Each run's analysis time and transient timepoints, from ngspice's `rusage all` in the run of commit
f76ac6c (`make costs` prints them for the last signoff run), in seconds /
timepoints; the model and agreement rows give the sum over their block decks, three mismatch samples for the model:

| bench | record | tt, slow | tt, fast | slow, slow | slow, fast | fast, slow | fast, fast | budget (s) |
|---|---|---|---|---|---|---|---|---|
| channel | 37 clock periods | 2204 / 66,832 | 2096 / 64,634 | 2425 / 70,040 | 2305 / 66,732 | 1948 / 60,077 | 1906 / 58,718 | 1800 |
| first_stage | 4 (slow mode) or 18 (fast mode) samples | 416 / 13,580 | 959 / 32,161 | 478 / 14,944 | 1072 / 33,344 | 363 / 12,230 | 874 / 29,753 | 360 |
| tuning | 9 levels of 1.35 to 1.5 periods | 112 / 20,981 | 111 / 22,069 | 127 / 20,752 | 111 / 21,208 | 106 / 19,862 | 109 / 19,726 | 120 |
| ring2 | known pulses and dither | 125 / 24,721 | 117 / 23,465 | 131 / 25,622 | 125 / 24,582 | 119 / 23,835 | 112 / 22,542 | 240 |
| error_chain | 3 clock edges at zero input | 77 / 4,254 | 63 / 3,796 | 78 / 4,438 | 71 / 3,976 | 69 / 3,925 | 66 / 3,632 | 90 |
| model | four block decks, then Icarus | 270 to 277 | 261 to 265 | 270 to 304 | 276 to 290 | 252 to 284 | 237 to 244 | 300 |
| agreement | tuning deck and three dc first-stage decks | 470 | 528 | 564 | 637 | 420 | 493 | 300 |
| ring2, planted fault | as ring2 | 142 / 29,440 | 126 / 26,254 | 148 / 31,317 | 125 / 27,655 | 119 / 27,449 | 107 / 24,747 | |
| error_chain, planted fault | as error_chain | 71 / 4,226 | 64 / 3,824 | 78 / 4,488 | 69 / 3,976 | 69 / 3,952 | 63 / 3,687 | |
| tuning, signoff/ring1.toml | as tuning | 3471 / 20,981 | 3472 / 22,069 | 3480 / 20,752 | 3481 / 21,208 | 3458 / 19,862 | 2820 / 19,726 | |

ngspice's analysis time is elapsed time, and signoff ran up to eight runs of signoff/thirlo.toml at once beside
signoff/ring1.toml's, so it is close to each run's CPU time there. signoff/ring1.toml's runs, at low priority, waited
for cores; they simulate the same netlist as signoff/thirlo.toml's tuning runs, with the same timepoints. The ring 2
and error-chain benches are within their budgets, five of the six tuning runs and 17 of the 18 model runs are, and
the agreement runs are not. The channel's supply ramp, 4 periods before reset and the logic's 20-sample offset window
alone take 1,300 to 1,550 s, the fast-mode first-stage runs spend about 16,000 timepoints on their boundary samples,
and the agreement bench's three dc first-stage runs settle 0.7 to 1.25 us each; the design notes (Channel run time,
Shortened first-stage bench, Tuning bench run time, Agreement bench) say what was tried.

Single benches at tt: `make channel`, `make first-stage`, `make ring2`, `make tuning` and `make fast-change`. `make
logic-bench` runs the logic bench, `make flow` the stock flow into build/flow, and `make flow-power` then records the
logic's power from the last signoff run's channel replays. `python3 -m thirlo.plots model SLOW GAIN FAST GAIN` draws
doc/spectrum.png and doc/convergence.png from two model runs' folders and their pulse gains. `make
crossed` runs the benches at the crossed corners and `make mismatch` the fixed-seed mismatch runs. `make layout` draws
ring 1 (build/gds/ring1.gds), and `signoff run signoff/ring1.toml` judges it.

## Contents

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a block; detector, errext, sampler and thirlo are parents included by the benches |
| benches | the ngspice decks tuning, first_stage, ring2, error_chain, channel, fast_change and bias (the last two with no row), the block decks that the model and agreement benches run (first_stage_dc, ring_noise), and the solver settings they share (solver.inc) |
| rtl, tb | the logic; its logging wrapper and the replay bench that runs it on a channel run's words; the logic bench with its stand-in for the IP and its in-band measurement |
| model | the real-number model, one SystemVerilog file a block, and its bench with the logic |
| flow | the logic's stock OpenROAD flow: run script, ORFS configuration, SDC with the IP's port timing, tracks, fill, and the power script |
| thirlo | Python measurement code (numpy, scipy) run after each bench, the model and agreement benches, the flow's figures and power, the plots and the cost table of a signoff run |
| tests | pytest; tests/cases for own inputs, tests/faults for deliberate-bug patches |
| signoff | thirlo.toml, ring1.toml, the copied limits, pending |
| layout | the KLayout scripts that draw ring 1 and its picture |
| doc | datasheet, design review table, design notes, ring 1 layout, bias bank margins, crossed corners, mismatch runs (made by `make mismatch`), tuning, spectrum, calibration and layout plots |
