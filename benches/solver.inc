* start-up stalls with steps of 20 ns, because the rings sit at their trip points with every buffer in its
* high-gain region. Trapezoidal steps stop with "timestep too small" at random switching events, so gear is used,
* and cshunt puts 0.1 fF on every node, the gate nodes inside the models too.
* chgtol is lowered from 1e-14 C, about eight times the charge of a 1 fF logic node, so that those nodes limit
* the step; with the default a step across a clock-buffer event let latches flip with their clocks low. At 1e-17
* a PH1 latch at the fast corner still followed its input's fall within one step, so it is 1e-18.
.options method=gear cshunt=1e-16 chgtol=1e-18
