Thirlo ring 1 tuning against the input current
.param fast=0
.param fclk={1e6*(1+3*fast)}
.param full={1e-6*(1+3*fast)}

* start-up takes about 10 us in either mode
* segment lengths, 21 periods at 0.75 of the nominal advance plus 3 clocks to settle
.param settle={max(15/fclk, 12u)}
.param edge=100n
.param seg0={(3+21*14/(0.75*7*(1-1.00/3)))/fclk}
.param seg1={(3+21*14/(0.75*7*(1-0.75/3)))/fclk}
.param seg2={(3+21*14/(0.75*7*(1-0.50/3)))/fclk}
.param seg3={(3+21*14/(0.75*7*(1-0.25/3)))/fclk}
.param seg4={(3+21*14/(0.75*7))/fclk}
.param seg5={(3+21*14/(0.75*7*(1+0.25/3)))/fclk}
.param seg6={(3+21*14/(0.75*7*(1+0.50/3)))/fclk}
.param seg7={(3+21*14/(0.75*7*(1+0.75/3)))/fclk}
.param seg8={(3+21*14/(0.75*7*(1+1.00/3)))/fclk}
.param end0={settle+seg0}
.param end1={end0+seg1}
.param end2={end1+seg2}
.param end3={end2+seg3}
.param end4={end3+seg4}
.param end5={end4+seg5}
.param end6={end5+seg6}
.param end7={end6+seg7}
.param end8={end7+seg8}
.csparam clock_rate={fclk}
.csparam full_scale={full}
.csparam supply={vdd}
.csparam stop_time={end8}
.csparam step={1/(20*fclk)}

* supply, mode and reference
* the reference and the photodiode start with the supply. Drawn from an unpowered
* chip, -FS pulled IIN to about -0.8 V and the operating point failed at the slow corner.
Vdd VDD 0 PWL(0 0 1u {vdd})
Vss VSS 0 0
Vfast FAST 0 PWL(0 0 1u {fast*vdd})
Iref IREF 0 PWL(0 0 1u 1u)
Rref IREF 0 100Meg
Cref IREF 0 1p

* photodiode, stepped over +-full scale
Ipd 0 IIN PWL(0 0 1u {-full}
+ {end0} {-full} {end0+edge} {-0.75*full}
+ {end1} {-0.75*full} {end1+edge} {-0.50*full}
+ {end2} {-0.50*full} {end2+edge} {-0.25*full}
+ {end3} {-0.25*full} {end3+edge} 0
+ {end4} 0 {end4+edge} {0.25*full}
+ {end5} {0.25*full} {end5+edge} {0.50*full}
+ {end6} {0.50*full} {end6+edge} {0.75*full}
+ {end7} {0.75*full} {end7+edge} {full})
Rpd IIN 0 1G
Cpd IIN 0 2p

* segment index for the measurement, -1 during start-up, drives nothing
Vmark MARK 0 PWL(0 -1 {settle} -1 {settle+edge} 0
+ {end0} 0 {end0+edge} 1 {end1} 1 {end1+edge} 2 {end2} 2 {end2+edge} 3
+ {end3} 3 {end3+edge} 4 {end4} 4 {end4+edge} 5 {end5} 5 {end5+edge} 6
+ {end6} 6 {end6+edge} 7 {end7} 7 {end7+edge} 8)
Rmark MARK 0 1Meg

Xbias IREF FAST IIN IL PMATCH PCASC VDD VSS bias
Xring IIN N0 N1 N2 N3 N4 N5 N6 VDD VSS ring1

* ring 2 diode stands in on IL
Xil_load IL IL VSS VSS sg13_lv_nmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* each node drives one buffer input, about 2 fF of gate
Cbuffer0 N0 VSS 2f
Cbuffer1 N1 VSS 2f
Cbuffer2 N2 VSS 2f
Cbuffer3 N3 VSS 2f
Cbuffer4 N4 VSS 2f
Cbuffer5 N5 VSS 2f
Cbuffer6 N6 VSS 2f

.options reltol=1e-5 method=gear klu

.control
set num_threads=1
save v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(mark)
tran $&step $&stop_time
set wr_singlescale
set wr_vecnames
wrdata tuning_nodes.txt v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(mark)

* saturation margins at +full scale, at the end of the run. The switched
* reference units are open in fast mode, so their margins apply to slow mode only.
let margin = 1000*(abs(@n.xbias.xref_main0.nsg13_lv_pmos[vds]) - abs(@n.xbias.xref_main0.nsg13_lv_pmos[vdss]))
echo "margin_ref_main_mv = $&margin"
let margin = 1000*(abs(@n.xbias.xref_cascode0.nsg13_lv_pmos[vds]) - abs(@n.xbias.xref_cascode0.nsg13_lv_pmos[vdss]))
echo "margin_ref_cascode_mv = $&margin"
let margin = 1000*(abs(@n.xbias.xref_main1.nsg13_lv_pmos[vds]) - abs(@n.xbias.xref_main1.nsg13_lv_pmos[vdss]))
echo "margin_ref_switched_main_mv = $&margin"
let margin = 1000*(abs(@n.xbias.xref_cascode1.nsg13_lv_pmos[vds]) - abs(@n.xbias.xref_cascode1.nsg13_lv_pmos[vdss]))
echo "margin_ref_switched_cascode_mv = $&margin"
let margin = 1000*(abs(@n.xbias.xr1_main0.nsg13_lv_pmos[vds]) - abs(@n.xbias.xr1_main0.nsg13_lv_pmos[vdss]))
echo "margin_r1_main_mv = $&margin"
let margin = 1000*(abs(@n.xbias.xr1_cascode0.nsg13_lv_pmos[vds]) - abs(@n.xbias.xr1_cascode0.nsg13_lv_pmos[vdss]))
echo "margin_r1_cascode_mv = $&margin"
let margin = 1000*(abs(@n.xbias.xil_main0.nsg13_lv_pmos[vds]) - abs(@n.xbias.xil_main0.nsg13_lv_pmos[vdss]))
echo "margin_il_main_mv = $&margin"
let margin = 1000*(abs(@n.xbias.xil_cascode0.nsg13_lv_pmos[vds]) - abs(@n.xbias.xil_cascode0.nsg13_lv_pmos[vdss]))
echo "margin_il_cascode_mv = $&margin"
let margin = 1000*(abs(@n.xbias.xmatch_main0.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmatch_main0.nsg13_lv_pmos[vdss]))
echo "margin_match_main_mv = $&margin"
let margin = 1000*(abs(@n.xbias.xmatch_cascode0.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmatch_cascode0.nsg13_lv_pmos[vdss]))
echo "margin_match_cascode_mv = $&margin"
let margin = 1000*(abs(@n.xbias.xcopy_main0.nsg13_lv_pmos[vds]) - abs(@n.xbias.xcopy_main0.nsg13_lv_pmos[vdss]))
echo "margin_copy_main_mv = $&margin"
let margin = 1000*(abs(@n.xbias.xcopy_sink.nsg13_lv_nmos[vds]) - abs(@n.xbias.xcopy_sink.nsg13_lv_nmos[vdss]))
echo "margin_copy_sink_mv = $&margin"
echo "clock_rate $&clock_rate full_scale $&full_scale supply $&supply" > tuning_setup.txt
.endc
.end
