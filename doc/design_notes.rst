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
The PMOS bias diode is now w = 7 um against the 6 um starve units, which gives 1.015 and 0.985 in slow mode and 1.009
and 0.991 in fast mode (tuning bench, slow corner) and 1.009 and 0.991 at tt in both modes (diagnostic deck). The
PMOS starve current is about 14% lower, so the ring's advance at zero input falls by about 7% and its supply
current by about 5%.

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
1/(rho g_d) are constant nets until the correlator writes them.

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

A device evaluation of the kit's PSP model costs about 9 us of CPU, and the channel has about 750 devices after the
pulsed latches replaced the flip-flops. With the charge tolerance that keeps the latches honest, a sample costs about
40 to 50 s. What was done to bring a run down: the breakpoint grid after each clock edge was removed (20% fewer steps), the
offset is taken from the cancelled output over 15 samples with the input held at zero for 20 samples instead of 44,
reset comes 4 clock periods after the clock starts, the DC levels are as short as a 13-sample triangular mean allows
after 3 samples of settling (17 periods), and the tone is 20 samples. A run is 79 clock periods after the first edge.
Shorter DC levels were tried: with 9 periods the triangular mean spanned 5 samples and the slow-mode DC error at tt
read 7.0%, because the second-order shaped error of about one level a sample falls only as the square of the window.
In the CI run each channel run took 57 to 69 minutes of elapsed time with eight runs sharing the machine, against the
30 CPU-minutes budgeted. The device count is the next lever (the sampler is a third of the transistors).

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
nothing else changed, every sample was good (no bad word, missing or spurious pulse, worst width error 0.078 levels).
The cell itself is not changed yet, because the change has not been through a whole signoff run; the slow corner's
first-stage and channel rows stay on signoff/pending until it has.
