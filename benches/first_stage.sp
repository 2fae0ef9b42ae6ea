first_stage: bias, ring 1, buffers, detector, errext, sampler and clkbuf at both ends of the input range

.param fast=0
.param fs={1e6*(1+3*fast)}
.param ts={1/fs}
.param fullscale={1u*(1+3*fast)}
.param tramp=1u
.param tclock={2u-0.25u*fast}
* slow mode: ring 1 runs in order only from 2.2 to 3.8 us over the corners, and at tt a pulse that CLKA set at 3.5 us
* lasted until 4.8 us, so counting starts at 5.5 us
.param settle={3-2*fast}
.param low_samples={2-2*fast}
.param high_samples=2

* fast mode: 16 samples at a dc input where ring 1 advances 5.00 levels a sample at the fast corner, so the 14 after
* the input has settled step through every boundary, and a clock phase that puts CLKA within 0.1 level of each. Any
* change to the circuit moves ring 1's phase from start-up on (rewiring errext's resets moved it by 5.5 levels), and
* boundaries_reached falls until both are set again.
.param boundary_samples={16*fast}
.param boundary_level=-0.3985
.param boundary_input={boundary_level*fullscale}
.param tphase={-10.1n*fast}

.param tcount={tclock+(settle+0.5)*ts}
.param first_input={boundary_input*fast-fullscale*(1-fast)}
.param thigh={tcount+(boundary_samples+low_samples)*ts+20n}
.param tstop={thigh+high_samples*ts+ts/4}
.csparam tfirst={tcount+tphase}
.csparam tstop={tstop}

.include $ROOT/cells/detector.spice
.include $ROOT/cells/errext.spice
.include $ROOT/cells/sampler.spice

* one supply a block
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vsupply_ring1 vdd_ring1 0 pwl(0 0 {tramp} {vdd})
vsupply_buffer vdd_buffer 0 pwl(0 0 {tramp} {vdd})
vsupply_detector vdd_detector 0 pwl(0 0 {tramp} {vdd})
vsupply_errext vdd_errext 0 pwl(0 0 {tramp} {vdd})
vsupply_clock vdd_clock 0 pwl(0 0 {tramp} {vdd})
vsupply_sampler vdd_sampler 0 pwl(0 0 {tramp} {vdd})

* photodiode, 2 pF and 1 GOhm beside it and 100 Ohm of wire to the pin. Ring 1 follows a step of the input within
* about a sample and a ramp by about a sample's lag, so the ends of the range are held as steps.
iphoto 0 photo pwl(0 0 {tcount-ts} 0 {tcount-ts/2} {first_input} {thigh} {first_input} {thigh+10n} {fullscale})
cphoto photo 0 2p
rphoto photo 0 1g
rwire photo iin 100

* reference drawn out of the pin, 100 MOhm and 1 pF
iref iref 0 pwl(0 0 {tramp} 1u)
rref iref 0 100meg
cref iref 0 1p

* clock and mode
vclock clock_source 0 pulse(0 {vdd} {tclock+ts/2+tphase} 1n 1n {ts/2-1n} {ts})
rclock clock_source clk 1k
cclock clk 0 100f
vfast fast_source 0 pwl(0 0 {tramp} {fast*vdd})
rfast fast_source fast 1k
vdither dither_source 0 0
rdither dither_source dither 1k
cdither dither 0 100f

xbias iref fast iin ring2_in pmatch pcasc vdd 0 bias
xring1 iin n10 n11 n12 n13 n14 n15 n16 vdd_ring1 0 ring1
xb10 n10 b10 vdd_buffer 0 buffer
xb11 n11 b11 vdd_buffer 0 buffer
xb12 n12 b12 vdd_buffer 0 buffer
xb13 n13 b13 vdd_buffer 0 buffer
xb14 n14 b14 vdd_buffer 0 buffer
xb15 n15 b15 vdd_buffer 0 buffer
xb16 n16 b16 vdd_buffer 0 buffer
xdetector b10 b11 b12 b13 b14 b15 b16 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 vdd_detector 0 detector
xerrext t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 clka
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 pulse vdd_errext 0 errext
xclkbuf clk clka clkb vdd_clock 0 clkbuf
xsampler s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 0 0 0 0 0 0 0 dither clka clkb
+ ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 ph1_7 ph1_8 ph1_9 ph1_10 ph1_11 ph1_12 ph1_13
+ ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 dither_r vdd_sampler 0 sampler

* next stages: ring 2's diode on IL, the dac's select inputs on PULSE, the logic's inputs on PH1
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

.include $ROOT/benches/solver.inc
.control
set num_threads=1
set filetype=binary
save v(clka) v(pulse) v(n10) v(n11) v(n12) v(n13) v(n14) v(n15) v(n16)
+ v(ph1_0) v(ph1_1) v(ph1_2) v(ph1_3) v(ph1_4) v(ph1_5) v(ph1_6) v(ph1_7) v(ph1_8) v(ph1_9) v(ph1_10) v(ph1_11)
+ v(ph1_12) v(ph1_13)
tran 1n $&tstop 0 5n
write first_stage.raw
echo "window $&tfirst $&tstop"
rusage all
.endc
.end
