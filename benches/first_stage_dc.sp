Thirlo first stage at one dc input: ring 1, buffers, detector, errext, sampler and clkbuf
.param fast=0
.param fs={1e6*(1+3*fast)}
.param ts={1/fs}
.param level=0
.param samples=1

* the supply, reference and input are dc from the operating point, and ring 1 starts from a set state, so
* it runs in order from its first level and no start-up is simulated. Its advance then settles with a time
* constant of about 0.5 us in slow mode and 0.28 us in fast mode, about 6% of full scale high at the start,
* so the clock starts after 2.5 time constants. The last pulse lasts up to 0.65 of a period at -0.6 of full
* scale.
.param lead={0.7u+0.55u*(1-fast)}
.param tstop={lead+(samples+0.7)*ts}
.csparam tfirst={lead}
.csparam tstop={tstop}

.include $ROOT/cells/detector.spice
.include $ROOT/cells/errext.spice
.include $ROOT/cells/sampler.spice

vsupply vdd 0 {vdd}
vfast fast_source 0 {fast*vdd}
rfast fast_source fast 1k

* photodiode with 2 pF and 1 GOhm beside it, 100 Ohm of wire. The input rises from zero over 50 ns, because the
* operating point at -0.6 of full scale failed at the slow corner.
iphoto 0 photo pwl(0 0 50n {level*(1+3*fast)*1u})
cphoto photo 0 2p
rphoto photo 0 1g
rwire photo iin 100

iref iref 0 dc 1u
rref iref 0 100meg
cref iref 0 1p

vclock clock_source 0 pulse(0 {vdd} {lead} 1n 1n {ts/2-1n} {ts})
rclock clock_source clk 1k
cclock clk 0 100f

xbias iref fast iin ring2_in pmatch pcasc vdd 0 bias
xring1 iin n10 n11 n12 n13 n14 n15 n16 vdd 0 ring1
xb10 n10 b10 vdd 0 buffer
xb11 n11 b11 vdd 0 buffer
xb12 n12 b12 vdd 0 buffer
xb13 n13 b13 vdd 0 buffer
xb14 n14 b14 vdd 0 buffer
xb15 n15 b15 vdd 0 buffer
xb16 n16 b16 vdd 0 buffer
xdetector b10 b11 b12 b13 b14 b15 b16 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 vdd 0 detector
xerrext t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 clka
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 pulse vdd 0 errext
xclkbuf clk clka clkb vdd 0 clkbuf

xsampler s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 0 0 0 0 0 0 0 0 clka clkb
+ ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph1_8 ph1_9 ph1_10 ph1_11 ph1_12 ph1_13
+ ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 dither_r vdd 0 sampler

* next stages: ring 2's diode, the dac's select input, the logic's inputs on PH1
xil_load ring2_in ring2_in 0 0 sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cpulse pulse 0 3f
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

.ic v(n10)=0 v(n11)={vdd} v(n12)=0 v(n13)={vdd} v(n14)=0 v(n15)={vdd} v(n16)=0
* errext's latches start reset; the operating point had left one set, and its pulse hid the first edge's
.ic v(xerrext.xs0.state)=0 v(xerrext.xs1.state)=0 v(xerrext.xs2.state)=0 v(xerrext.xs3.state)=0 v(xerrext.xs4.state)=0 v(xerrext.xs5.state)=0 v(xerrext.xs6.state)=0
.ic v(xerrext.xs7.state)=0 v(xerrext.xs8.state)=0 v(xerrext.xs9.state)=0 v(xerrext.xs10.state)=0 v(xerrext.xs11.state)=0 v(xerrext.xs12.state)=0 v(xerrext.xs13.state)=0
.include $ROOT/benches/solver.inc
.control
set num_threads=1
set filetype=binary
save v(clka) v(pulse)
+ v(ph1_0) v(ph1_1) v(ph1_2) v(ph1_3) v(ph1_4) v(ph1_5) v(ph1_6) v(ph1_7) v(ph1_8) v(ph1_9) v(ph1_10) v(ph1_11)
+ v(ph1_12) v(ph1_13)
tran 1n $&tstop 0 5n
write first_stage_dc.raw
echo "window $&tfirst $&tstop"
rusage all
.endc
.end
