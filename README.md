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

All figures below come from the schematic. Ring 1 is drawn, and its extracted figures are in doc/layout.rst
(Ring 1 layout). The figures below come from the signoff run of
signoff/thirlo.toml in one whole CI run (`bash .ci/run` on a clean clone of commit 7f30947 with an empty HOME). In
that run the channel's measurement stopped at every corner with "too few samples after the latency", because the
shortened tone left no whole window at a latency of two samples, so that run ended SIGNOFF FAIL. The channel figures
below were computed from that run's own simulation records by the measurement of the final commit, which tries only
latencies that leave a whole window. The circuits, decks and logic are the same in both commits. No whole CI run of
the final commit was made.

The channel bench (benches/channel.sp) runs the whole IP with the logic's own dither: a supply ramp, 4 clock periods
before reset, 20 zero-input samples for the offset, two DC levels of 17 samples at +0.6 and -0.6 of full scale, and 20
samples of a tone at the band edge starting at its trough, 79 clock periods after the first edge. Its measurement takes
G1 and the offset from ring 1's own frequency at the two DC levels, compares the code with G1 times the pin current
through a 15-sample triangular window, and judges the tone at the whole-sample latency by which ring 1's own advance
follows the input (one sample in fast mode, where the diode and PMOS gate line lag by about that much). It gives no
figure while a first-stage count is not zero, or while ring 2's advance does not fit the measured pulse and dither
within 0.15 level rms. The analysis times are ngspice's elapsed time, with eight runs sharing the machine.

| corner | mode | dc_error_pct | tone_error_pct | start_us | power_uw | ring 2 residual | analysis time (min) |
|---|---|---|---|---|---|---|---|
| tt | slow | 1.51 | 1.82 | 11.6 | 14.4 | 0.136 | 69 |
| tt | fast | 1.58 | 1.89 | 3.7 | 46.9 | 0.144 | 63 |
| slow | slow | no figure: first stage wrong in 72 of 72 samples | | | | | 65 |
| slow | fast | no figure: first stage wrong in 72 of 72 samples | | | | | 59 |
| fast | slow | 2.39 | 1.17 | 20.6 | 19.7 | 0.107 | 61 |
| fast | fast | 2.66 | 3.40 | 2.2 | 58.8 | 0.139 | 57 |

The first-stage bench (benches/first_stage.sp) runs bias, ring 1, buffers, detector, errext, sampler and clkbuf over
12 samples of an input ramp from -FS to +FS, and checks every sample against ring 1's own phase.

| corner | mode | bad words | missing pulses | spurious pulses | worst width error | worst level slip | analysis time (min) |
|---|---|---|---|---|---|---|---|
| tt | slow | 0 | 0 | 0 | 0.021 | 0.000 | 11 |
| tt | fast | 0 | 0 | 0 | 0.169 | 0.295 | 13 |
| slow | slow | 11 | 0 | 0 | 0.000 | 0.000 | 11 |
| slow | fast | 11 | 0 | 0 | 0.000 | 0.000 | 12 |
| fast | slow | 0 | 0 | 0 | 0.017 | 0.018 | 8 |
| fast | fast | 0 | 0 | 0 | 0.117 | 0.052 | 12 |

Supply power of the first stage's blocks at tt (first-stage bench, uW); the bias block's supply carries ring 1's diode
current:

| mode | bias | ring1 | buffer | detector | errext | clock | sampler |
|---|---|---|---|---|---|---|---|
| slow | 6.44 | 3.84 | 0.50 | 0.34 | 0.13 | 0.23 | 0.08 |
| fast | 21.66 | 13.50 | 0.72 | 0.77 | 0.47 | 0.90 | 0.34 |

Ring 2 and the dac under known pulses and dither (benches/ring2.sp):

