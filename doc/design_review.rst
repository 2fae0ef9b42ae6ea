Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification, the plan and the locked
limits. They worked concrete cases through it and reported each fault with its failing case. A second review of the
plan added the cases R1 to R3. The table keeps each finding, the fix as built in the first transistor-level cut, and
the run or test that covers it. A review of that cut, with the channel rerun at tt, added the cases C1 to C8, and the
corner runs after it added C9 to C11. The review of the corners work added D1 to D3, and its channel runs D4 and D5.
The review of the error path and of CI's run time added E1 to E6, and the review of the calibration logic F1 to F3. A
finding whose covering run is not built yet names the pending row that holds it.

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - O1
     - high
     - The AND2 and NOR2 of the detector switch at different levels of a buffer's edge, so a few percent of boundaries
       leave a gap in which no flip-flop sets, no pulse is made and the word has no bit set.
     - Each NOR2 switches high and each AND2 low, so adjacent windows overlap. PH1 is taken by a second rank on CLKB
       from the DFF_R outputs. Two adjacent bits decode to the later level, which is where the OR ends the pulse.
     - first_stage bench and channel bench at every corner (bad words, missing and spurious pulses; the channel
       gives no figure while any is not zero); logic bench (two-hot decode)
   * - O2
     - high
     - Buffers on VDD reading a partial swing gave alternating level widths, and a pulse measured to a shifted
       boundary left an uncancelled first-order term.
     - Ring nodes swing rail to rail. Every pulse ends on a rising node crossing, two levels after the previous
       one whatever the buffer thresholds, and the logic knows the fixed part of the pulse.
     - tuning bench (the 14 interval widths), channel bench (ring 2's advance against the measured pulse width);
       model SNDR pending (thirlo:spec:sndr)
   * - O3
     - high
     - A ring fed through its top rail has a tuning curvature of 0.05 or more, so tuning nonlinearity and SNDR fail,
       and a smaller input range breaks both power rows.
     - Every stage is starved at both ends from copies of the diode current at IIN. Nodes swing rail to rail and
       the curvature is set by the strength of the switch devices against the starve current.
     - tuning bench (inl_pct and eps at every corner)
   * - O4
     - high
     - With a small dither, a constant Gd and the pulse's added level, about a third of the Gd calibration runs fail.
     - A dither of about two ring-2 levels (rho 2.5 from 5 and 2 matched units). Gd applied per sample from the
       smoothed d1. The pulse's fixed part is removed from the known level. The logic calibrates g_d, a2, the pulse
       gain and its spill in the background (design notes, Background calibration).
     - model rows pending (thirlo:spec:gd_error, thirlo:spec:sndr)
   * - O5
     - medium
     - No bench observed the transistor error path, so a dead or inverted pulse scored as well as a good one.
     - The channel bench regresses ring 2's measured advance on the measured pulse width and dither every sample
       and returns no figures when the gain or the residual is wrong or a pulse is missing.
     - channel bench (residue check); a planted fault on the error path that moves a model figure is pending
       (fault_model)

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - At the fast corner the rail-fed ring's tuning nonlinearity was 0.22%.
     - Same ring change as O3. The advance is centred so that +FS at the slow corner and -FS at the fast corner
       keep a margin from 12 and 2.
     - tuning bench (advance_lo, advance_hi, inl_pct at every corner, both modes)
   * - L2
     - high
     - At the slow corner the top rails left too little headroom for cascoded legs.
     - The rings are fed through diodes near 0.4 to 0.6 V and the dac steers in the cascode gates.
     - tuning bench (leg margins at +FS)
   * - L3
     - high
     - A buffer on VDD was dead at the fast corner when it read a partial swing.
     - Rail-to-rail nodes and the rising-crossing pulse end.
     - tuning bench (interval widths), channel bench (words not one- or two-hot)
   * - L4
     - high
     - Gd spread and bias from ring 2's curvature, DITHER lagging ring 2, and an accumulation ending after sample
       65,536.
     - DITHER is retimed on CLKA inside the IP. Larger dither and rho from ring 2's steps. The correlator and its
       calibration adapts from edge 64 to 65,504, and its pulse gain is final at edge 65,521.
     - model row pending (thirlo:spec:gd_error)
   * - L5
     - medium
     - Start-up and FAST changes stalled the rings for tens of microseconds, and releasing RST_N divided by d1 = 0.
     - IREF of 1 uA, the matched legs on their own gate line, FAST on the reference side, and 1/a1 saturated when d1
       leaves 2 to 12.
     - channel bench (start_us in both modes at every corner); logic bench (saturation); the FAST-change run
       is pending (fast_change)

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - high
     - With the rail-fed ring's curvature the tuning nonlinearity was 0.7 to 0.9% and HD2 about -41 dB.
     - Same ring change as O3, and distortion is budgeted.
     - tuning bench; model pending (thirlo:spec:sndr)
   * - B2
     - high
     - Fixing linearity through the input range needed up to 72 uW in fast mode, and the digital line was
       undercounted.
     - The ring change removes that trade. The budget counts the diode and bias legs, the dumped dac current and
       1.7 pJ a sample.
     - channel bench (power_uw at tt in both modes)
   * - B3
     - high
     - Gd accuracy from bias, estimator spread and matching passed all 18 runs with about 6% probability.
     - As O4 and L4.
     - model row pending (thirlo:spec:gd_error)
   * - B4
     - high
     - A channel run took 22 to 33 CPU-minutes and CI 175 to 225 minutes on two cores.
     - Slices of the channel were timed before its length was fixed. Pulsed latches of twelve devices replace the
       flip-flops, and the run has short DC levels, a short tone, only measured nodes saved, and the fault aimed
       at the tuning bench. The channel still takes more than its budget (design notes, Channel run time).
     - channel bench CPU time and the CI time, recorded in the README; pending (channel_cpu)
   * - B5
     - high
     - The matched I_E and I_D units on the ring's gate line made start-up 18 us in slow mode and 70 us in fast mode.
     - The matched legs have their own gate line and diode, and FAST switches the reference side.
     - channel bench (start_us in both modes at every corner)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Ring 1 advances 7 levels at zero input and corners move this by about 1.4 levels, about 60% of full scale. A
       bench that fits G1 and an offset absorbs that error.
     - The logic takes a triangular mean of the cancelled output over 15 samples after reset, with the input held
       at zero, and subtracts it from CODE. The channel bench takes G1 from ring 1's own frequency at zero input
       and at its DC level as a slope alone and removes no offset of its own.
     - channel bench (dc_error_pct at every corner)
   * - R2
     - high
     - PH2 changes a few nanoseconds after CLKA, so a logic clock that arrives later captures a new PH2 with an old
       PH1.
     - The logic captures PH1 and PH2 and launches DITHER on the falling edge of the clock, half a period away from
       every change. The flow's SDC times PH1 and PH2 from the delays measured in the channel runs (design notes,
       Port timing of the logic).
     - logic bench; flow bench (flow_setup, flow_hold)
   * - R3
     - high
     - A wiring slip that keeps PULSE from steering I_E leaves every row passing at about 48 dB true SNDR.
     - The channel bench regresses ring 2's advance on the measured pulse and dither, and returns no figures when
       the fitted gain is off or a pulse is missing.
     - channel bench (residue check)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - In the channel at tt, 40 of 101 PH1 words were neither one-hot nor two adjacent bits and 26 pulses rose with
       CLKA low. ngspice's default charge tolerance let a step flip a latch that should hold.
     - chgtol = 1e-16 in every transient deck (benches/solver.inc), the loosest value whose counts and figures do not
       change when it is tightened tenfold (design notes, Latches flipped by long solver steps). A first-stage bench
       checks every sample against ring 1's own phase, and the channel measurement gives no figure while any of its
       counts is not zero.
     - first_stage bench at every corner in both modes (rows first_stage_words, first_stage_missing and
       first_stage_spurious); channel bench (the same counts on the whole run)
   * - C2
     - high
     - The channel stopped with "timestep too small" at 59.8 us in slow mode and at 33.7 us in fast mode.
     - The charge tolerance of C1, and the photodiode's 2 pF moved to its own node with 100 Ohm of wire to IIN
       (design notes, Channel stop at the photodiode node).
     - channel bench at every corner in both modes
   * - C3
     - high
     - Ring 2's N1 load was a third of the others, so ring 2 ran at 40% of its speed and two intervals were half
       width. With the loads equal, 14% to 34% of a pulse's or a dither bit's effect spilled into the next sample.
     - All seven loads 9 um. Ring 2's diode, starve and bias units w = 0.5 um, l = 2 um, so IN and PB settle within a
       few percent of a sample. The logic's a2, g_d and rho are set from the ring 2 bench at tt.
     - ring 2 bench at every corner in both modes (the 14 widths, the fit and its residual, rows ring2_advance_low
       and ring2_advance_high); channel bench (residue check)
   * - C4
     - high
     - The channel measurement stopped at the first out-of-order crossing of the start-up, and judged ring 2's
       start-up on node-0 periods that the pulse and dither change every sample.
     - The phase comes from the ordered crossings after the start-up. Ring 2's start-up is judged on its advance with
       the fitted pulse and dither terms taken off. One ring-crossing code serves every bench.
     - tests/test_channel.py (a record whose start-up is disordered, ring 2 judged over four samples),
       tests/test_measure.py (interval widths), tests/test_ring2.py
   * - C5
     - medium
     - A channel sample cost about 10 s of CPU with the default tolerance and about four times that with a tight
       one, so a 146-sample run would take about 110 CPU-minutes.
     - The breakpoint grid is gone, the offset takes 20 zero-input samples instead of 44, and the DC levels and the
       tone are shorter, 79 samples after the clock starts.
     - channel bench CPU time in the README; pending (channel_cpu) while a run exceeds 30 CPU-minutes
   * - C6
     - medium
     - The offset, a mean of d1 over 32 samples, was good to 1/32 of a level and cost 40 zero-input samples.
     - The logic takes a triangular mean of the cancelled output over 15 samples, which removes the second-order
       shaped error as about 1/64 of its size.
     - logic bench (known offset to the LSB, ready at edge 23); tests/test_logic.py (replay)
   * - C7
     - high
     - Slow-mode power was 15.12 uW against the specification's 15 uW.
     - The first-stage bench gives a supply breakdown by block. The matched line now takes one copy unit and two
       matched units at the dac units' current, 0.5 uA less in slow mode.
     - first_stage bench (power_*_uw figures); channel bench (power_uw at tt)
   * - C8
     - low
     - DITHER came from an ideal source, and the channel's schedule was written both in the deck and in
       thirlo/logic.py.
     - DITHER is fed through 1 kOhm and 100 fF like the clock. The schedule lives only in thirlo/logic.py, which
       writes it with the dither into build/logic/channel.inc.
     - tests/test_logic.py; channel bench (the logic's dither checked against the one the transistors got)
   * - C9
     - high
     - At the slow corner latch_r never set, so the first stage was wrong in every sample in both modes. Its storage
       node q and its output port Q are one node to SPICE, so the output inverter fought the set device.
     - The storage nodes are named state and state_b (design notes, latch_r stores on its output node). A test reads
       every cell and fails on two nets whose names differ only in case.
     - tests/test_cells.py; first_stage bench at the slow corner (rows first_stage_words, first_stage_missing and
       first_stage_spurious)
   * - C10
     - medium
     - At the slow corner in slow mode a ring 2 node that CLKA kicked while it crossed the threshold crossed back and
       again within 0.3 ns, and the channel measurement stopped on the disordered crossing.
     - Each node's pairs of opposite crossings closer than 2 ns are dropped before the ring's order is checked; a
       level lasts 20 ns or more.
     - tests/test_measure.py (a kicked crossing); channel bench at the slow corner
   * - C11
     - high
     - With latch_r repaired its output fell in tens of picoseconds, and at chgtol = 1e-17 a PH1 latch at the fast
       corner fell with it within one 0.25 ns solver step, its transmission gate off: one bad word in each mode.
     - chgtol = 1e-18 in benches/solver.inc; 1e-19 gave the same counts (design notes, Latches flipped by long solver
       steps).
     - first_stage bench at the fast corner in both modes

Review of the corners work
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - At the fast corner the bias bank's reference cascode was 60 to 91 mV into triode and the matched cascode had
       36 to 43 mV of margin, against 50 mV for every cascoded leg. The dac's I_E cascode, one w = 20 um device for
       five units, sat 11 to 35 mV from triode in slow mode.
     - The dac's steering cascodes are now one w = 4 um unit a mirror unit, which gives I_E the I_D units' margin.
       The reference and matched legs are cascoded diodes whose two margins share one source-gate voltage, so no
       cascode bias meets 50 mV on both at ff and 85 C (doc/bias.rst, Bias bank). Not fixed.
     - bias bench at the locked and crossed corners (doc/bias.rst); tuning bench margin figures; pending
       (bias_margin)
   * - D2
     - medium
     - Ring 1's rising and falling intervals were 1.08 and 0.92 levels at tt. The PMOS starve current, copied through
       the bias leg whose drain sits at PB, ran 7% above the NMOS one.
     - The PMOS bias diode was made 7/6 of a starve unit, and taken back when it held ring 1 at its balance point
       (D4). Not fixed (design notes, Unequal rising and falling intervals).
     - tuning bench (width_0 to width_13) at every corner
   * - D3
     - low
     - The tuning bench's operating point converged only through ngspice's transient fallback. Its sources drew the
       reference and -FS out of an unpowered chip, which pulled IIN to about -0.8 V.
     - Both sources start at zero and ramp with the supply (design notes, Tuning operating point through the
       transient fallback).
     - tuning bench at every corner (no fallback in its log)
   * - D4
     - high
     - With the 7 um PMOS bias diode of D2, ring 1 stayed at its DC balance point after power-up, every node at one
       voltage, until 6.8 us at tt and about 12 us at the fast corner in slow mode. The logic's first samples came
       before its first ordered crossing, and the channel and first-stage benches gave no figure.
     - The bias diode is back at 6 um, one starve unit (design notes, Ring 1 held at its balance point at the fast
       corner).
     - first_stage bench and channel bench at every corner in both modes
   * - D5
     - high
     - In fast mode ring 2's advance fitted the measured pulse and dither only to 0.164 level rms at tt and 0.173 at
       the fast corner, against the channel measurement's 0.15. Ring 2's PMOS gate line PB, driven by a quarter of
       the diode current, lagged each dither change by about 40 ns, so part of a dither bit acted in the next sample.
     - Ring 2's bias leg and PMOS bias diode went to four units each, and back to two when the power rows were missed
       (design notes, Ring 2's PMOS gate line lagged the dac in fast mode; Power over its limits at zero input). The
       channel's residual is 0.090 to 0.142 over the corners, and seed 2 of three mismatch seeds at tt exceeds 0.15.
     - ring 2 bench at every corner in both modes (fit residual, spill); channel bench (residue check)

Review of the error path and run time
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - high
     - CI took 111 to 113 of its 120 minutes: six channel runs of 51 to 65 CPU-minutes and eighteen tuning runs of
       about 8, with the fault's six tuning runs last, left no room for the model, the agreement, the flow or their
       faults.
     - Every bench is cut to what its rows need and settled against its long version (design notes, Tuning bench
       run time, Shortened first-stage bench, Channel run time). The channel runs 37 clock periods instead of 79,
       with the code's quantization states removed exactly at the ends of each mean; the tuning bench takes a
       least-squares advance over 1.35 to 1.5 periods a level instead of 21. CI took 51 minutes for commit 3226e47.
       The channel (35 to 44 minutes of analysis a run), the first-stage runs (16 to 18 in fast mode) and the tuning
       runs (2.1 to 2.3) are still over their budgets.
     - README cost table and CI time from a whole CI run; pending (channel_cpu, first_stage_cpu, tuning_cpu,
       ci_time)
   * - E2
     - high
     - The logic holds rho = 2.727 at every corner where ring 2 gives 2.58 to 2.80, so even an exact g_d leaves G2
       off by -5.4% to +2.7% and gd_error fails at five of six cases.
     - The logic finds the pulse gain itself, by zero-forcing the filter output against the pulse's known part
       (design notes, Background calibration). The model gives 0.25% to 3.42% over twelve runs, and F1 and F2 hold
       what is left.
     - model bench (gd_error_pct); pending (thirlo:spec:gd_error)
   * - E3
     - high
     - The channel's 15-sample triangular means hid first-order leakage: no noise-cancellation filter gave 3% worst
       and an inverted one about 1.5% rms, under the 5% limit, while the logic's constants were off by -35% to
       +17% at the corners.
     - The channel prints channel.leakage, the unfiltered slope of the code less ring 1's own advance on the step
       of ring 1's phase remainder, which reads about 0 with the filter, 1 without it and 2 inverted. The row
       ncf_leakage holds it within 0.29, from half the noise of the stretch row's 62 dB.
     - channel bench at every corner in both modes; tests/test_measure.py and tests/test_channel.py (known
       leakage, sign, no filter); pending (thirlo:spec:ncf_leakage, -0.31 at the fast corner in slow mode)
   * - E4
     - medium
     - No row held the pulse width (0.258 level at the slow corner in fast mode), so errext resetting its odd
       levels one window early passed every count. CLKA came within 1 ns of a window boundary in under one sample
       a run, and only there can latch_r race CLKB.
     - The row first_stage_width holds each pulse's width error within 0.12 level of the record's mean, the leak
       that alone gives 62 dB; a copy with the odd resets taken from T[k+2] gave 0.457 level with every count zero.
       In fast mode the bench holds the input where ring 1 advances 5.00 levels a sample at the fast corner, with
       the clock's phase set, so 14 samples step CLKA within 0.1 level of every boundary, and the row
       first_stage_boundaries holds 14 there. The level and phase must be set again after any change to a cell in
       the bench (design notes, Boundary samples).
     - first_stage bench at every corner in both modes (width_deviation_max) and at the fast corner in fast mode
       (boundaries_reached, counts zero); tests/test_first_stage.py (odd levels a level short)
   * - E5
     - medium
     - The tuning bench loaded each ring 1 node with 2 fF where the buffer is 30 to 35 fF of gate, so tuning_inl,
       the advances and ring1.toml's extracted row were measured on a lighter ring than the product's.
     - Every node drives the buffer cell, and each buffer the input devices of the detector gates it feeds. The
       advances fell by 4% to 7%, and the nonlinearity moved by at most 0.02% of span (design notes, Tuning bench
       load).
     - tuning bench in signoff/thirlo.toml and signoff/ring1.toml at every corner in both modes
   * - E6
     - medium
     - The power rows count the transistor circuit alone; the logic's 139 flip-flops may draw about 5 uW in slow
       mode and 20 uW in fast mode.
     - The flow reports the logic's power at tt with the activity of the channel replays (design notes, Logic
       power). The offset and calibration registers stop clocking once final.
     - make flow-power; README and datasheet power tables

Review of the calibration logic
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - high
     - At a DC input the pulse's known part follows the input. At an even advance it never changes, so the pulse
       gain stays at its reset value, and at an odd one its regressor equals the spill's, so the two loops trade.
       On a behavioural ring 2 at tt the gain ended 5% to 15% off for advances of 6.0 to 8.0 held through the
       calibration.
     - Not fixed. An excitation of the pulse path that does not depend on the input is needed, such as a second
       LFSR bit that makes errext end the pulse one rising crossing later. It needs a change to errext and the
       sampler and room for a 5-level pulse, which ring 1 has only above about 5.5 levels a sample.
     - pending (gd_dc); model bench runs with a tone only
   * - F2
     - high
     - With a -1 dBFS tone the estimate's spread was 0.6% to 1.3% rms over start phases and corners, with 12 of 24
       cases outside 1%, because the regressor is one level half the time against ring 2's second-differenced
       quantization.
     - Both sides of the zero-forcing loops pass (1 + z^-1)^3. On the Icarus bench 5 of 19 cases still ended
       outside 1%, and in the model 4 of 12 runs (worst 3.42%).
     - model bench (gd_error_pct); pending (thirlo:spec:gd_error)
   * - F3
     - medium
     - Ring 1 at 17 levels a sample aliases to an advance of 3 to 5 with OVR low, and ring 2 at 14 levels or more
       aliases likewise; the loops then adapt on wrong words, and the width estimate could wrap.
     - The loops hold on a sample that OVR flags, on a ring 2 advance outside 2 to 12 and on an e1 estimate
       outside -2 to 3 levels, and the width estimate saturates. Ring 1's own aliasing above 14 levels is not
       detectable from its words.
     - logic bench (overrange)
