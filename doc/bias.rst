Bias bank
=========

The bias bank (cells/bias.spice) mirrors the reference current drawn out of IREF into ring 1 (IR1), ring 2 (IL) and,
through the matched diode on PMATCH, the dac's I_E and I_D units. Every mirror unit is a PMOS of w = 6 um, l = 3 um
under a cascode unit of w = 3 um, l = 0.5 um. The reference leg has four units in slow mode and one in fast mode, so a
unit carries 0.25 uA or 1 uA, and IR1 (twelve units) and IL (two units) follow the mode with nothing switched on the
output side. One uncascoded unit feeds an NMOS diode whose mirrors sink the matched diode's current and the cascode gate
leg's current, so PCASC starts from the reference alone. The matched diode and the dac units are w = 4 um, l = 16 um,
each under its own cascode unit of w = 4 um, l = 0.5 um.

The reference leg and the matched diode are cascoded diodes: the gate line is the cascode's drain. Their main and
cascode therefore share the main's source-gate voltage, and the sum of the two saturation margins is that voltage less
both saturation voltages. PCASC does not enter the sum, and the cascode's size moves it only through the cascode's own
saturation voltage. PCASC decides how the sum is split.

Output currents
---------------

At +FS, from the bias bench with its real loads (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - IR1 (uA)
     - IL (uA)
     - I_E + I_D (uA)
   * - tt
     - slow
     - 3.026
     - 0.504
     - 1.223
   * - tt
     - fast
     - 12.092
     - 2.015
     - 4.209
   * - slow
     - slow
     - 3.020
     - 0.503
     - 1.101
   * - slow
     - fast
     - 12.070
     - 2.012
     - 3.867
   * - fast
     - slow
     - 3.034
     - 0.506
     - 1.342
   * - fast
     - fast
     - 12.054
     - 2.009
     - 4.467

Saturation margins
------------------

The bias bench (benches/bias.sp) takes the operating point with +FS into IIN, ring 1 on IR1, and ring 2 on IL with the
dac's I_E and I_D steered into it (PULSE and DITHER_R high). It prints the output currents and the saturation margin
(the magnitude of vds less that of vdsat) of the main and the cascode of every cascoded leg, the uncascoded copy legs
and ring 1's bias leg. In the operating point the ring nodes sit at their trip points, which does not move the diode
voltages that load the bias. The bench runs at the locked corners through ``signoff sim signoff/thirlo.toml bias
--corner X``, and at the crossed corners from copies of its run folder with the corner lines changed. No resistor or
capacitor lies in the DC path, so tt with the resistor and capacitor corners at wcs or bcs gives exactly the tt figures,
and those two columns are left out. At the slow and fast corners the tuning bench's margins at the end of its transient
agree with these within 3 mV for the reference, IR1 and matched legs (its IL load is a stand-in diode).

Each leg must keep 50 mV. The figures below are in mV, at +FS, from the schematic.

Slow mode (1 uA full scale):

.. list-table::
   :header-rows: 1

   * - Leg
     - tt
     - slow
     - fast
     - ff, 85 C, 1.08 V
     - ss, 85 C, 1.08 V
     - ff, -20 C, 1.32 V
   * - reference, main
     - 70
     - 73
     - 64
     - 58
     - 78
     - 62
   * - reference, cascode
     - 65
     - 169
     - -60
     - -53
     - 26
     - 83
   * - switched reference unit, main
     - 70
     - 73
     - 64
     - 58
     - 77
     - 62
   * - switched reference unit, cascode
     - 64
     - 163
     - -60
     - -54
     - 24
     - 82
   * - IR1, main
     - 73
     - 74
     - 72
     - 64
     - 80
     - 65
   * - IR1, cascode
     - 629
     - 484
     - 773
     - 541
     - 458
     - 799
   * - IL, main
     - 72
     - 74
     - 72
     - 64
     - 80
     - 65
   * - IL, cascode
     - 586
     - 426
     - 742
     - 515
     - 400
     - 770
   * - matched diode, main
     - 51
     - 58
     - 45
     - 43
     - 64
     - 38
   * - matched diode, cascode
     - 144
     - 231
     - 36
     - 33
     - 109
     - 159
   * - I_E, main
     - 52
     - 58
     - 47
     - 45
     - 65
     - 39
   * - I_E, cascode
     - 569
     - 410
     - 726
     - 495
     - 378
     - 758
   * - I_D, main
     - 52
     - 58
     - 47
     - 45
     - 65
     - 39
   * - I_D, cascode
     - 569
     - 410
     - 726
     - 495
     - 378
     - 758

Fast mode (4 uA full scale). The switched reference units are open and carry no current.

.. list-table::
   :header-rows: 1

   * - Leg
     - tt
     - slow
     - fast
     - ff, 85 C, 1.08 V
     - ss, 85 C, 1.08 V
     - ff, -20 C, 1.32 V
   * - reference, main
     - 145
     - 141
     - 135
     - 127
     - 155
     - 135
   * - reference, cascode
     - 25
     - 128
     - -91
     - -81
     - -9
     - 38
   * - IR1, main
     - 149
     - 143
     - 154
     - 141
     - 158
     - 140
   * - IR1, cascode
     - 404
     - 282
     - 523
     - 296
     - 206
     - 595
   * - IL, main
     - 149
     - 142
     - 154
     - 141
     - 158
     - 140
   * - IL, cascode
     - 364
     - 226
     - 498
     - 277
     - 155
     - 565
   * - matched diode, main
     - 95
     - 100
     - 91
     - 88
     - 112
     - 79
   * - matched diode, cascode
     - 146
     - 228
     - 43
     - 43
     - 115
     - 157
   * - I_E, main
     - 96
     - 100
     - 94
     - 90
     - 112
     - 81
   * - I_E, cascode
     - 343
     - 207
     - 476
     - 252
     - 128
     - 550
   * - I_D, main
     - 96
     - 100
     - 94
     - 90
     - 112
     - 81
   * - I_D, cascode
     - 343
     - 207
     - 476
     - 252
     - 128
     - 550

The reference cascode misses 50 mV at the fast corner and at ff, 85 C, 1.08 V in both modes, at ss, 85 C, 1.08 V in both
modes, and in fast mode at tt and at ff, -20 C, 1.32 V. The matched diode's cascode misses it at the fast corner and at
ff, 85 C, 1.08 V in both modes, and its main, with the dac units' mains that copy it, in slow mode at the fast corner,
at ff, 85 C, 1.08 V and at ff, -20 C, 1.32 V. Every output cascode keeps at least 128 mV. The cause and what was tried
are in the design notes (Bias diode legs short of saturation margin).