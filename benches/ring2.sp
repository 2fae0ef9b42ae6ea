Thirlo ring 2 and dac under known pulse widths and dither
.param fast=0
.param fs={1e6*(1+3*fast)}
.param ts={1/fs}
.param level={ts/7.3}
.param delay=2n
.param edge=0.2n

* schedule: settling, 14 quiet samples, 48 samples with pulse and dither
.param tquiet={12*ts}
.param quiet=14
.param pulsed=48
.param tpulse={tquiet+quiet*ts}
.param tstop={tpulse+(pulsed+0.5)*ts}
.csparam clock_rate={fs}
.csparam supply={vdd}
.csparam quiet_start={tquiet}
.csparam quiet_samples={quiet}
.csparam pulsed_samples={pulsed}
.csparam stop_time={tstop}
.csparam step={ts/200}

* supply, mode and reference
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vfast fast_source 0 {fast*vdd}
Rfast fast_source FAST 1k
Iref IREF 0 dc 1u
Rref IREF 0 100Meg
Cref IREF 0 1p

* pulse k starts after clock edge k and lasts 0.5, 1.5, 2.5 or 3.5 ring-1 levels, in a 16-sample order that
* runs three times. The order makes a sample's width and dither nearly uncorrelated with the previous sample's.
Vpulse pulse_source 0 PWL(0 0
+ {tpulse+0*ts+delay} 0 {tpulse+0*ts+delay+edge} {vdd} {tpulse+0*ts+delay+2.5*level} {vdd} {tpulse+0*ts+delay+2.5*level+edge} 0
+ {tpulse+1*ts+delay} 0 {tpulse+1*ts+delay+edge} {vdd} {tpulse+1*ts+delay+3.5*level} {vdd} {tpulse+1*ts+delay+3.5*level+edge} 0
+ {tpulse+2*ts+delay} 0 {tpulse+2*ts+delay+edge} {vdd} {tpulse+2*ts+delay+2.5*level} {vdd} {tpulse+2*ts+delay+2.5*level+edge} 0
+ {tpulse+3*ts+delay} 0 {tpulse+3*ts+delay+edge} {vdd} {tpulse+3*ts+delay+3.5*level} {vdd} {tpulse+3*ts+delay+3.5*level+edge} 0
+ {tpulse+4*ts+delay} 0 {tpulse+4*ts+delay+edge} {vdd} {tpulse+4*ts+delay+2.5*level} {vdd} {tpulse+4*ts+delay+2.5*level+edge} 0
+ {tpulse+5*ts+delay} 0 {tpulse+5*ts+delay+edge} {vdd} {tpulse+5*ts+delay+1.5*level} {vdd} {tpulse+5*ts+delay+1.5*level+edge} 0
+ {tpulse+6*ts+delay} 0 {tpulse+6*ts+delay+edge} {vdd} {tpulse+6*ts+delay+1.5*level} {vdd} {tpulse+6*ts+delay+1.5*level+edge} 0
+ {tpulse+7*ts+delay} 0 {tpulse+7*ts+delay+edge} {vdd} {tpulse+7*ts+delay+0.5*level} {vdd} {tpulse+7*ts+delay+0.5*level+edge} 0
+ {tpulse+8*ts+delay} 0 {tpulse+8*ts+delay+edge} {vdd} {tpulse+8*ts+delay+0.5*level} {vdd} {tpulse+8*ts+delay+0.5*level+edge} 0
+ {tpulse+9*ts+delay} 0 {tpulse+9*ts+delay+edge} {vdd} {tpulse+9*ts+delay+2.5*level} {vdd} {tpulse+9*ts+delay+2.5*level+edge} 0
+ {tpulse+10*ts+delay} 0 {tpulse+10*ts+delay+edge} {vdd} {tpulse+10*ts+delay+3.5*level} {vdd} {tpulse+10*ts+delay+3.5*level+edge} 0
+ {tpulse+11*ts+delay} 0 {tpulse+11*ts+delay+edge} {vdd} {tpulse+11*ts+delay+1.5*level} {vdd} {tpulse+11*ts+delay+1.5*level+edge} 0
+ {tpulse+12*ts+delay} 0 {tpulse+12*ts+delay+edge} {vdd} {tpulse+12*ts+delay+3.5*level} {vdd} {tpulse+12*ts+delay+3.5*level+edge} 0
+ {tpulse+13*ts+delay} 0 {tpulse+13*ts+delay+edge} {vdd} {tpulse+13*ts+delay+0.5*level} {vdd} {tpulse+13*ts+delay+0.5*level+edge} 0
+ {tpulse+14*ts+delay} 0 {tpulse+14*ts+delay+edge} {vdd} {tpulse+14*ts+delay+0.5*level} {vdd} {tpulse+14*ts+delay+0.5*level+edge} 0
+ {tpulse+15*ts+delay} 0 {tpulse+15*ts+delay+edge} {vdd} {tpulse+15*ts+delay+1.5*level} {vdd} {tpulse+15*ts+delay+1.5*level+edge} 0
+ {tpulse+16*ts+delay} 0 {tpulse+16*ts+delay+edge} {vdd} {tpulse+16*ts+delay+2.5*level} {vdd} {tpulse+16*ts+delay+2.5*level+edge} 0
+ {tpulse+17*ts+delay} 0 {tpulse+17*ts+delay+edge} {vdd} {tpulse+17*ts+delay+3.5*level} {vdd} {tpulse+17*ts+delay+3.5*level+edge} 0
+ {tpulse+18*ts+delay} 0 {tpulse+18*ts+delay+edge} {vdd} {tpulse+18*ts+delay+2.5*level} {vdd} {tpulse+18*ts+delay+2.5*level+edge} 0
+ {tpulse+19*ts+delay} 0 {tpulse+19*ts+delay+edge} {vdd} {tpulse+19*ts+delay+3.5*level} {vdd} {tpulse+19*ts+delay+3.5*level+edge} 0
+ {tpulse+20*ts+delay} 0 {tpulse+20*ts+delay+edge} {vdd} {tpulse+20*ts+delay+2.5*level} {vdd} {tpulse+20*ts+delay+2.5*level+edge} 0
+ {tpulse+21*ts+delay} 0 {tpulse+21*ts+delay+edge} {vdd} {tpulse+21*ts+delay+1.5*level} {vdd} {tpulse+21*ts+delay+1.5*level+edge} 0
+ {tpulse+22*ts+delay} 0 {tpulse+22*ts+delay+edge} {vdd} {tpulse+22*ts+delay+1.5*level} {vdd} {tpulse+22*ts+delay+1.5*level+edge} 0
+ {tpulse+23*ts+delay} 0 {tpulse+23*ts+delay+edge} {vdd} {tpulse+23*ts+delay+0.5*level} {vdd} {tpulse+23*ts+delay+0.5*level+edge} 0
+ {tpulse+24*ts+delay} 0 {tpulse+24*ts+delay+edge} {vdd} {tpulse+24*ts+delay+0.5*level} {vdd} {tpulse+24*ts+delay+0.5*level+edge} 0
+ {tpulse+25*ts+delay} 0 {tpulse+25*ts+delay+edge} {vdd} {tpulse+25*ts+delay+2.5*level} {vdd} {tpulse+25*ts+delay+2.5*level+edge} 0
+ {tpulse+26*ts+delay} 0 {tpulse+26*ts+delay+edge} {vdd} {tpulse+26*ts+delay+3.5*level} {vdd} {tpulse+26*ts+delay+3.5*level+edge} 0
+ {tpulse+27*ts+delay} 0 {tpulse+27*ts+delay+edge} {vdd} {tpulse+27*ts+delay+1.5*level} {vdd} {tpulse+27*ts+delay+1.5*level+edge} 0
+ {tpulse+28*ts+delay} 0 {tpulse+28*ts+delay+edge} {vdd} {tpulse+28*ts+delay+3.5*level} {vdd} {tpulse+28*ts+delay+3.5*level+edge} 0
+ {tpulse+29*ts+delay} 0 {tpulse+29*ts+delay+edge} {vdd} {tpulse+29*ts+delay+0.5*level} {vdd} {tpulse+29*ts+delay+0.5*level+edge} 0
+ {tpulse+30*ts+delay} 0 {tpulse+30*ts+delay+edge} {vdd} {tpulse+30*ts+delay+0.5*level} {vdd} {tpulse+30*ts+delay+0.5*level+edge} 0
+ {tpulse+31*ts+delay} 0 {tpulse+31*ts+delay+edge} {vdd} {tpulse+31*ts+delay+1.5*level} {vdd} {tpulse+31*ts+delay+1.5*level+edge} 0
+ {tpulse+32*ts+delay} 0 {tpulse+32*ts+delay+edge} {vdd} {tpulse+32*ts+delay+2.5*level} {vdd} {tpulse+32*ts+delay+2.5*level+edge} 0
+ {tpulse+33*ts+delay} 0 {tpulse+33*ts+delay+edge} {vdd} {tpulse+33*ts+delay+3.5*level} {vdd} {tpulse+33*ts+delay+3.5*level+edge} 0
+ {tpulse+34*ts+delay} 0 {tpulse+34*ts+delay+edge} {vdd} {tpulse+34*ts+delay+2.5*level} {vdd} {tpulse+34*ts+delay+2.5*level+edge} 0
+ {tpulse+35*ts+delay} 0 {tpulse+35*ts+delay+edge} {vdd} {tpulse+35*ts+delay+3.5*level} {vdd} {tpulse+35*ts+delay+3.5*level+edge} 0
+ {tpulse+36*ts+delay} 0 {tpulse+36*ts+delay+edge} {vdd} {tpulse+36*ts+delay+2.5*level} {vdd} {tpulse+36*ts+delay+2.5*level+edge} 0
+ {tpulse+37*ts+delay} 0 {tpulse+37*ts+delay+edge} {vdd} {tpulse+37*ts+delay+1.5*level} {vdd} {tpulse+37*ts+delay+1.5*level+edge} 0
+ {tpulse+38*ts+delay} 0 {tpulse+38*ts+delay+edge} {vdd} {tpulse+38*ts+delay+1.5*level} {vdd} {tpulse+38*ts+delay+1.5*level+edge} 0
+ {tpulse+39*ts+delay} 0 {tpulse+39*ts+delay+edge} {vdd} {tpulse+39*ts+delay+0.5*level} {vdd} {tpulse+39*ts+delay+0.5*level+edge} 0
+ {tpulse+40*ts+delay} 0 {tpulse+40*ts+delay+edge} {vdd} {tpulse+40*ts+delay+0.5*level} {vdd} {tpulse+40*ts+delay+0.5*level+edge} 0
+ {tpulse+41*ts+delay} 0 {tpulse+41*ts+delay+edge} {vdd} {tpulse+41*ts+delay+2.5*level} {vdd} {tpulse+41*ts+delay+2.5*level+edge} 0
+ {tpulse+42*ts+delay} 0 {tpulse+42*ts+delay+edge} {vdd} {tpulse+42*ts+delay+3.5*level} {vdd} {tpulse+42*ts+delay+3.5*level+edge} 0
+ {tpulse+43*ts+delay} 0 {tpulse+43*ts+delay+edge} {vdd} {tpulse+43*ts+delay+1.5*level} {vdd} {tpulse+43*ts+delay+1.5*level+edge} 0
+ {tpulse+44*ts+delay} 0 {tpulse+44*ts+delay+edge} {vdd} {tpulse+44*ts+delay+3.5*level} {vdd} {tpulse+44*ts+delay+3.5*level+edge} 0
+ {tpulse+45*ts+delay} 0 {tpulse+45*ts+delay+edge} {vdd} {tpulse+45*ts+delay+0.5*level} {vdd} {tpulse+45*ts+delay+0.5*level+edge} 0
+ {tpulse+46*ts+delay} 0 {tpulse+46*ts+delay+edge} {vdd} {tpulse+46*ts+delay+0.5*level} {vdd} {tpulse+46*ts+delay+0.5*level+edge} 0
+ {tpulse+47*ts+delay} 0 {tpulse+47*ts+delay+edge} {vdd} {tpulse+47*ts+delay+1.5*level} {vdd} {tpulse+47*ts+delay+1.5*level+edge} 0)
Rpulse pulse_source PULSE 1k

