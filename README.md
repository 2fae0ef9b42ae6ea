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

All figures below come from the schematic, in the signoff run of the configuration signoff/thirlo.toml
(`make check`) on the first transistor-level cut. Nothing is drawn or extracted yet.

Ring 1 tuning (bench tuning), slow mode / fast mode:

| corner | advance at -FS | advance at +FS | advance at zero | tuning nonlinearity (% of span) | curvature eps |
|---|---|---|---|---|---|
| tt | 4.88 / 4.92 | 9.68 / 9.89 | 7.27 / 7.41 | 0.149 / 0.144 | +0.015 / -0.012 |
| slow | 5.04 / 4.61 | 9.67 / 8.58 | 7.39 / 6.64 | 0.416 / 0.725 | -0.039 / -0.064 |
| fast | 4.53 / 4.50 | 8.88 / 9.40 | 6.69 / 6.90 | 0.181 / 0.627 | +0.017 / +0.066 |

The advance stays inside the specification's window of 2 to 12 levels everywhere. The tuning nonlinearity misses the
specification's limit of 0.1% at every corner. The 14 interval widths alternate between about 1.08 and 0.92 levels,
because the NMOS and PMOS starve currents differ. The channel bench (DC levels, tone, power, start-up) stops in ngspice
with "timestep too small" before its end at every corner and mode, so it gives no figure yet. signoff/pending lists
each of these, and doc/design_notes.rst says what was tried.

doc/tuning.png shows the tuning curves at tt. It is made by `make plots` (thirlo/plots.py) from the runs of the last
signoff run.

## Running it

The project needs these tools on the PATH: `signoff` (the project's sign-off command), ngspice 45, Icarus Verilog
13 (iverilog and vvp), GNU make and patch, and Python 3.11. The IHP SG13G2 kit must lie under
`$PDK_ROOT` (default /opt/pdk). Python packages are pinned in requirements.txt.

The main job, the whole channel at the typical corner in both modes:

    python3 -m pip install -r requirements.txt && make channel

The tests that CI runs (the pytest suite, then `signoff run` on every configuration in signoff/):

    make check

`signoff` prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is on the pending list, signoff/pending, which .ci/run prints. On this 8-core machine the whole of CI took 40
minutes and 178 CPU-minutes for the first cut, most of it in the six channel runs.

## Contents

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a block; detector, errext, sampler and thirlo are parents included by the benches |
| benches | the ngspice decks tuning and channel |
| rtl, tb | the logic, its logging wrapper, the replay bench that runs it on a channel run's words, and its unit bench |
| thirlo | Python measurement code (numpy, scipy) run after each bench |
| tests | pytest; tests/cases for own inputs, tests/faults for deliberate-bug patches |
| signoff | thirlo.toml, the copied limits, pending |
| doc | design review table, design notes, tuning plot |
