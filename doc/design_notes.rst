Design notes
============

Each design failure met while building the first transistor-level cut, with its cause and fix. Figures are from the
schematic at the corner named.

Ring 1 nodes shorted to their stage sources
-------------------------------------------

Ring 1 swung only from 0.42 to 0.72 V. The stage sources were first named n0 to n6, and SPICE names ignore case, so
every starve source was tied to a ring node. They are now named source_n and source_p.

Short mirror units in weak inversion
------------------------------------

With units of l = 3 um the starve copy carried 0.53 of the diode current instead of 0.5, and the PMOS copy ratio
fell by 9% across the input range, because the units' drain voltage moved with the ring. The units are now
w = 4 um, l = 6 um (NMOS) and w = 6 um, l = 6 um (PMOS). This only partly cures it, see the tuning nonlinearity below.

IR1 cascode in triode
---------------------

One 36 um cascode for the twelve IR1 units sat 0.13 V below the reference cascodes and left the IR1 units 50 mV into
triode, so IR1 read 2.65 uA instead of 3 uA. The cascode is now twelve separate units equal to the reference side.

Weak ring switches
------------------

Switches of w = 0.3 um, l = 1 um gave a curvature of -0.30 in fast mode, so switch strength alone can't balance the
two modes. The switches are short and strong (NMOS 1 um, PMOS 2 um at l = 0.13 um).

Tuning nonlinearity above the specification's limit
---------------------------------------------------

The specification's tuning nonlinearity limit is 0.1% of the used span. Three recorded attempts, each a full tuning
run at tt unless noted:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - NMOS unit w = 6 um, l = 3 um, PMOS unit w = 8 um, l = 2 um, strong switches. A sweep of switch strength.
     - eps -0.028 (three-point estimate). Stronger and weaker switches both moved it further negative, so the cause
       is the mirrors' output conductance, not switch strength.
   * - 2
     - Both units w = 4 um, l = 6 um.
     - slow mode inl_pct 0.126, eps +0.014; fast mode eps about -0.026.
   * - 3
     - PMOS unit w = 6 um, l = 6 um, IR1 cascode split into units.
     - in the signoff run, slow mode inl_pct 0.149 at tt, 0.416 at the slow corner and 0.181 at the fast corner;
       fast mode 0.144, 0.725 and 0.627. eps is +0.015, -0.039 and +0.017 in slow mode and -0.012, -0.064 and
       +0.066 in fast mode.

The measured nonlinearity is about ten times eps in percent, not eps h / 7 as the budget in the architecture
(Budgets) assumes, so the limit needs eps within about 0.011 of zero. The slow corner bends one way (eps -0.04 to -0.06) and
the fast corner the other (+0.07 in fast mode), which no unit size cancels.

Most of the bend is in the ring's core, and it comes from the switches' thresholds. A stage's output starts to move
only when its input has crossed the threshold of one switch at the stage current, and that threshold moves by about
n Ut (in moderate inversion more) for every e-fold of current. Which switch decides depends on the supply against
the sum Vsum of the NMOS and PMOS switches' gate voltages at the stage current:

- Above it (fast corner), both switches conduct during a transition and the output waits for the opposing switch to
  let go. The input travels 2 VDD - Vsum per stage, more current shortens the travel, and eps is positive.
- Below it (slow corner, 1.08 V and -20 C), neither conducts for part of the input swing and the output waits for
  its own switch to turn on. The input travels Vsum, more current lengthens the travel, and eps is negative.

So the sign follows the corner, and the size is about n Ut over the travel, 0.02 to 0.06. The evidence comes from a
diagnostic deck with one ring whose starve pairs are ideal currents of half the diode current (50 mV soft
compliance), stepped over five inputs of +-FS. Its eps in fast mode, schematic:

.. list-table::
   :header-rows: 1

   * - Core change
     - slow corner
     - fast corner
   * - none
     - -0.050
     - +0.057
   * - ideal capacitor for each cap_cmim
     - -0.050
     - +0.057
   * - switch junction areas zero
     - -0.050
     - +0.057
   * - 20 fF on every stage source
     - -0.054
     - +0.063
   * - temperature 85 C (slow corner), 27 C (fast corner)
     - -0.047
     - +0.052
   * - supply 1.32 V (slow corner), 1.08 V (fast corner)
     - +0.001
     - +0.052
   * - switches four times wider
     - -0.022
     - +0.035
   * - PMOS starve current 1.3 times the NMOS one
     - -0.052
     - +0.053

The kit's cap_cmim model is a linear capacitor, and the switch junctions are a few femtofarads against 0.36 pF, so
neither bends the tuning. Source-node charge sharing adds about a tenth. Leakage only offsets the frequency, which a
best-fit line removes, and a hot slow corner bends as much as a cold one. The supply decides, and eps changes sign
at about 1.31 V at the slow corner, 1.14 V at tt and 0.95 V at the fast corner. With the switches four times wider the
core alone reaches the weak-inversion floor of about n Ut over the travel. No single sizing holds every corner at
its crossing, because the crossing moves by 0.36 V across the corners and eps moves by 0.3 to 0.4 per volt near it.
Ring 1 as built adds the starve mirrors' bend (their current falls from 1.09 to 1.05 of the diode's half as the
diode current doubles from 3 to 6 uA at tt) on top of the core's.

Attempts 4 to 6 below are measured with the same deck but with ring 1 as built (starve mirrors fed by an ideal
current into IIN), which reproduces the tuning bench's eps within 0.001 at every corner. Figures are eps, schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - slow, fast mode
     - slow, slow mode
     - tt, fast mode
     - tt, slow mode
     - fast, fast mode
     - fast, slow mode
   * - as built
     - none
     - -0.065
     - -0.039
     - -0.011
     - +0.015
     - +0.066
     - +0.017
   * - 4
     - switches four times wider (NMOS 4 um, PMOS 8 um)
     - -0.034
     - -0.007
     - +0.040
     - +0.014
     - +0.065
     - +0.007
   * - 5
     - PMOS bias diode w = 7 um
     - -0.062
     - -0.037
     - -0.003
     - +0.017
     - +0.070
     - +0.019
   * - 6
     - mirror units twice as wide and switches four times wider
     - +0.002
     - not run
     - +0.063
     - not run
     - +0.060
     - not run

Attempt 4 brings slow mode to an eps within 0.014 of zero at every corner, but leaves the fast corner in fast mode where it was
and makes tt worse. Attempt 6 balances the slow corner but moves tt to the fast corner's figure. Attempt 5 is kept
for its interval widths (see Unequal rising and falling intervals). In the tuning bench it gives inl_pct 0.386 and
0.691 (slow and fast mode) at the slow corner, against 0.416 and 0.725 before, and 0.198 and 0.655 at the fast
corner, against 0.181 and 0.632, so the worst figure falls from 0.725 to 0.691. At tt it gives 0.170 and 0.065,
against 0.149 and 0.141.

The used span was not narrowed. The nonlinearity scales with the span, so bringing 0.7% to 0.1% that way needs an
IR1 of about 21 times the full scale instead of three, some 30 uA more supply current in slow mode, where the
specification's power row leaves about 2 uA. A fix that holds every corner keeps the ring at its crossing, for
example with a ring supply taken from a replica of the two switches at the bias current. At the slow corner the
crossing (1.31 V) is above the 1.08 V supply, so the switches must also get lower thresholds there (wider switches,
as in attempt 4). That changes the architecture and has not been tried.

Unequal rising and falling intervals
------------------------------------

Ring 1's intervals alternated 1.08 and 0.92 levels at tt in both modes. The core alone gives 1.03 and 0.97, and the
rest came from the PMOS starve current, which ran 7% above the NMOS one in slow mode at tt (1.10 at 1.5 uA of diode
current, 1.00 at 12 uA), because the bias leg's drain sits at PB (0.72 V) while the diode's sits at IIN (0.26 V).
A PMOS bias diode of w = 7 um against the 6 um starve units gave 1.015 and 0.985 in slow mode and 1.009 and 0.991
in fast mode (tuning bench, slow corner) and 1.009 and 0.991 at tt in both modes (diagnostic deck). Its PMOS starve
current was about 14% lower, so the ring's advance at zero input fell by about 7% and its supply current by about
5%. The diode was taken back to 6 um, because with 7 um ring 1 sat at its DC balance point after power-up at tt and
at the fast corner (Ring 1 held at its balance point at the fast corner). The intervals alternate 1.08 and 0.92
levels again, and no other fix is built.

Start-up counted in the first tuning segment
--------------------------------------------

The tuning bench's segment mark started at the first input level, so the -FS segment included start-up and read high
in fast mode. The mark is now -1 until the settle time of at least 12 us.

