Thirlo ring noise: both rings' stage currents referred to their diode inputs
.param fast=0

* the ring nodes are held at mid-supply, so every stage's starve devices carry their running current; the
* noise of the summed PMOS starve current, which the ring's frequency follows, is referred to the diode's input
vsupply vdd 0 {vdd}
vfast fast_source 0 {fast*vdd}
rfast fast_source fast 1k
iref iref 0 dc 1u
rref iref 0 100meg
cref iref 0 1p

iphoto 0 iin dc 0 ac 1
cphoto iin 0 2p
rphoto iin 0 1g

xbias iref fast iin bias_il pmatch pcasc vdd 0 bias

vsense1 vdd vdd_ring1 0
xring1 iin n10 n11 n12 n13 n14 n15 n16 vdd_ring1 0 ring1
vhold10 n10 0 {vdd/2}
vhold11 n11 0 {vdd/2}
vhold12 n12 0 {vdd/2}
vhold13 n13 0 {vdd/2}
vhold14 n14 0 {vdd/2}
vhold15 n15 0 {vdd/2}
vhold16 n16 0 {vdd/2}
hout1 out1 0 vsense1 1

* ring 2's diode current is read by vil, and iring2 is the input that its noise is referred to
vil bias_il il 0
iring2 0 il dc 0 ac 1
xdac 0 0 pmatch pcasc il vdd 0 dac
vsense2 vdd vdd_ring2 0
xring2 il n20 n21 n22 n23 n24 n25 n26 vdd_ring2 0 ring2
vhold20 n20 0 {vdd/2}
vhold21 n21 0 {vdd/2}
vhold22 n22 0 {vdd/2}
vhold23 n23 0 {vdd/2}
vhold24 n24 0 {vdd/2}
vhold25 n25 0 {vdd/2}
vhold26 n26 0 {vdd/2}
hout2 out2 0 vsense2 1

* the default sparse solver; KLU gives wrong noise
.control
set num_threads=1
op
print i(vil) > ring_noise_dc.txt
noise v(out1) iphoto dec 10 100 10meg
setplot noise1
wrdata ring1_noise.txt inoise_spectrum
noise v(out2) iring2 dec 10 100 10meg
setplot noise3
wrdata ring2_noise.txt inoise_spectrum
rusage all
.endc
.end
