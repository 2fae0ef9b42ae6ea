Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification, the plan and the locked
limits. They worked concrete cases through it and reported each fault with its failing case. A second review of the
plan added the cases R1 to R3. The table keeps each finding, the fix as built in the first transistor-level cut, and the
run or test that covers it. A finding whose covering run is not built yet names the pending row that holds it.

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
     - channel bench at every corner (words_empty and words_bad printed; a missing pulse stops the run without
       figures), which stops before its end for now (thirlo:spec:function_typical); logic unit bench (two-hot
       decode)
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
       smoothed d1. The pulse's fixed part is removed from the known level. The correlator is not built yet, so
       g_d is held at its reset value.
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
       accumulation length are not built yet.
     - model row pending (thirlo:spec:gd_error)
   * - L5
     - medium
     - Start-up and FAST changes stalled the rings for tens of microseconds, and releasing RST_N divided by d1 = 0.
     - IREF of 1 uA, the matched legs on their own gate line, FAST on the reference side, and 1/a1 saturated when d1
       leaves 2 to 12.
     - channel bench (start_us in both modes at every corner), pending (thirlo:spec:startup); logic unit bench
       (saturation); the FAST-change run is pending (fast_change)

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
     - channel bench (power_uw at tt in both modes), pending (thirlo:spec:power_slow, thirlo:spec:power_fast)
   * - B3
     - high
     - Gd accuracy from bias, estimator spread and matching passed all 18 runs with about 6% probability.
     - As O4 and L4.
     - model row pending (thirlo:spec:gd_error)
   * - B4
     - high
     - A channel run took 22 to 33 CPU-minutes and CI 175 to 225 minutes on two cores.
     - Slices of the channel were timed before its length was fixed. Pulsed latches of twelve devices replace the
       flip-flops, and the run has short DC levels, one tone cycle, only measured nodes saved, and the fault aimed
       at the tuning bench. The channel still takes more than 12 CPU-minutes (design notes, Channel run time).
     - channel bench CPU time and the CI time, recorded in the README; pending (channel_cpu)
   * - B5
     - high
     - The matched I_E and I_D units on the ring's gate line made start-up 18 us in slow mode and 70 us in fast mode.
     - The matched legs have their own gate line and diode, and FAST switches the reference side.
     - channel bench (start_us in both modes at every corner), pending (thirlo:spec:startup)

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
       at zero, and subtracts it from CODE. The channel bench takes G1 from ring 1's own frequency at the two DC
       levels as a slope alone and removes no offset.
     - channel bench (dc_error_pct at every corner), pending while the transient stops early
       (thirlo:spec:dc_output)
   * - R2
     - high
     - PH2 changes a few nanoseconds after CLKA, so a logic clock that arrives later captures a new PH2 with an old
       PH1.
     - The logic captures PH1 and PH2 and launches DITHER on the falling edge of the clock, half a period away from
       every change. The flow's port constraints with the IP's real delays are pending with the flow.
     - logic unit bench; flow rows pending (thirlo:spec:flow_setup, thirlo:spec:flow_hold)
   * - R3
     - high
     - A wiring slip that keeps PULSE from steering I_E leaves every row passing at about 48 dB true SNDR.
     - The channel bench regresses ring 2's advance on the measured pulse and dither, and returns no figures when
       the fitted gain is off or a pulse is missing.
     - channel bench (residue check), pending while the transient stops early (thirlo:spec:function_typical)