OR14 built as a NOR
-------------------

A NAND of NORs is already an OR, and an output inverter had been added. It was removed.

Detector switching points nearly met at the slow corner
-------------------------------------------------------

At ss and -20 C the NOR2 and AND2 switching points came to 0.513 and 0.498 V, because in weak inversion sizing moves
a switching point only logarithmically. The NOR2 PMOS stack and the AND2 NMOS stack are 1 um wide against l = 1 um
opposite devices, which gives 0.541 and 0.468 V there.

Flip-flops that flipped while holding
-------------------------------------

The first error extraction used 22- and 26-transistor master-slave flip-flops. In the transient they set or changed
state while holding, and they made up 70% of the channel's devices. With the kit's PSP model one device evaluation
costs about 9 us, so the channel ran at about 30 s of CPU a microsecond. The flip-flops were replaced by pulsed
latches, clocked by 1.3 to 1.6 ns pulses from clkbuf: latch_r (twelve devices) sets from a static NAND of the pulse
and its window and resets from the window two or three levels on, and latch (twelve devices) is a transmission-gate
latch with clocked feedback.

Charge sharing in the pulsed latch
----------------------------------

The first latch_r pulled its keeper node low through a two-device stack. When the pulse rose after the window had
fallen, the stack's middle node, discharged earlier, took charge from the keeper node and set the latch with its
input low. The set device is now a PMOS driven by a static NAND with the window input next to the output, and stack
middle nodes carry no wire load.

Solver steps across the sampling pulse
--------------------------------------

With trapezoidal integration and a relative tolerance of 1e-3 the solver stepped across a whole 1.5 ns pulse in one
step and latches flipped. Gear with a relative tolerance of 1e-4 was clean at every corner but took four times the
steps. The channel bench then placed timepoints every 0.25 ns for 8 ns after each clock edge. That grid is gone: the
charge tolerance below limits the step on every logic node, and the grid only added steps (see Latches flipped by
long solver steps).

Stiff clock input
-----------------

A 50 Ohm clock source straight onto a gate stopped the simulation with "timestep too small" at clkbuf's first node.
The bench's clock source is 1 kOhm with 100 fF at the pin, which still gives sub-nanosecond edges.

Start-up with long steps
------------------------

At the end of the supply ramp the rings sit at their trip points with every buffer in its high-gain region, and
steps of 20 ns failed to converge. The channel bench limits the step to 5 ns.

Logic clocked twice through the bridges
---------------------------------------

An adc_bridge with in_low below in_high reads an unknown between them, so the logic saw 0 to X to 1 and clocked
twice. Both thresholds are now vdd/2.

NCF removed by synthesis
------------------------

Registers that were only ever reset were replaced by X in synthesis, which removed the whole NCF data path. g_d, a2 and
1/(rho g_d) were then constant nets; the background calibration now writes them as registers.

Channel run stops with "timestep too small"
-------------------------------------------

The whole channel stopped in ngspice with "timestep too small", mostly with no recorded cause, at points that moved
with every change of deck or option and were the same from run to run of one deck. With the kit's PSP model the
solver's step is not limited by the devices' charges, so it steps across switching events until Newton fails. The
points tried, each on one deck:

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - trapezoidal, steps up to 20 ns
     - stops during start-up, about 0.4 to 1.7 us
   * - trapezoidal, steps up to 5 ns, 0.1 fF on every node
     - stops at 5.8 us (slow mode) or 2.5 us (fast mode)
   * - cmim decoupling on PCASC replaced by a MOS capacitor
     - passes 6.5 us, then stops at 9.7 us
   * - gear, relative tolerance 1e-3
     - passes 4 us in fast mode, stops at 13.0 us in slow mode
   * - gear, relative tolerance 1e-4
     - passes, at about 30 s of CPU a microsecond, too slow for a whole run
   * - logic co-simulated through d_cosim removed
     - passes 14 us in slow mode where the same deck with it stops at 13.0 us, and takes a third less CPU
   * - 1 Ohm and 100 pF supply network replaced by the source alone
     - passes the fast-mode start-up where the network stopped at 1.2 us ("trouble with node vdd")

With the charge tolerance of 1e-17 and the photodiode node below, every channel run of the CI run reached its end,
at every corner in both modes. d_cosim therefore can't serve the channel here. Nothing but DITHER goes from the logic back to the IP, and DITHER
depends only on the clock and reset, so the channel takes the nearest route that keeps the logic's own behaviour.
`make logic` runs the RTL in Icarus (tb/replay.sv) on the channel's clock and reset and writes the dither it launches
as a source (build/logic/dither.inc). After the transient the measurement replays the PH1 and PH2 words sampled at
each clock edge through the same RTL and its logging wrapper, and stops the run if the logic's dither differs from
the one the transistors were given. tests/test_logic.py checks the replay against known words and the LFSR.

The binary raw file written with the interp option lost its data after a few thousand points in long runs, so the
channel bench writes every timepoint.

Channel run time
----------------

A channel run costs about 44 ms of CPU an accepted timepoint at chgtol = 1e-18 with the machine's eight cores busy
(49 ms at the slow corner), and about 1,250 (fast mode) to 1,360 (slow mode) accepted timepoints a sample at tt. The
part of the run that the logic fixes, the supply ramp and clock start, the 4 clock periods before reset and the 20
zero-input samples of the offset window, costs 1,300 to 1,550 CPU-seconds at tt, at the slow corner in fast mode and
at the fast corner in fast mode. A run of 30 CPU-minutes therefore leaves room for about six samples after the offset
window, fewer than a DC level and a tone need, and the 30 CPU-minutes budgeted are not reached: a run costs 1,964 to
2,358 CPU-seconds. Two levers on the cost of a sample are not tried yet: fewer devices in the sampler and
OR14 (the sampler's 22 latches are about a third of the channel's devices), and latch storage nodes that a looser
chgtol would still see, each to be settled by the tenfold comparison of Latches flipped by long solver steps.

The bench keeps that part and follows it with one DC level and a tone that rises from it, 37 clock periods after the
first clock edge against 79:

.. list-table::
   :header-rows: 1

   * - Part
     - Clock periods
     - Input (of full scale)
     - Gives
   * - before reset
     - 3.7
     - 0
     - start-up
   * - offset window
     - 20
     - 0
     - the logic's offset; G1's zero point from its last 8 samples; power from its last 12
   * - level
     - 5
     - -0.6
     - G1 and dc_error from its samples 4 and 5, after 3 of settling
   * - tone
     - 8
     - -0.6 + 0.89 sin(2 pi fs/64 t)
     - tone_error from its first 5 samples

The tone at the band edge leaves the level at its steepest, so ring 1 has no step to settle from and the whole tone
is at the largest slope of a -1 dBFS tone. The level's fifth sample ends 0.3 of a period into the tone, so G1 and the
DC error take each sample's measured mean current.

The code is the logic's d1 plus the step of its e1 estimate, less a constant offset, and d1 is ring 1's own advance
less the step of ring 1's own phase remainder at CLKA (its phase less the decoded level). The code with the e1 step
taken off and the remainder step put back is therefore ring 1's own advance less the offset, sample by sample, and a
mean of the code differs from it only by the two quantization states at the mean's ends. The 79-period bench
suppressed those states with triangular means of 13 and 15 samples, which left about 1% of full scale of
second-order shaped noise in its DC figure and let first-stage leakage into its tone figure. An 11-sample mean matched
to second-order shaping was 0.1% to 3.7% of full scale off the exact value on the same records. The measurement
checks that the code has that form to the six decimals of the logic's log, with the e1 step's gain fitted, and takes
the states off exactly, so a level needs only ring 1's settling and two samples and the tone is judged on every sample
with no window. dc_error and tone_error therefore judge ring 1's tracking and the logic's offset, and the
noise-cancellation filter is judged by the leakage figure below. With G1 taken through zero input and the level,
dc_error is the logic's offset error. tone_error is the rms of the corrected code against G1 times the input, at the
latency of 0 or 1 sample at which ring 1's own advance follows the input best.

Power is taken at zero input after start-up. The 79-period bench took the mean over its two levels and its tone from
the trough, a mix with a negative mean input, which drew 0.1 to 1.5 uW less; at tt in fast mode the figure moved from
49.96 to 50.80 uW, over the specification's 50 uW.

The logic's log reaches a sample only four rising edges after it. The replay holds the last words for 8 more clock
edges and keeps the samples logged before the last real rising edge, whose codes equal those of a longer run
(tests/test_logic.py).