| corner | mode | a2 | pulse gain | g_d | rho | fit residual | width spread | advance min, max |
|---|---|---|---|---|---|---|---|---|
| tt | slow | 3.13 | 5.44 | 1.92 | 2.83 | 0.088 | 0.093 | 3.37, 7.61 |
| tt | fast | 3.00 | 3.84 | 1.42 | 2.70 | 0.083 | 0.000 | 3.38, 6.51 |
| slow | slow | 3.15 | 4.50 | 1.63 | 2.76 | 0.103 | 0.069 | 3.23, 6.75 |
| slow | fast | 2.74 | 3.02 | 1.13 | 2.68 | 0.111 | 0.021 | 2.93, 5.48 |
| fast | slow | 2.92 | 5.24 | 1.93 | 2.72 | 0.081 | 0.114 | 3.27, 7.40 |
| fast | fast | 2.74 | 4.50 | 1.53 | 2.95 | 0.127 | 0.004 | 3.11, 6.63 |

Ring 1 tuning (bench tuning), slow mode / fast mode:

| corner | advance at -FS | advance at +FS | advance at zero | tuning nonlinearity (% of span) | curvature eps |
|---|---|---|---|---|---|
| tt | 4.47 / 4.54 | 8.89 / 9.18 | 6.67 / 6.86 | 0.170 / 0.065 | +0.017 / -0.003 |
| slow | 4.68 / 4.31 | 9.00 / 8.05 | 6.87 / 6.22 | 0.386 / 0.691 | -0.036 / -0.062 |
| fast | 4.11 / 4.12 | 8.09 / 8.62 | 6.09 / 6.32 | 0.198 / 0.655 | +0.019 / +0.070 |

At tt the specification's function, DC and power rows are met in both modes; the fast-mode power misses the stretch
row of 40 uW. At the slow corner latch_r fails to set in every sample, because its storage node is its own output port
(design notes, latch_r stores on its output node), so the slow corner has no channel figure. At the fast corner in
slow mode the start-up takes 20.6 us against the specification's 20 us. The tuning nonlinearity meets the
specification's 0.1% only at tt in fast mode. signoff/pending lists each of these.

doc/tuning.png shows the tuning curves at tt. It is made by `make plots` (thirlo/plots.py) from the runs of the last
signoff run.

## Running it

The project needs these tools on the PATH: `signoff` (the project's sign-off command), ngspice 45, KLayout 0.30, Icarus Verilog
13 (iverilog and vvp), GNU make and patch, and Python 3.11. The IHP SG13G2 kit must lie under
`$PDK_ROOT` (default /opt/pdk). Python packages are pinned in requirements.txt.

The main job, the whole channel at the typical corner in both modes:

    python3 -m pip install -r requirements.txt && make channel

The tests that CI runs (the pytest suite, then `signoff run` on every configuration in signoff/):

    make check

`signoff` prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is on the pending list, signoff/pending, which .ci/run prints. On this 8-core machine the whole of CI took
93 minutes for commit 7f30947, most of it in the six channel runs of 79 clock periods each (57 to 69 minutes each, eight runs at a
time). That is more than the 75 minutes aimed at; the design notes (Channel run time) say what was tried.

Single benches at tt: `make channel`, `make first-stage`, `make ring2` and `make tuning`. `make layout` draws ring 1
(build/gds/ring1.gds), and `signoff run signoff/ring1.toml` judges it.

## Contents

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a block; detector, errext, sampler and thirlo are parents included by the benches |
| benches | the ngspice decks tuning, first_stage, ring2, channel and bias (mirror margins, no row), and the solver settings they share (solver.inc) |
| rtl, tb | the logic, its logging wrapper, the replay bench that runs it on a channel run's words, and its unit bench |
| thirlo | Python measurement code (numpy, scipy) run after each bench |
| tests | pytest; tests/cases for own inputs, tests/faults for deliberate-bug patches |
| signoff | thirlo.toml, ring1.toml, the copied limits, pending |
| layout | the KLayout scripts that draw ring 1 and its picture |
| doc | design review table, design notes, ring 1 layout, bias bank margins, tuning plot |
