channel: thirlo with the logic's dither, supply ramp, zero-input calibration, two dc levels and one tone cycle

.param fast=0
.param fs={1e6*(1+3*fast)}
.param ts={1/fs}
.param fullscale={1u*(1+3*fast)}
.param tramp=1u
.param treset=10.2u
.param tlevel1={treset+20*ts}
.param tlevel2={tlevel1+16*ts}
.param ttone={tlevel2+16*ts}
.param tstop={ttone+70*ts}
.param level1={0.6*fullscale}
.param level2={-0.6*fullscale}
.param amplitude={0.89*fullscale}
.csparam tstop={tstop}
.csparam treset={treset}
.csparam tlevel1={tlevel1}
.csparam tlevel2={tlevel2}
.csparam ttone={ttone}

.include $ROOT/cells/detector.spice
.include $ROOT/cells/errext.spice
.include $ROOT/cells/sampler.spice
.include $ROOT/cells/thirlo.spice

* supply with its ramp
* a series resistor on the supply stops the transient with "timestep too small" at vdd
vsupply vdd 0 pwl(0 0 {tramp} {vdd})

* photodiode, 2 pF and 1 GOhm beside it
iphoto 0 photo pwl(0 0 {tlevel1} 0 {tlevel1+10n} {level1} {tlevel2} {level1} {tlevel2+10n} {level2}
+ {ttone} {level2} {ttone+10n} 0)
btone 0 photo i = {amplitude}*sin(2*pi*{fs/64}*(time-{ttone}))*u(time-{ttone})
vsense photo iin 0
cphoto iin 0 2p
rphoto iin 0 1g

* reference drawn out of the pin, 100 MOhm and 1 pF
iref iref 0 pwl(0 0 {tramp} 1u)
rref iref 0 100meg
cref iref 0 1p

* clock, mode and reset
vclock clock_source 0 pulse(0 {vdd} {2u+ts/2} 1n 1n {ts/2-1n} {ts})
rclock clock_source clk 1k
cclock clk 0 100f
vfast fast_source 0 pwl(0 0 {tramp} {fast*vdd})
rfast fast_source fast 1k
vreset rst_n 0 pwl(0 0 {treset} 0 {treset+1n} {vdd})

* timepoints every 0.25 ns for 8 ns after each clock edge. The latches are pulsed for about 1.5 ns,
* and without these breakpoints the solver steps across a whole pulse and flips a latch that should hold.
vgrid0 grid0 0 pulse(0 1m {2u+ts/2+0n} 0.25n 0.25n 0.25n {ts})
rgrid0 grid0 0 1meg
vgrid1 grid1 0 pulse(0 1m {2u+ts/2+1n} 0.25n 0.25n 0.25n {ts})
rgrid1 grid1 0 1meg
vgrid2 grid2 0 pulse(0 1m {2u+ts/2+2n} 0.25n 0.25n 0.25n {ts})
rgrid2 grid2 0 1meg
vgrid3 grid3 0 pulse(0 1m {2u+ts/2+3n} 0.25n 0.25n 0.25n {ts})
rgrid3 grid3 0 1meg
vgrid4 grid4 0 pulse(0 1m {2u+ts/2+4n} 0.25n 0.25n 0.25n {ts})
rgrid4 grid4 0 1meg
vgrid5 grid5 0 pulse(0 1m {2u+ts/2+5n} 0.25n 0.25n 0.25n {ts})
rgrid5 grid5 0 1meg
vgrid6 grid6 0 pulse(0 1m {2u+ts/2+6n} 0.25n 0.25n 0.25n {ts})
rgrid6 grid6 0 1meg
vgrid7 grid7 0 pulse(0 1m {2u+ts/2+7n} 0.25n 0.25n 0.25n {ts})
rgrid7 grid7 0 1meg

xdut iin iref clk fast dither
+ ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph1_8 ph1_9 ph1_10 ph1_11 ph1_12 ph1_13
+ ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 vdd 0 thirlo

* the logic's inputs and their wires
cph1_0 ph1_0 0 5f
cph1_1 ph1_1 0 5f
cph1_2 ph1_2 0 5f
cph1_3 ph1_3 0 5f
cph1_4 ph1_4 0 5f
cph1_5 ph1_5 0 5f
cph1_6 ph1_6 0 5f
cph1_7 ph1_7 0 5f
cph1_8 ph1_8 0 5f
cph1_9 ph1_9 0 5f
cph1_10 ph1_10 0 5f
cph1_11 ph1_11 0 5f
cph1_12 ph1_12 0 5f
cph1_13 ph1_13 0 5f
cph2_0 ph2_0 0 5f
cph2_1 ph2_1 0 5f
cph2_2 ph2_2 0 5f
cph2_3 ph2_3 0 5f
cph2_4 ph2_4 0 5f
cph2_5 ph2_5 0 5f
cph2_6 ph2_6 0 5f

* dither launched by the logic, precomputed for this clock and reset by the same rtl in icarus
.include $ROOT/build/logic/dither.inc
bdither dither 0 v = {vdd*(1-fast)}*v(dither_0) + {vdd*fast}*v(dither_1)

* start-up stalls with steps of 20 ns, because the rings sit at their trip points with every buffer in its
* high-gain region. Trapezoidal steps stop with "timestep too small" at random switching events, so gear is used,
* and cshunt puts 0.1 fF on every node, the gate nodes inside the models too.
.options method=gear cshunt=1e-16
.control
set num_threads=1
set filetype=binary
save v(vdd) i(vsupply) i(vsense) v(clk) v(rst_n) v(dither) v(xdut.clka) v(xdut.pulse) v(xdut.dither_r)
+ v(ph1_0) v(ph1_1) v(ph1_2) v(ph1_3) v(ph1_4) v(ph1_5) v(ph1_6) v(ph1_7) v(ph1_8) v(ph1_9) v(ph1_10) v(ph1_11)
+ v(ph1_12) v(ph1_13) v(ph2_0) v(ph2_1) v(ph2_2) v(ph2_3) v(ph2_4) v(ph2_5) v(ph2_6)
+ v(xdut.n10) v(xdut.n11) v(xdut.n12) v(xdut.n13) v(xdut.n14) v(xdut.n15) v(xdut.n16)
+ v(xdut.n20) v(xdut.n21) v(xdut.n22) v(xdut.n23) v(xdut.n24) v(xdut.n25) v(xdut.n26)
tran 1n $&tstop 0 5n
write channel.raw
echo "schedule $&treset $&tlevel1 $&tlevel2 $&ttone $&tstop"
.endc
.end
