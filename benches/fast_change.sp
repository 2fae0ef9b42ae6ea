fast_change: thirlo with the logic held in reset while FAST goes high and back low

* the logic holds DITHER low in reset, so only the input, clock and FAST drive the IP
.param tramp=1u
.param tup=22u
.param tdown=28u
.param tstop=40u
.csparam tup={tup}
.csparam tdown={tdown}
.csparam tstop={tstop}

.include $ROOT/cells/detector.spice
.include $ROOT/cells/errext.spice
.include $ROOT/cells/sampler.spice
.include $ROOT/cells/thirlo.spice

vsupply vdd 0 pwl(0 0 {tramp} {vdd})

* photodiode at zero input, as in the channel bench
iphoto 0 photo 0
cphoto photo 0 2p
rphoto photo 0 1g
rwire photo iin 100

iref iref 0 pwl(0 0 {tramp} 1u)
rref iref 0 100meg
cref iref 0 1p

* the clock follows the mode, 1 MHz in slow mode and 4 MHz in fast mode
vclock_slow clock_slow 0 pulse(0 {vdd} 2.5u 1n 1n 499n 1u)
vclock_fast clock_fast 0 pulse(0 {vdd} 2.5u 1n 1n 124n 250n)
bclock clock_source 0 v = v(clock_slow)*(1-v(mode)) + v(clock_fast)*v(mode)
rclock clock_source clk 1k
cclock clk 0 100f
* the mode changes while both clocks are low
vmode mode 0 pwl(0 0 {tup+1.2u} 0 {tup+1.201u} 1 {tdown+1.2u} 1 {tdown+1.201u} 0)
vfast fast_source 0 pwl(0 0 {tup} 0 {tup+1n} {vdd} {tdown} {vdd} {tdown+1n} 0)
rfast fast_source fast 1k
vdither dither_source 0 0
rdither dither_source dither 1k
cdither dither 0 100f

xdut iin iref clk fast dither
+ ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph1_8 ph1_9 ph1_10 ph1_11 ph1_12 ph1_13
+ ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 vdd 0 thirlo

.include $ROOT/benches/solver.inc
.control
set num_threads=1
set filetype=binary
save v(vdd) v(clk) v(fast)
+ v(xdut.n10) v(xdut.n11) v(xdut.n12) v(xdut.n13) v(xdut.n14) v(xdut.n15) v(xdut.n16)
+ v(xdut.n20) v(xdut.n21) v(xdut.n22) v(xdut.n23) v(xdut.n24) v(xdut.n25) v(xdut.n26)
tran 1n $&tstop 0 5n
write fast_change.raw
echo "switches $&tup $&tdown $&tstop"
rusage all
.endc
.end