On the same records, exploratory runs of 62 clock periods with a level of 17 samples at -0.89 of full scale and a
tone of 20 samples rising from it, the 79-period bench's estimators and the exact ones gave, in % of full scale with
G1 through zero input and the level in both:

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - DC, 13-sample triangular mean
     - DC, exact
     - tone, 15-sample triangular window
     - tone, exact, every sample
     - first-stage leakage
   * - tt, slow
     - 1.69
     - 0.73
     - 3.54
     - 3.28
     - -0.11
   * - tt, fast
     - 0.81
     - 0.76
     - 3.22
     - 2.92
     - +0.08
   * - slow, fast
     - 2.94
     - 1.86
     - 3.06
     - 1.57
     - +0.41
   * - fast, fast
     - 0.65
     - 0.44
     - 3.86
     - 4.80
     - +0.05

Against the 79-period bench's own figures (CI run of commit d2e5f8b) the 37-period bench moved dc_error from 1.91 to
0.69% at tt in slow mode, 0.34 to 0.81% at tt in fast mode and 3.49 to 1.86% at the slow corner in fast mode, and
tone_error from 2.96 to 3.92%, 3.79 to 3.92% and 3.16 to 1.44%. Only tt in fast mode is within the 0.5% of full
scale that a shortened bench was to keep; the same-record table shows that the old windows carried about 1% of noise
in the DC figure and the 0.41 leakage at the slow corner in fast mode in the tone figure. The new tone lies at its
steepest slope throughout, where ring 1's lag is largest, which raises tone_error at tt in slow mode.

start_us moved from 9.6 to 7.6 us at tt in slow mode and from 11.6 to 5.6 us at the slow corner in slow mode. Ring
2's settling is judged on its advance less the fitted pulse and dither terms, and the fit now has 33 samples after
reset instead of 75. The cause of the move is not traced; the row's 20 us is met either way.

The first-stage leakage is minus the slope of the code less ring 1's own advance on the step of ring 1's own phase
remainder, sample by sample and unfiltered. It is fitted together with the steps of ring 2's own quantization error
and of the dither, each as the logic's e1 estimate scales them, so that the fit's residual is ring 2's own fit error.
A working noise-cancellation filter gives about 0, none 1 and an inverted one about 2: the same runs' words replayed
through copies of the logic without the filter's e1 terms gave 1.000 in every run, and with them inverted 1.59 to
2.31. Where the code is still held at zero in the offset window, the logic's output before its offset enters the fit
instead. Over the bench's 21 fitted samples the fit's standard error is 0.05 to 0.19, and at the slow and fast
corners in fast mode the 37-period runs and the 62-period runs differ by 0.25 to 0.30, so a figure near the row's
0.29 is not yet judged reliably.

Latches flipped by long solver steps
------------------------------------

With ngspice's default charge tolerance (chgtol, 1e-14 C) the first-stage bench at tt in slow mode gave 3 PH1 words
that did not decode to ring 1's level and 1 pulse rising with CLKA low in 23 samples. A latch node of about 1 fF holds
about 1.2e-15 C at full swing, so a step in which Newton converged to the latch's other state passed the truncation
check. chgtol must lie below that charge divided by trtol (7) for the check to see a flip. The bench was run at four
values, each at tt in slow mode over 23 samples:

.. list-table::
   :header-rows: 1

   * - chgtol
     - bad words, missing, spurious
     - worst width error (levels)
     - worst level slip (levels)
     - analysis time (s)
   * - 1e-14
     - 3, 0, 1
     - 0.033
     - 0.167
     - 591
   * - 1e-15
     - 6, 1, 2
     - 0.026
     - 0.063
     - 889
   * - 1e-16
     - 0, 0, 0
     - 0.024
     - 0.164
     - 1229
   * - 1e-17
     - 0, 0, 0
     - 0.023
     - 0.167
     - 1300

At tt, 1e-16 was the loosest value that was clean and gave the same counts and figures when tightened tenfold. At the
fast corner in slow mode it was not: a held PH1 latch flipped with both clocks low in the same 1.3 ns step in which
latch_r 10 reset (12.66 us), the failure the first cut's review described, while 1e-17 gave no bad word. The decks
therefore use chgtol = 1e-17 (benches/solver.inc), which cost 6% more CPU than 1e-16 at tt and 32% more at the fast
corner. Tightened tenfold to 1e-18 at the fast corner in slow mode, the bench again gave no bad word, missing or spurious
pulse over 11 samples, and a worst width error of 0.016 levels against 0.017. The same comparison on the channel deck, run at tt in slow mode to 16 us, gave no bad
word, missing or spurious pulse over 8 samples at either value and a worst width error of 0.0103 and 0.0108 levels.
The two tolerances start the rings differently, so ring 1's phase differs by about half a period between the runs and
the comparison is made on counts and worst figures, not word by word. With chgtol = 1e-16 the breakpoint grid after
each clock edge gave the same 22 words, pulse widths within 0.5 ns and 20% more CPU than no grid, so it was removed.
The analysis times above were taken with six runs sharing the machine.

With latch_r repaired (latch_r stores on its output node) its output falls in tens of picoseconds where its storage
node used to fall slowly, and at chgtol = 1e-17 the first-stage bench at the fast corner gave one bad word in each
mode. In both, a PH1 latch that held a one with its clock low fell within the same 0.25 ns step as the latch_r output
on its input (4.977 us in fast mode, 15.79 us in slow mode): its storage node went from 1.32 V to 0.15 V in that
step, although its input reaches it only through the transmission gate, which was off. At chgtol = 1e-18 the same
deck gave no bad word, missing or spurious pulse over 11 samples in either mode (worst width error 0.035 and 0.106
levels, 19% and 22% more timepoints in slow and fast mode), so the decks now use 1e-18. Tightened tenfold to 1e-19,
the same decks again gave no bad word, missing or spurious pulse, with worst width errors of 0.023 and 0.106 levels
and 9% and 12% more timepoints than at 1e-18.

Ring 2's loads were unequal
---------------------------

cells/ring2.spice had a 9 um cap_cmim on N1 and 15.5 um on the six other nodes, so ring 2 ran at about 40% of its
intended speed and two of its 14 intervals were about half the mean width. All seven loads are 9 um. The ring 2
bench gives a base advance of 3.0 levels a sample at tt in both modes.

Ring 2 carried its response into the next sample
------------------------------------------------

With the loads equal, the ring 2 bench found 14% to 31% of a pulse's effect and 26% to 34% of a dither bit's in the
following sample, and its fit of the advance to the pulse width and the dither left 0.23 to 0.36 levels rms. Ring 2's
diode, starve and bias units were w = 1 um, l = 6 um. Its PMOS starve gate line PB is driven by a quarter of the
diode current and settled in about 0.3 of a period, and its input node IN settled in about 45 ns in fast mode. With
the dac's drivers given an ideal copy of PCASC the spill was unchanged, so PCASC was not the cause. The units are now
w = 0.5 um, l = 2 um, and the dump diode is w = 2 um, l = 2 um to match. At tt the fit leaves 0.095 levels rms in
either mode, against 0.15 in the channel's residue check. A spill of -0.12 (slow mode) and -0.19 (fast mode) of the
pulse and 0.08 to 0.11 of the dither remains; the logic does not model it.

Channel measurement could not finish a run
------------------------------------------

thirlo/channel.py built ring 1's phase from every crossing of the record and stopped at the first out-of-order crossing
of the start-up. It now uses the ordered crossings after the start-up. Ring 2's start-up was judged on its node-0
periods, which the pulse and dither change every sample by design, so it never settled within 5%. Ring 2 is now judged
on its advance a sample with the fitted pulse and dither terms taken off, averaged over four samples, at every CLKA
edge from its first ordered crossing, before reset too.

Channel stop at the photodiode node
-----------------------------------

With the solver settled, the slow-mode channel at tt stopped at 1.71 us with "timestep too small" at node photo, the
photodiode side of the zero-volt sense source, which had no capacitance because the photodiode's 2 pF sat on the pin
side. The same deck run to 4 us stopped there again. With the 2 pF and 1 GOhm on the photodiode's own node and 100 Ohm
of wire from the sense source to IIN, it ran through. The sense source now reads the current into the pin, which is
the input that G1 multiplies.

latch_r stores on its output node
---------------------------------

At the slow corner the first-stage bench found no PH1 word and no pulse in any of 11 samples in either mode, and the
channel the same in fast mode. The window was open and the set node fell during CLKA, but the latch's output rose only
to about half the supply before CLKA ended and then fell back. cells/latch_r.spice names its storage node q and its
output port Q, and SPICE ignores case, so the output inverter drives the storage node against the set device and the
whole load of the OR14 and the PH1 latch hangs on it. This is the same class of slip as the ring 1 nodes above. In a
diagnostic copy of the slow-corner first-stage run, slow mode, with the storage nodes renamed state and state_b and
nothing else changed, every sample was good. The cell now has those names; the first-stage bench at the slow corner
then gave no bad word, missing or spurious pulse in either mode, with worst width errors of 0.078 (slow mode) and
0.257 levels (fast mode). The case check that found it now covers every cell: no subcircuit has two nets whose names
differ only in case.