* dither 1110 0001 0011 0101, three times, so each width is seen with either bit
Vdither dither_source 0 PWL(0 0
+ {tpulse+0*ts+delay} 0 {tpulse+0*ts+delay+edge} {vdd}
+ {tpulse+3*ts+delay} {vdd} {tpulse+3*ts+delay+edge} 0
+ {tpulse+7*ts+delay} 0 {tpulse+7*ts+delay+edge} {vdd}
+ {tpulse+8*ts+delay} {vdd} {tpulse+8*ts+delay+edge} 0
+ {tpulse+10*ts+delay} 0 {tpulse+10*ts+delay+edge} {vdd}
+ {tpulse+12*ts+delay} {vdd} {tpulse+12*ts+delay+edge} 0
+ {tpulse+13*ts+delay} 0 {tpulse+13*ts+delay+edge} {vdd}
+ {tpulse+14*ts+delay} {vdd} {tpulse+14*ts+delay+edge} 0
+ {tpulse+15*ts+delay} 0 {tpulse+15*ts+delay+edge} {vdd}
+ {tpulse+19*ts+delay} {vdd} {tpulse+19*ts+delay+edge} 0
+ {tpulse+23*ts+delay} 0 {tpulse+23*ts+delay+edge} {vdd}
+ {tpulse+24*ts+delay} {vdd} {tpulse+24*ts+delay+edge} 0
+ {tpulse+26*ts+delay} 0 {tpulse+26*ts+delay+edge} {vdd}
+ {tpulse+28*ts+delay} {vdd} {tpulse+28*ts+delay+edge} 0
+ {tpulse+29*ts+delay} 0 {tpulse+29*ts+delay+edge} {vdd}
+ {tpulse+30*ts+delay} {vdd} {tpulse+30*ts+delay+edge} 0
+ {tpulse+31*ts+delay} 0 {tpulse+31*ts+delay+edge} {vdd}
+ {tpulse+35*ts+delay} {vdd} {tpulse+35*ts+delay+edge} 0
+ {tpulse+39*ts+delay} 0 {tpulse+39*ts+delay+edge} {vdd}
+ {tpulse+40*ts+delay} {vdd} {tpulse+40*ts+delay+edge} 0
+ {tpulse+42*ts+delay} 0 {tpulse+42*ts+delay+edge} {vdd}
+ {tpulse+44*ts+delay} {vdd} {tpulse+44*ts+delay+edge} 0
+ {tpulse+45*ts+delay} 0 {tpulse+45*ts+delay+edge} {vdd}
+ {tpulse+46*ts+delay} {vdd} {tpulse+46*ts+delay+edge} 0
+ {tpulse+47*ts+delay} 0 {tpulse+47*ts+delay+edge} {vdd})
Rdither dither_source DITHER_R 1k

