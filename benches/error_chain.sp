Thirlo error chain: ring 1, buffers, detector, errext and clkbuf at zero input
.param fast=0
.param fs={1e6*(1+3*fast)}
.param ts={1/fs}
.param samples=2

* the supply, reference and input are dc from the operating point, and ring 1 starts from a set state, so
* it runs in order from its first level and no start-up is simulated. The clock period is set for an advance
* of about 5 levels an edge, so that odd and even levels alternate and every pulse ends within its period.
* The model bench sets it from the tuning run. Run alone, the deck takes ring 1's zero-input advance as 6.1 levels
* a sample, the middle of 5.61 to 6.59 over the corners; any advance of 4.5 to 5.5 an edge puts both parities
* among the three edges.
.param chain_period={ts*5/6.1}
.param lead={ts/4}
.param tstop={lead+(samples+0.75)*chain_period}
.csparam tfirst={lead}
.csparam tstop={tstop}
.csparam period={chain_period}

.include $ROOT/cells/detector.spice
.include $ROOT/cells/errext.spice

vsupply vdd 0 {vdd}
vfast fast_source 0 {fast*vdd}
rfast fast_source fast 1k

* photodiode with 2 pF and 1 GOhm beside it, 100 Ohm of wire
iphoto 0 photo dc 0
cphoto photo 0 2p
rphoto photo 0 1g
rwire photo iin 100

iref iref 0 dc 1u
rref iref 0 100meg
cref iref 0 1p

vclock clock_source 0 pulse(0 {vdd} {lead} 1n 1n {chain_period/2-1n} {chain_period})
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

* next stages: ring 2's diode, the dac's select input, the sampler's first-rank latch inputs
xil_load ring2_in ring2_in 0 0 sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cpulse pulse 0 3f
cs0 s0 0 2f
cs1 s1 0 2f
cs2 s2 0 2f
cs3 s3 0 2f
cs4 s4 0 2f
cs5 s5 0 2f
cs6 s6 0 2f
cs7 s7 0 2f
cs8 s8 0 2f
cs9 s9 0 2f
cs10 s10 0 2f
cs11 s11 0 2f
cs12 s12 0 2f
cs13 s13 0 2f
cclkb clkb 0 30f

.ic v(n10)=0 v(n11)={vdd} v(n12)=0 v(n13)={vdd} v(n14)=0 v(n15)={vdd} v(n16)=0
* errext's latches start reset; the operating point had left one set, and its pulse hid the first edge's
.ic v(xerrext.xs0.state)=0 v(xerrext.xs1.state)=0 v(xerrext.xs2.state)=0 v(xerrext.xs3.state)=0 v(xerrext.xs4.state)=0 v(xerrext.xs5.state)=0 v(xerrext.xs6.state)=0
.ic v(xerrext.xs7.state)=0 v(xerrext.xs8.state)=0 v(xerrext.xs9.state)=0 v(xerrext.xs10.state)=0 v(xerrext.xs11.state)=0 v(xerrext.xs12.state)=0 v(xerrext.xs13.state)=0
.include $ROOT/benches/solver.inc
.control
set num_threads=1
set filetype=binary
save v(clka) v(pulse) v(n10) v(n11) v(n12) v(n13) v(n14) v(n15) v(n16)
+ v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8) v(s9) v(s10) v(s11) v(s12) v(s13)
tran 1n $&tstop 0 5n
write error_chain.raw
echo "window $&tfirst $&tstop"
echo "chain_period $&period"
rusage all
.endc
.end