A ring node kicked back across its threshold
--------------------------------------------

At the slow corner in slow mode the channel measurement stopped with "a requested time lies before the ring's ordered
crossings start at 18.5 us". Ring 2's node N0 was falling through the threshold when CLKA rose, and the pulse's start
kicked it back above the threshold for 0.1 ns: fall, rise and fall within 0.3 ns. The measurement took the three
crossings as three boundaries, so ring 2's order broke there and every sample before it was lost. The crossings of a
node are now read in pairs, and a pair of opposite crossings closer than 2 ns is dropped (thirlo/measure.py,
node_crossings); a level lasts at least 20 ns in either mode. Rerun on the same records, the slow-corner slow-mode
run gave its figures.

Ring 1 held at its balance point at the fast corner
---------------------------------------------------

In the CI run of commit 106c1ef the first-stage bench at the fast corner in slow mode gave no figure: ring 1 made no
crossing between 1.85 us and 12.0 us, past the bench's first checked sample at 5.5 us. All seven nodes rose together
with the supply and stayed at one voltage, 0.66 to 0.80 V, the ring's DC balance point, where every stage sits at its
own trip point. They agreed within 3 uV at 5 us; the spread then grew by a factor e every 0.84 us (0.026 mV at 6 us,
9.9 mV at 11 us) until the ring ran at about 12 us. A seven-stage ring has no stable DC point, but at this corner and
current its balance point is only weakly unstable with the 7 um PMOS bias diode; with the 6 um one the same deck ran in
order from 3.8 us (Channel at tt lost its figures after the ring 1 and dac changes). The earlier start-up of 20.6 us
in the channel at this corner and mode, with the 6 um diode, may be a milder case of the same effect. In silicon the nodes' thermal
noise, about 0.1 mV rms on 0.36 pF, would start the growth at once, but at 0.84 us an e-fold it still takes about
7 us to reach a full swing. The bias diode is back at 6 um. With it the first-stage bench at the fast corner was
clean in both modes (worst width error 0.035 and 0.107 levels), and the channel at tt and at the fast corner gave its
figures in both modes (Channel at tt lost its figures after the ring 1 and dac changes). No start-up kick
is built, so how far the balance point is from holding the ring at the crossed corners is not known.

Channel at tt lost its figures after the ring 1 and dac changes
---------------------------------------------------------------