Xbias IREF FAST IR1 IL PMATCH PCASC VDD VSS bias
Xdac PULSE DITHER_R PMATCH PCASC IL VDD VSS dac
Xring IL N0 N1 N2 N3 N4 N5 N6 VDD VSS ring2

* ring 1 diode stands in on IR1
Xir1_load IR1 IR1 VSS VSS sg13_lv_nmos w=16u l=6u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* buffers, each driving one sampler latch input of about 2 fF
Xbuffer0 N0 B0 VDD VSS buffer
Xbuffer1 N1 B1 VDD VSS buffer
Xbuffer2 N2 B2 VDD VSS buffer
Xbuffer3 N3 B3 VDD VSS buffer
Xbuffer4 N4 B4 VDD VSS buffer
Xbuffer5 N5 B5 VDD VSS buffer
Xbuffer6 N6 B6 VDD VSS buffer
Clatch0 B0 VSS 2f
Clatch1 B1 VSS 2f
Clatch2 B2 VSS 2f
Clatch3 B3 VSS 2f
Clatch4 B4 VSS 2f
Clatch5 B5 VSS 2f
Clatch6 B6 VSS 2f

* wires between the blocks
cw_pulse PULSE VSS 2f
cw_dither_r DITHER_R VSS 2f
cw_il IL VSS 2f
cw_ir1 IR1 VSS 2f
cw_pmatch PMATCH VSS 2f
cw_pcasc PCASC VSS 2f

* The ring starts from a set state rather than from its trip point, so its phase at the first pulse is the
* same for any solver setting. Started from a supply ramp, the phase moved by up to half a ring period between
* tolerance settings, and the fitted gains with it.
.ic v(n0)=0 v(n1)={vdd} v(n2)=0 v(n3)={vdd} v(n4)=0 v(n5)={vdd} v(n6)=0
.include $ROOT/benches/solver.inc

.control
set num_threads=1
set filetype=binary
save v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(pulse) v(dither_r)
tran $&step $&stop_time 0 $&step
write ring2.raw
echo "clock_rate $&clock_rate supply $&supply quiet_start $&quiet_start quiet_samples $&quiet_samples pulsed_samples $&pulsed_samples" > ring2_setup.txt
rusage all
.endc
.end
