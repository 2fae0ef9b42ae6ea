channel: thirlo with the logic's dither, supply ramp, zero-input offset, one dc level and a tone from it

.param fast=0
.param fs={1e6*(1+3*fast)}
.param ts={1/fs}
.param fullscale={1u*(1+3*fast)}
.param tramp=1u

* schedule and dither, made from thirlo/logic.py
.include $ROOT/build/logic/channel.inc
.param tfirst={(1-fast)*tfirst_0+fast*tfirst_1}
.param treset={(1-fast)*treset_0+fast*treset_1}
.param tlevel={(1-fast)*tlevel_0+fast*tlevel_1}
.param ttone={(1-fast)*ttone_0+fast*ttone_1}
.param tstop={(1-fast)*tstop_0+fast*tstop_1}
.param dclevel={-0.6*fullscale}
.param amplitude={0.89*fullscale}
.csparam tstop={tstop}
.csparam treset={treset}
.csparam tlevel={tlevel}
.csparam ttone={ttone}

.include $ROOT/cells/detector.spice
.include $ROOT/cells/errext.spice
.include $ROOT/cells/sampler.spice
.include $ROOT/cells/thirlo.spice

* supply with its ramp
* a series resistor on the supply stops the transient with "timestep too small" at vdd
vsupply vdd 0 pwl(0 0 {tramp} {vdd})

* photodiode, 2 pF and 1 GOhm beside it and 100 Ohm of wire to the pin. With the capacitance on the pin side the
* photodiode node had none, and the transient stopped there with "timestep too small".
* the tone at the band edge rises from the dc level at its steepest, with no step for ring 1 to settle from
iphoto 0 photo pwl(0 0 {tlevel} 0 {tlevel+10n} {dclevel})
btone 0 photo i = {amplitude}*sin(2*pi*{fs/64}*(time-{ttone}))*u(time-{ttone})
cphoto photo 0 2p
rphoto photo 0 1g
vsense photo wire 0
rwire wire iin 100

* reference drawn out of the pin, 100 MOhm and 1 pF
iref iref 0 pwl(0 0 {tramp} 1u)
rref iref 0 100meg
cref iref 0 1p

* clock, mode and reset
vclock clock_source 0 pulse(0 {vdd} {tfirst} 1n 1n {ts/2-1n} {ts})
rclock clock_source clk 1k
cclock clk 0 100f
vfast fast_source 0 pwl(0 0 {tramp} {fast*vdd})
rfast fast_source fast 1k
vreset rst_n 0 pwl(0 0 {treset} 0 {treset+1n} {vdd})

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

* dither launched by the logic, fed like the clock
bdither dither_source 0 v = {vdd*(1-fast)}*v(dither_0) + {vdd*fast}*v(dither_1)
rdither dither_source dither 1k
cdither dither 0 100f

.include $ROOT/benches/solver.inc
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
echo "schedule $&treset $&tlevel $&ttone $&tstop"
rusage all
.endc
.end