The CI run of commit 106c1ef was the first channel run with the PMOS bias diode at 7/6 of a starve unit, the dac's
steering cascodes as units and chgtol = 1e-18, and it gave no channel figure at tt in either mode. In slow mode ring 1
stayed at its balance point (Ring 1 held at its balance point at the fast corner) from 2.25 us until 6.8 us, after
reset at 6.2 us, so the logic's first samples came before ring 1's first ordered crossing. In fast mode ring 2's
advance fitted the measured pulse and dither only to 0.164 level rms against the measurement's 0.15. The earlier
channel runs at tt, with the 6 um bias diode, had ring 1 settled by 3.6 to 4.1 us, and with the one-device I_E cascode
a fit residual of 0.144 level (fast mode); a run with the dac units and the 6 um bias diode at chgtol = 1e-17 gave
0.146. The weaker PMOS starve current of the 7 um bias diode is the likely cause of the slower escape from the balance
point, and the bias diode change with its 8% lower advance the likely cause of the residual. Two copies of that CI
run's first-stage deck at the fast corner in slow mode separated the first: with the 6 um bias diode at chgtol = 1e-18
ring 1 ran in order from 3.8 us and the bench was clean (no bad word, missing or spurious pulse, worst width error
0.035 levels), while with the 7 um bias diode at chgtol = 1e-17 ring 1 had made only 19 ordered crossings by the end
at 17.5 us. The solver tolerance is not the cause; the bias diode change is. The residual came from ring 2's PMOS
gate line (Ring 2's PMOS gate line lagged the dac in fast mode). With the 6 um bias diode back and ring 2's bias leg
at four units, the channel gave its figures at tt and at the fast corner in both modes.

Ring 1 node tracks coupled to each other
----------------------------------------

In the first drawn ring 1 the seven node tracks ran side by side on Metal4 at 0.8 um pitch across the whole stage
row. Each node coupled about 15 fF to each track beside it, which is a node of opposite swing, and N0 and N6 at the
edges of the band had one neighbour instead of two, so their wiring was 36 fF against 43.5 fF on the others. The
node tracks are now 1.8 um apart with a VSS shield between every two and at both edges. The extraction gives
41.3 to 41.5 fF on every node, 37 fF of it to VSS and about 1.1 fF to each other node.

Ring 1 schematic wire loads fail LVS
------------------------------------

cells/ring1.spice carried estimated wire loads (3 fF on PB, 1 fF on each stage source) as ideal capacitors, and the
layout-versus-schematic check refuses ideal elements. They were removed when the ring was drawn, and the drawn
ring's own extraction stands for them.

Tuning bench probe inside ring 1
--------------------------------

The tuning bench printed the saturation margin of ring 1's bias leg through the instance name xbias_leg. The
extracted netlist numbers its devices, so the probe was an ngspice error that voids the run. The probe was removed,
and the bench probes only the bias cell, which stays a schematic.

Via stack pads under the minimum metal area
-------------------------------------------

The kit's via_stack cell draws 0.29 by 0.2 um pads on the layers between its bottom and top metals, under the
0.144 um2 minimum metal area, and the first drawn ring 1 had 44 such pads on Metal2 and one each on Metal3 and
Metal4. layout/ring1.py adds a 0.3 by 0.5 um pad on every middle layer of each stack.

Extracted ring 1 less linear than its schematic
-----------------------------------------------

At tt the extracted ring 1 gave a tuning nonlinearity of 0.165% (slow mode) and 0.239% (fast mode) against 0.149%
and 0.141% on the schematic. The common-centroid rows put each stage's two starve units at mirrored places across
the row, so the stage sources carry 12 to 29 fF of Metal2 track where the schematic estimated 1 fF. With that wiring
taken out of the extracted netlist the figures were 0.128% and 0.196%, and with the node wiring taken out instead
0.187% and 0.174% (Ring 1 layout, Checks). No fix is drawn yet. Shorter source tracks (each stage's units next to
its switches, at the cost of gradient matching) or a lower source capacitance are the levers.

Tuning operating point through the transient fallback
-----------------------------------------------------

The tuning bench's operating point is taken at time zero, with the supply at 0 V while the reference source drew 1 uA
out of IREF and the photodiode source drew -FS out of IIN. With no supply, IIN went to about -0.8 V through the drain
junctions of ring 1's diode, and at the slow corner Newton, gmin stepping and source stepping all failed. ngspice fell
back to a transient operating point, and in an operating-point-only copy of the deck that fallback also stopped in fast
mode with "timestep too small". An operating point of the same deck with only the photodiode source at zero converged by
Newton alone at every corner in both modes, and the powered bias bench converges with gmin stepping. Both bench sources
now start at zero and ramp with the supply over the first microsecond, as in the first-stage and channel benches, and
the operating point is found directly at every corner. The measurement starts after the settle time of at least 12 us,
so the ramp does not enter it.

I_E cascode wider than its units
--------------------------------

The dac's I_E cascode was one device of w = 20 um for its five units. At the same current density it needed 28 mV more
gate drive than the matched diode's w = 4 um cascode units, so the I_E units sat 28 mV nearer triode than the I_D units
and the matched diode, 11 to 35 mV from it in slow mode. Both steering cascodes are now separate w = 4 um units, one a
unit as on the matched diode. The I_E units' margin now equals the I_D units', and I_E + I_D rose by 0.1% to 0.5%. The
ring 2 bench's fit residual (levels rms) moved as follows, and its pulse gain at tt in fast mode rose by 4%, more than
the DC currents:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - One w = 20 um device
     - Five w = 4 um units
   * - tt
     - slow
     - 0.088
     - 0.093
   * - tt
     - fast
     - 0.083
     - 0.123
   * - slow
     - slow
     - 0.103
     - 0.092
   * - slow
     - fast
     - 0.111
     - 0.104
   * - fast
     - slow
     - 0.081
     - 0.089
   * - fast
     - fast
     - 0.127
     - 0.121

The tt fast-mode run now has less room to the channel's 0.15. All figures are from the schematic. The single device's
figures at the slow and fast corners are from the signoff run given in the README, the rest from ring 2 bench runs of
one corner each.

Bias diode legs short of saturation margin
------------------------------------------

At the fast corner the reference cascode was 60 mV (slow mode) and 91 mV (fast mode) into triode, and the matched
diode's cascode had 36 to 43 mV of margin, against the bias bank's 50 mV rule. Both legs are cascoded diodes, so the
main's and the cascode's margins add up to the main's source-gate voltage less both saturation voltages. At ff and 85 C
the units' source-gate voltage is lowest, and that sum is 5 mV for the reference leg in slow mode (44 mV in fast mode)
and 77 to 80 mV for the matched diode in slow mode, so no cascode bias gives both devices 50 mV. The sum is at least
135 mV at tt and 242 mV at the slow corner. What was tried, from bias bench operating points (schematic):

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - reference cascode w = 12 um or 30 um, l = 0.5 um
     - margin sum at the fast corner, slow mode, 9 and 11 mV (5 mV as built). The split moves, the sum does not.
   * - reference cascode w = 6 um, l = 0.13 um
     - sum -13 mV
   * - reference cascode bulk on its source
     - sum 4 mV
   * - all w = 6 um mirror units at w = 4 um, l = 12 um or l = 24 um
     - sum 78 mV or 112 mV. With l = 24 um, the matched units at l = 32 um and a cascode gate diode of w = 1 um,
       l = 20 um, IR1 fell by up to 3% and I_E + I_D by 6% to 8% in fast mode, the matched cascode kept 9 to
       19 mV at ff and 85 C, and the IL and I_D cascodes 27 and 0 mV at ss, 85 C, 1.08 V in fast mode.
   * - the w = 6 um mirror units as sg13_hv_pmos, same size
     - reference cascode 253 mV or more, every reference, IR1 and IL device 51 mV or more at every corner, IR1 within
       0.7% and I_E + I_D 1.6% to 3.6% lower (through the copy unit), but IREF at 0.16 V at the slow corner in fast
       mode (0.58 V as built). The thick-oxide units' matching and flicker noise were not checked. Matched units of
       sg13_hv_pmos pulled PMATCH down, the copy sink went into triode in fast mode and I_E + I_D fell by up to 44%.
   * - PMOS source follower from the reference drain to the gate line (w = 4 um, l = 1 um), biased by one unit
     - reference cascode 177 mV or more at every corner and IR1 within 0.6%, but IREF at 0.11 V at the slow corner in
       fast mode. The same follower on the matched diode lowered the copy sink's drain and cut I_E + I_D by 13% at tt
       and 29% at the slow corner.
   * - the same follower at w = 8 um, l = 0.5 um, biased by a device of a twelfth of a unit's w/l
     - IREF at 0.22 V at the slow corner, but the reference cascode kept only 35 mV at the fast corner in slow mode,
       because the follower's shift falls with its threshold at ff and 85 C.

The margin is not recovered yet and bias_margin stays on signoff/pending. Keeping the output currents, it needs more
source-gate voltage in the diode legs (longer mirror units, with a cascode gate leg that tracks them across both modes,
or higher-threshold units) or a level shift between each diode's cascode drain and its gate line, which adds a feedback
loop whose stability must be shown.

Ring 2's PMOS gate line lagged the dac in fast mode
--------------------------------------------------

With the dac's steering cascodes as units, the ring 2 bench at tt in fast mode left 0.123 levels rms in its fit, and
the channel at tt left 0.164 against its residue check's 0.15. Fitted again with the previous sample's pulse width
and dither bit, the channel's record left 0.118: a dither bit acted 0.22 levels in the next sample, 15% of its step.
A copy of the ring 2 bench with the inner nodes saved showed IN settling within 10 ns of each change, PCASC wandering
by 40 mV within a sample, and PB, driven by the bias leg at a quarter of the diode current, falling 0.12 V after a
pulse over about 100 ns and coming back over as long again. With PB lagging, the PMOS half of a dither bit's speed
change arrives about 40 ns late, and that share spills into the next 250 ns sample. The bias leg and the PMOS bias
diode are now four units each, so PB carries the whole diode current and settles in about 40 ns after a pulse. PB's
voltage is unchanged, and ring 2 draws 3/4 of its diode current more, 2.75 uA in the ring 2 bench at tt in fast mode.
Two units each gave 0.087 levels rms at tt in fast mode. The ring 2 bench at every corner, before and after:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - Fit residual, one unit
     - Fit residual, four units
     - Dither spill, four units
   * - tt
     - slow
     - 0.093
     - 0.057
     - 0.089
   * - tt
     - fast
     - 0.123
     - 0.062
     - 0.086
   * - slow
     - slow
     - 0.092
     - 0.048
     - 0.023
   * - slow
     - fast
     - 0.104
     - 0.057
     - 0.053
   * - fast
     - slow
     - 0.089
     - 0.042
     - 0.070
   * - fast
     - fast
     - 0.127
     - 0.075
     - 0.116

The one-unit figures are from the CI run of commit 106c1ef, the four-unit ones from ``signoff sim signoff/thirlo.toml
ring2`` at each corner on the schematic. The remaining dither spill is not traced; the logic does not model it.

In the channel at tt the four units left 0.118 and 0.099 level rms (slow and fast mode), but the supply power rose to
15.29 uW in slow mode, over the specification's 15 uW, and to 49.96 uW in fast mode, just under its 50 uW. A copy with
two units each gave 0.127 level rms and 47.81 uW at tt in fast mode, and 0.098 level rms in the ring 2 bench at the
fast corner in fast mode, where the channel with one unit had left 0.173 and with four 0.108. The two-unit channel is
not run at the other corners, so the four units stay, and power_slow stands on signoff/pending.

Tuning bench load
-----------------

The tuning bench loaded each ring 1 node with 2 fF, while the product's buffer (l = 3 um) is about 30 to 35 fF of
gate, voltage dependent. Each node now drives the buffer cell, and each buffer drives the input devices of the two
NOR2 and two AND2 gates that it feeds in the detector, with their channels on the rails. The whole detector was
tried first. Over the first 24 us at tt in slow mode it gave a -FS period 0.043% shorter (3.03083 against
3.03213 us) and took 2.5 times the CPU, because its gates switch within a nanosecond at every boundary. With the
load the advances fall by 4% to 7% and the nonlinearity moves by at most 0.02% of span; the interval width spread
falls to 0.08 to 0.12 levels.

Tuning bench run time
---------------------

The long bench (21 periods a level, relative tolerance 1e-5) took 1079 to 1452 CPU-seconds a run with the
product's load. The short bench took 67,000 to 80,000 Newton iterations, 99 to 129 CPU-seconds with the
machine's eight cores busy, in `signoff sim` runs of the deck of commit 6a2c762 (123 to 139 s in the CI run of
commit 3226e47). At tt in both modes and at the slow corner in fast mode its advances are within
0.005 levels and its nonlinearity within 0.004% of span of the long bench on the same load.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - relative tolerance 1e-3, 1e-4, 1e-5, 1e-6 (first 24 us, detector load, tt, slow mode)
     - -FS period scattered by 0.1%, 3.0360, 3.03083, 3.02968 us; timepoints 1157, 5467, 13322, 26385
   * - settling after a step of FS/4 (long bench records, tt)
     - time constant about 1.1 clocks (0.27 us) in fast mode and 0.5 clocks in slow mode; 3 clocks after a
       step in fast mode the advance is 0.05 levels low, and it needs about 9 clocks to come within 1e-4
   * - estimates over a short window, on the fast-mode long record
     - exponential settling model: errors up to 0.009 levels with an unstable time constant. End-of-window
       frequency from a quadratic phase: nonlinearity off by up to 0.017% of span. Advance plus its drift:
       nonlinearity off by up to 0.06%. Least-squares line through every crossing with a common step
       history: bias -0.004 to -0.006 levels, smooth across the levels, nonlinearity within 0.001%.
   * - start-up
     - the ring runs in order from 3.3 to 6.6 clocks and is still settling at 12 at every corner, so the
       start-up is 12 clocks at -1.25 FS and -FS is reached by an FS/4 step like every other level
   * - relative tolerance 2e-5 (short bench)
     - 18% fewer iterations than 1e-5; advances within 0.001 levels, nonlinearity within 0.001%
   * - relative tolerance 3e-5
     - nonlinearity 0.007% of span off the long bench at tt in fast mode
   * - trapezoidal integration
     - 23% fewer iterations, nonlinearity 0.005% off gear (fast corner, slow mode)
   * - truncation tolerance 14
     - 19% fewer iterations; tightened tenfold, the nonlinearity moved by 0.009% and the advances by up to
       0.009 levels
   * - fast-mode windows of 1.35 periods
     - 5% fewer iterations, within 0.005 levels and 0.001% of the long bench at tt; not built
   * - step limit 1/(20 fclk), written record
     - the limit held on 50 to 70 steps of a run; the record costs a fraction of a second

Each level settles for 2 clocks (slow mode) or 3.5 clocks (fast mode), and is measured over a window sized for
1.35 or 1.5 periods at 0.75 of the nominal advance. The extracted ring at the fast corner in slow mode runs at
0.80 of the nominal advance, and its window still holds 1.29 periods. The advance is the slope of a
least-squares line through every crossing of the seven nodes, each of the 14 boundaries with its own offset, and
the interval widths come from those offsets. A window must hold 1.2 periods, with the ring in order from the
window before, and its first and last periods must agree within 0.3% of the advance. The worst seen is 0.22% at
the fast corner in fast mode. With every tolerance tightened tenfold the advances rose together by 0.002 to 0.006
levels and the nonlinearity moved by 0.001% of span.

Ring 1's advance settles after an input step with a time constant of about 1.1 clocks in fast mode and 0.5 clocks
in slow mode at tt. The cause is not traced; ring 1's PMOS gate line PB, driven by its one-unit bias leg, is the
likely one, as it was for ring 2.

Shortened first-stage bench
---------------------------

The first-stage bench counted 12 clock edges of a ramp from -FS to +FS after 3.5 (slow mode) or 6.5 (fast mode)
periods of clock, and a run cost 8.3 to 11.8 CPU-minutes. It now runs as follows.

.. list-table::
   :header-rows: 1

   * - mode
     - clock starts
     - first counted edge
     - counted samples
   * - slow
     - 2.0 us
     - 5.5 us
     - 2 at -FS, then 2 after a step to +FS
   * - fast
     - 1.75 us
     - 2.125 us
     - 16 at -0.3985 of full scale (Boundary samples), then 2 after a step to +FS

Ring 1 follows a step of its input within about a sample but lags a ramp by about a sample. Over a ramp of 4 samples
its advance at the fast corner in fast mode rose only from 4.8 to 7.2 levels, against 9.4 at +FS in the tuning bench,
so the ends of the range are held as steps. The second sample after the step to +FS advances 8.0 levels there.

In fast mode ring 1 runs in order from 1.19 to 1.38 us over the corners, before the first CLKA edge at 1.875 us. In
slow mode it runs in order only from 2.2 to 3.8 us. With counting from 4.5 us, the pulse that CLKA set at 3.5 us at
tt, before ring 1 ran, lasted until 4.82 us, and the first counted edge found no new pulse, so slow mode still
counts from 5.5 us.

The supply currents are no longer saved, and the bench no longer gives the blocks' supply power, which no row holds.

A clock period costs 950 to 1,100 accepted timepoints in fast mode and 1,150 to 1,300 in slow mode, and ring 1 running
without the clock about half of that in fast mode. The bench of commit b520bcc took 22,598 timepoints at the slow
corner in fast mode. In `signoff sim` runs of the deck of commit 1cdaf19 a slow-mode run took 8,800 to 10,600 accepted
timepoints and a fast-mode run 21,400 to 23,000, of which the 16 boundary samples take about 16,000, so a fast-mode
run costs about twice the 6 CPU-minutes budgeted. Two cuts are not tried: stepping the input at 1.5 us, before the
clock starts, would save the two samples that follow the step, and running the boundary samples at the fast corner
alone would take the other fast-mode runs to about 6,000 timepoints.

Boundary samples
----------------

latch_r can race CLKB only when CLKA comes within about 1 ns of a window boundary, and 12 samples of a ramp did so in
under one sample a run. In fast mode the bench holds the input at -0.3985 of full scale for 16 samples, where the
extracted ring 1 advances 5.00 levels a sample at the fast corner (-0.6375 on the schematic ring, Ring 1's extracted
netlist in the benches). 5 is prime to 14, so 14 successive samples lie in 14 different
levels, and with the advance within 0.005 level of 5 their distances from the boundaries stay within 0.1 level once
the clock's phase is set. The first two samples follow the input step (advances of 5.49 and 5.25 levels) and are
not relied on. At the fast corner in fast mode CLKA came within 0.070 level of every boundary with no bad word,
missing or spurious pulse.

On the schematic ring the level and the phase were set from two runs at -0.62 and -0.66 of full scale, which advanced 5.025 and 4.94 levels
a sample. Ring 1's phase at each CLKA edge was interpolated between them, the level was chosen to keep it level, and
the clock was shifted by -13.9 ns (tphase) to centre the distances on the boundaries. No short record reaches every
boundary from an unknown phase: each sample lies in one of 70 cells 0.2 level wide, so that needs at least 70
samples. Ring 1's phase at the boundary samples follows its start-up, which any change to the circuit moves. With
errext's odd resets rewired (Pulse width row) it moved by 5.5 levels and no boundary was reached. After a change to
any cell in the bench, the two runs and the shift are made again; boundaries_reached shows when they are needed.

At tt and the slow corner the same input advances 5.4 to 5.9 and 4.8 to 5.4 levels a sample and reaches 3
boundaries. The boundary samples also pass through every level, so a slip confined to some levels shows in every
fast-mode run. The four slow-mode samples at tt all lie in even levels (10, 2, 6 and 0).

Pulse width row
---------------

The pulse carries the first stage's error into ring 2, and the noise-cancellation filter differentiates ring 2's
output, so a width error reaches the output first-order shaped and puts 1.0e-4 times its mean square into the band
at OSR 32 (pi^2/(3 OSR^3)). A -1 dBFS tone is 0.89 x 2.4 = 2.14 levels, 2.28 level^2 of power. The specification's
52 dB leaves it 1.44e-5 level^2 of noise, and its stretch row's 62 dB 1.44e-6. A width error of 0.12 level rms leaks
1.44e-6 level^2, the whole noise of the stretch row and a tenth of that of the 52 dB rows, so first_stage_width
allows 0.12 level. A part common to every pulse cancels in the filter's difference, so the figure is the largest
departure of a pulse's width error from the mean over the record, which bounds the rms of the rest. This takes the
width error to be as white as the quantization error that it follows.

In a copy of the bench with each odd level's latch_r reset from T[k+2] in place of T[k+3], at the fast corner in fast
mode, every count stayed 0 while the figure rose to 0.457 level (worst width error 0.830).

Power over its limits at zero input
-----------------------------------

Taken at zero input after start-up, the channel at tt drew 15.58 uW in slow mode and 50.80 uW in fast mode (CI run
of commit 3226e47), over the specification's 15 and 50 uW. Ring 2's bias leg and PMOS bias diode, four units each so
that PB carried the whole diode current (Ring 2's PMOS gate line lagged the dac in fast mode), drew the difference.
They are back at two units each, so PB carries half the diode current, as the starve units do. The ring 2 bench with
two units, schematic, `signoff sim signoff/thirlo.toml ring2` at each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - Fit residual, four units
     - Fit residual, two units
     - Dither spill, two units
   * - tt
     - slow
     - 0.057
     - 0.067
     - 0.083
   * - tt
     - fast
     - 0.062
     - 0.087
     - 0.104
   * - slow
     - slow
     - 0.048
     - 0.064
     - 0.022
   * - slow
     - fast
     - 0.057
     - 0.078
     - 0.069
   * - fast
     - slow
     - 0.042
     - 0.058
     - 0.091
   * - fast
     - fast
     - 0.075
     - 0.098
     - 0.136

The channel at tt, with ring 1 extracted, then drew 14.97 uW in slow mode and 48.88 uW in fast mode, and left ring 2
0.110 and 0.109 level rms against the measurement's 0.15 (`signoff sim signoff/thirlo.toml channel --corner tt`).
Slow mode is within 0.03 uW of the specification's limit, so any added current there will miss it.

Ring 1's extracted netlist in the benches
-----------------------------------------

signoff/thirlo.toml simulates ring 1's extracted netlist in every bench, from its layout, and ring 1's estimated wire
loads are left out with its schematic. The extracted ring runs 7 to 10% slower than the schematic (Ring 1 layout).

In the first-stage bench at the fast corner in slow mode the 4 checked samples then held 27 ordered crossings, one
short of the two ring periods that an ordered record needs, and the run gave no figure. The ring ran in order from
1.5 us. Its phase is now numbered from its crossings over 3 clock periods before the first checked edge as well.

In fast mode the boundary level of -0.6375 of full scale advanced 4.52 levels a sample, and CLKA reached 3
boundaries. The extracted ring's tuning curve at the fast corner in fast mode (3.79, 5.82 and 7.94 levels at -FS, 0
and +FS, Ring 1 layout) puts 5.00 at -0.3985 of full scale. A run there advanced 4.95 to 5.05 levels a sample and
reached 13 boundaries. On that run's own ring record a clock 3.8 ns later brings CLKA within 0.069 level of all 14,
so tphase is now -10.1 ns.

The planted circuit fault was ring 1's input diode drawn with two units. With ring 1 extracted, signoff/thirlo.toml
no longer simulates that schematic, so the slip could only fail LVS in signoff/ring1.toml. The same slip is now
planted in ring 2, where it takes ring 2's advance to 15.0 levels at tt in slow mode against the specification's 12
(ring2_advance_high).

At the fast corner in slow mode the channel's start-up figure is 19.6 us against the specification's 20 us, though
ring 1 runs in order from 1.6 us and ring 2 from 4.8 us. Ring 2's own advance, its measured advance less the fitted
pulse and dither terms, scatters by about 0.12 level rms a sample there. The four-sample means from 6.5 us lie at 2.87
to 3.25 levels, and the last that strays 5% from the median of the record's end (3.12) ends at 19.6 us. The tone
error there is 4.9975% of full scale against 5%, 3.36% on the schematic ring.

Mismatch runs
-------------

doc/mismatch.rst records three seeds of the kit's mismatch models for the tuning, first-stage and ring 2 benches at
every corner in both modes, and for the channel at tt. What the seeds miss:

- Channel at tt, seed 2: ring 2's advance fitted the measured pulse and dither to 0.158 and 0.173 level rms (slow and
  fast mode), over the measurement's 0.15, so the run gave no figure. The ring 2 bench with the same seed left 0.059
  and 0.086. The cause is not traced.
- Channel at tt, seed 3, fast mode: leakage +0.292 against ncf_leakage's 0.29, with ring 2's pulse gain unknown to
  the logic's fixed rho g_d.
- Channel at tt, seed 1, slow mode: 15.25 uW against power_slow's 15 uW, which the specification holds at the typical
  corner without mismatch.
- Ring 2's rho over the seeds is 2.51 to 2.95 against the logic's fixed 2.73, and its pulse gain 2.98 to 5.89.
- The tuning nonlinearity over the seeds is 0.145 to 0.822%, as at the corners.

The runs were made with the target's `signoff sim` commands, split by bench and run side by side with the machine's
cores shared by up to 17 simulations. Six fast-mode first-stage samples (seeds 1 and 2 at each corner) stopped at
signoff's 30-minute time-out. The bench now allows 60 minutes, and those samples were run again.

Every first-stage sample of every seed is clean, with width deviations of 0.009 to 0.086 level. With mismatch the
boundary samples reach 0 to 3 boundaries at the fast corner, because each seed moves ring 1's phase at the boundary
samples; first_stage_boundaries holds at the fast corner without mismatch.

Background calibration
----------------------

The logic finds ring 2's own advance a2, the dither step g_d, the pulse gain G2 and the pulse's spill into the next
sample while it runs, so no value fixed at one corner enters the noise-cancellation filter. A ratio rho = G2 / g_d
fixed at tt left G2 off by -5.4% to +2.7% over the corners, because the pulse and the dither reach ring 2 through
different dynamics (ring 2 bench, pulse spill -0.12 to -0.19 of the pulse, dither spill 0.08 to 0.11).

.. list-table::
   :header-rows: 1

   * - Register
     - Loop
     - Regressor
     - Error
   * - gain_dither_fine (g_d)
     - LMS
     - the dither bit acting on the newest d2, as +1 or -1
     - e1 estimate less half a level
   * - advance_ring2_fine (a2)
     - LMS
     - none
     - e1 estimate less half a level
   * - gain_inverse_fine (1/G2)
     - zero-forcing
     - first difference of the pulse's known part (2 or 3 levels)
     - filter output less an 8-sample average of itself
   * - spill_fine
     - zero-forcing
     - the same, one sample earlier
     - the same

Both zero-forcing loops pass the output and the regressor through (1 + z^-1)^3. The step is 2^-k, with k the base-2
logarithm of the edge count from 6 to 15. The loops adapt from falling edge 64 to 65,504 after reset and hold on any
sample that OVR flags, on a ring 2 advance outside 2 to 12 and on an e1 estimate outside -2 to 3 levels. A 16-step
restoring division then gives gain_pulse = 2^30 / gain_inverse (q10), final at edge 65,521. The offset and
calibration registers are clocked through a latch-and-OR gate whose enable falls once gain_pulse is final.

The pulse gain cannot be found from the dither, which reaches ring 2 through I_D and not through the pulse's own
path. Its known part is the only excitation of the pulse path that the logic knows, and it depends on the input.
Three attempts are recorded, on a behavioural copy of the rings (Python and an Icarus bench with pulse gain 3.0 to
5.9, spill -0.12 to -0.19 and a -1 dBFS tone at fs/320):

1. Regressing ring 2's advance times a1 on the known part directly. The mean width of 3-level pulses exceeds that of
   2-level ones by exactly one level only if ring 1's phase is uniform within its levels and independent of their
   parity. A slow tone leaves a repeating pattern of levels, and the estimate was 2% to 3% off.
2. Zero-forcing the filter output against the first difference of the known part, which is unbiased whatever the
   pattern, because the output holds the pulse gain's error times the width's first difference and nothing else of
   e1. Without the spill term the pulse's spill into the next sample correlates with the regressor, and the gain
   ended 5% to 7% high. With it the spread over phases and corners was 2.3% rms.
3. The same through (1 + z^-1)^3, which weights the band below the second difference of ring 2's quantization. On
   the Icarus bench with 0.002 level of ring phase noise a sample, 5 of 19 cases over pulse gains 3.0 to 5.9,
   advances 5.5 to 7.5 and spills -0.12 and -0.19 ended more than 1% off, worst 1.9%. Without ring noise the
   pattern of levels biases it by 1% to 2%, and at a DC input whose advance is an even number of levels the known
   part never changes, so the pulse gain stays at its reset value.

The review of the change (Design review, Review of the calibration logic) found the DC case and the spread, and
proposed a second LFSR bit that makes errext end the pulse one rising crossing later, which excites the pulse path
with a known, input-free step. That needs a change to errext and the sampler and room for a 5-level pulse in a
period, which ring 1 has only above about 5.5 levels a sample, and it is not built.

Real-number model
-----------------

The model (model/) is real-number SystemVerilog with one file a block and the IP's ports, and the logic in its loop
is rtl/thirlo_logic.sv with its default parameters. It computes once a clock period, so 82,000 samples run in about
15 s of Icarus. Every measured input is a parameter, passed as packed 64-bit reals because Icarus takes no unpacked
array parameters.

.. list-table::
   :header-rows: 1

   * - Block
     - Equation each period
     - Measured input (deck)
   * - ring1
     - phase += a1(Iin) + n1, with a1 linear between the nine tuning points and the input held over the period
     - tuning curve and the 14 interval widths (benches/tuning.sp), n1 from .noise (benches/ring_noise.sp)
   * - errext
     - level k holds the phase at the edge; the pulse ends at boundary k + 2 (even k) or k + 3 (odd k), late by
       the chain's measured delay of that parity
     - width error of even and odd levels against ring 1's own phase (benches/error_chain.sp)
   * - dac
     - retimes DITHER at the edge and gives the pulse as a share of the period
     -
   * - ring2
     - phase += a2 + G2 w + g_d R + s_p w[n-1] + s_d R[n-1] + n2; PH2 is the buffers' word that state_index
       decodes
     - the five terms fitted to ring 2's advance (benches/ring2.sp), its widths from the quiet stretch, n2 from
       .noise

The model bench (thirlo/model.py) runs the four decks at the corner and seed that signoff sets, then the model with
a -1 dBFS tone of 51 cycles in a record of 16,384 samples (a fifth of the band at OSR 32). The logic is reset for 4
periods, its pulse gain gain_pulse is read at sample 65,536 after reset, and the record follows it. sndr_db is the
tone against everything else in the band under a Hann window, and gd_error_pct is 100 |gain_pulse/G2 - 1| with G2 the
fitted same-sample pulse gain.

The jitter is an estimate. .noise of each ring's summed PMOS starve current, with the ring's nodes held at
mid-supply, is referred to the diode's input (IIN, or a zero current source on ring 2's diode), averaged over a tenth
of the band to the band edge, flicker included, and taken as white frequency noise. The phase step a period is the
tuning slope (ring 2: its advance over its diode current) times the root of that density times fs/2.

Three block decks are shortened for the model bench. The ring 2 deck is run with 8 settling periods in place of 12
and 32 pulsed samples (its 16-sample order twice) in place of 48; the deck checks that the ring has settled across
its quiet stretch. The error chain deck starts from the operating point with ring 1 in a set state and clocks it at
5/a1 of a period, so the level parity alternates over its three edges, and it needs no start-up. With the ideal
parameters (linear rings, uniform intervals, no noise or delay, the logic's own gains) the model gives 71.2 dB
against 72.8 dB for second-order shaping of a ring-2 level referred to ring 1 as a1/G2 levels (tests/test_model.py).

Agreement bench
---------------

thirlo/agreement.py runs the tuning deck for the model's parameters and benches/first_stage_dc.sp (ring 1,
buffers, detector, errext, sampler and clkbuf) at -0.6, 0 and +0.6 of full scale, one run each. Each dc run starts
from the operating point, which leaves ring 1 about 6% of full scale fast until ring 1's PMOS gate line settles,
with a time constant of about 0.5 us in slow mode and 0.28 us in fast mode, so the clock starts after 1.25 us or
0.7 us, and one sample is counted. The mean code is the level count with each end's remainder taken from its
pulse, a1 = (sum d1 + c[M] - c[0]) / (M + (w[M] - w[0]) fs), which is exact for an ideal first stage over a
single sample. The model's mean is the same over 1,024 samples at the same input. code_error_pct is the largest
difference in % of full scale, full scale being half of ring 1's advance from -FS to +FS.

Ring 1's tuning bend in the model
---------------------------------

With ring 2's fitted gains replaced by the logic's own (Gd = G2 exactly), the model at tt still gives 50.9 and
51.6 dB in slow mode and 48.1 and 47.2 dB in fast mode (mismatch samples 1 and 2). The second harmonic is -51.7 dBc
(slow mode) and -48 to -49 dBc (fast mode), as a quadratic tuning curve of curvature eps gives for a tone of 0.89 of
full scale, eps a0 (0.89 h)^2 / 2 against 0.89 of full scale in levels, and the spectrum less its harmonics is 55
to 59 dB, set mostly by the jitter estimate. The specification's 52 dB SNDR row therefore needs the tuning
nonlinearity (Tuning nonlinearity above the specification's limit) as well as the pulse-gain calibration.

Logic bench
-----------

tb/logic_bench.sv is the logic's self-checking bench and its reset test, run in Icarus by the command bench logic,
which thirlo/logic_bench.py compiles into the run's folder. It prints failures, the count of failed checks, and
reset_unknowns, the count of clock edges at which CODE, OVR or DITHER is unknown once reset has acted.

.. list-table::
   :header-rows: 1

   * - Part
     - Logic
     - Driven by
     - Checks
   * - Known answers
     - a copy with G2 5, g_d 2 and a2 3.5, so every step is a whole number of levels, and its calibration started
       late
     - words written by the bench
     - one-hot and two-hot levels at all 14 positions, ring-2 states, modulo-14 differences with their wrap, the
       empty word held and flagged, the overrange flag at advances 0, 1, 2, 4, 12 and 13 and OVR two samples
       later, the LFSR's seed, period and ones, the offset and each CODE to 8 samples after it is ready, and the
       filter's in-band error on ideal rings
   * - Closed loop
     - the product's logic with its own parameters
     - tb/thirlo_standin.sv, a behavioural stand-in for the IP
     - gain_pulse within 1% of the stand-in's pulse gain at sample 65,536 after reset and 4,096 samples later, the
       code's in-band rms under 0.3 of d1's over 4,096 samples of a tone at bin 13, OVR at 3 full scales and back,
       and a FAST change each way with RST_N low (outputs held across the clock change, LFSR reseeded, CODE zero to
       falling edge 23, mean code within 0.15 level at zero and half full scale)
   * - Reset
     - both
     - the same
     - outputs known 1 ns after RST_N falls and before any clock edge, and at every clock edge after

The stand-in's ring 1 advances 7 + 2.3 IIN / full scale levels a sample. Ring 2 advances 3.00 levels, 4.00 for each
clock period of pulse and 1.51 with the dither, ring 2's figures at tt in fast mode, so the calibration must move all
three from the logic's reset values. Ring 1's sampled phase takes 0.005 level rms of white noise and ring 2's phase a
random walk of 0.005 level rms a sample. The model's jitter estimate for ring 1 at tt is 0.008 to 0.012 level a
sample as a random walk, which reaches the code unshaped and would hide the filter's in-band error against the
0.3 ratio, so ring 1's noise here is white. Without any noise the pulse gain ended 2.1% off (4.085 against 4.00),
and with the logic's own gains in the stand-in 1.3% off, because noiseless rings repeat patterns of levels
(Background calibration). That miss is listed as logic_noiseless in signoff/pending.

The in-band noise uses a Hann window over bins 2 to N/64 and leaves out two bins each side of the tone and its second
and third harmonics. The planted logic fault makes the decoder take the earlier of two adjacent bits; the bench then
counts 19 failures against none.

Logic through the stock flow
----------------------------

flow/run.sh runs ORFS on rtl/thirlo_logic.sv for the platform ihp-sg13g2 through routing and its final report, with
CORNERS = slow fast, a hold margin of 0.1 ns, CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100, tracks of 0.48 by 0.42 um on
Metal1 to Metal5, a global routing adjustment of 0.3, and fillers without decap placed before detailed routing. The
SDC sets the 250 ns clock of the fast mode and 5% early and late derates on cells and nets. The flow bench prints the
flow's own figures: detailed routing's violation count and the final report's worst slacks, and it fails unless the
final report's power section covers both corners.

Before the calibration was added, routing at 40% utilisation without padding took five iterations and 9
CPU-minutes in the router alone. With two sites of padding in global placement, one in detailed placement and a
density of 0.5 it took 6, and at 30% utilisation 4.7, converging in four iterations. Mapping for area gave 36,000
um2 of cells against 47,000 for speed. The clock tree, left free, took buf_16 and drew 40.7 uW in fast mode; it is
built from buf_2 and buf_4.

With the calibration the logic has 363 flip-flops and 119,598 um2 of cells. The first run of the flow on it stopped
after detailed routing: the router's antenna repair found two nets over the rule and could not place their diodes
(DPL-0036), because the fillers that go in before detailed routing had taken every free site. The flow now skips the
antenna repair after detailed routing (SKIP_ANTENNA_REPAIR_POST_DRT); the repair after global routing takes 11
violations to none, and the final check reports the two that detailed routing leaves. The run took 28 minutes on one
core, 19 of them in detailed routing.

Port timing of the logic
------------------------

PH1 and PH2 are timed from the rising edge of CLK, as measured at vdd/2 in the fast-mode channel runs of the CI run
of commit e030ff8 (python3 -m thirlo.flow ports):

.. list-table::
   :header-rows: 1

   * - Corner
     - PH1 (ns)
     - PH2 (ns)
     - CLKA rise (ns)
     - CLKA fall (ns)
   * - tt
     - 4.83 to 4.88
     - 0.77 to 2.05
     - 0.49
     - 1.82
   * - slow
     - 5.93 to 6.02
     - 1.34 to 2.84
     - 0.79
     - 2.39
   * - fast
     - 4.48 to 4.52
     - 0.53 to 1.69
     - 0.34
     - 1.59

The first-stage runs, whose samples step CLKA past every ring 1 boundary, agree within 3 ps once CLK to CLKA is
added. DITHER must reach the sampler before CLKA rises and hold until it falls. CODE and OVR are read on the rising
edge with a fifth of the period outside. RST_N rises from 10 ns after a falling edge to a quarter period before the
next.

Logic power
-----------

The routed netlist is replayed in Icarus on the sampled words of the tt channel runs, and OpenSTA reads the activity
with the routed parasitics and the typical library (`make flow-power`). With the calibration the logic holds 363
flip-flops and 119,598 um2 of cells, against 135 and 37,366 um2 before it, and at tt it draws 61.4 uW in slow mode
and 242 uW in fast mode, against 23.5 and 91.2 uW before it. In fast mode the registers take 96.5 uW, the arithmetic
101 uW and the clock tree 44.9 uW. The transistors draw 14.97 and 48.88 uW.

The replays hold the 37 clock periods of a channel run, which end before the calibration starts at edge 64. The
offset and calibration registers stop clocking only once the pulse gain is final, so the replays clock them at
every edge, and the calibration's adders, shifters and products follow the words at every sample though their
registers hold. Power after the calibration is not measured. The arithmetic that remains is the filter's two products
(residue by a1 by the inverse of the pulse gain, and the spill by the last width), which run at every sample.

What would cut it, none of it built: holding the calibration's inputs while it does not adapt, so its arithmetic
stops with its clock; the spill product in 8 bits; a product of the residue by one precomputed a1 over G2 in place of
two; and fixed shifts a stage of the step schedule in place of barrel shifters. The logic_power row of
signoff/pending holds this.
