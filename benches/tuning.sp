Thirlo ring 1 tuning against the input current
.param fast=0
.param fclk={1e6*(1+3*fast)}
.param full={1e-6*(1+3*fast)}

* start-up at -1.25 FS, so that -FS is reached by the same step as every other level. Each level then
* settles for settle_step clocks and holds for its periods at 0.75 of the nominal advance; the extracted ring
* runs at 0.80 of it at the fast corner in slow mode. Fast mode settles more slowly in clocks.
* The windows leave a settling bias of up to 0.005 levels, nearly the same at every level, so the best-fit
* line takes it out of the nonlinearity.
.param settle={12/fclk}
.param settle_step={2+1.5*fast}
.param periods={1.35+0.15*fast}
.param edge={0.1/fclk}
.param seg0={(settle_step+periods*14/(0.75*7*(1-1.00/3)))/fclk}
.param seg1={(settle_step+periods*14/(0.75*7*(1-0.75/3)))/fclk}
.param seg2={(settle_step+periods*14/(0.75*7*(1-0.50/3)))/fclk}
.param seg3={(settle_step+periods*14/(0.75*7*(1-0.25/3)))/fclk}
.param seg4={(settle_step+periods*14/(0.75*7*(1)))/fclk}
.param seg5={(settle_step+periods*14/(0.75*7*(1+0.25/3)))/fclk}
.param seg6={(settle_step+periods*14/(0.75*7*(1+0.50/3)))/fclk}
.param seg7={(settle_step+periods*14/(0.75*7*(1+0.75/3)))/fclk}
.param seg8={(settle_step+periods*14/(0.75*7*(1+1.00/3)))/fclk}
.param end0={settle+seg0}
.param end1={end0+seg1}
.param end2={end1+seg2}
.param end3={end2+seg3}
.param end4={end3+seg4}
.param end5={end4+seg5}
.param end6={end5+seg6}
.param end7={end6+seg7}
.param end8={end7+seg8}
.param start0={settle+settle_step/fclk}
.param start1={end0+settle_step/fclk}
.param start2={end1+settle_step/fclk}
.param start3={end2+settle_step/fclk}
.param start4={end3+settle_step/fclk}
.param start5={end4+settle_step/fclk}
.param start6={end5+settle_step/fclk}
.param start7={end6+settle_step/fclk}
.param start8={end7+settle_step/fclk}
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
Ipd 0 IIN PWL(0 0 1u {-1.25*full}
+ {settle} {-1.25*full} {settle+edge} {-full}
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

* level index while the level is measured, half a level less while it settles; drives nothing
Vmark MARK 0 PWL(0 -0.5 {start0} -0.5 {start0+edge} 0
+ {end0} 0 {end0+edge} 0.5 {start1} 0.5 {start1+edge} 1
+ {end1} 1 {end1+edge} 1.5 {start2} 1.5 {start2+edge} 2
+ {end2} 2 {end2+edge} 2.5 {start3} 2.5 {start3+edge} 3
+ {end3} 3 {end3+edge} 3.5 {start4} 3.5 {start4+edge} 4
+ {end4} 4 {end4+edge} 4.5 {start5} 4.5 {start5+edge} 5
+ {end5} 5 {end5+edge} 5.5 {start6} 5.5 {start6+edge} 6
+ {end6} 6 {end6+edge} 6.5 {start7} 6.5 {start7+edge} 7
+ {end7} 7 {end7+edge} 7.5 {start8} 7.5 {start8+edge} 8)
Rmark MARK 0 1Meg

Xbias IREF FAST IIN IL PMATCH PCASC VDD VSS bias
Xring IIN N0 N1 N2 N3 N4 N5 N6 VDD VSS ring1

* ring 2 diode stands in on IL
Xil_load IL IL VSS VSS sg13_lv_nmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* product load. Each buffer drives two NOR2 and two AND2 inputs of the detector, here their input
* devices alone with the channels on the rails. The detector itself switched within nanoseconds at
* every boundary and took 2.5 times the CPU; it moved the -FS period by 0.04%.
.subckt detector_inputs B VDD VSS
Xnor_p B VDD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=2
Xnor_n B VSS VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
Xand_n B VSS VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=2
Xand_p B VDD VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
.ends
Xbuffer0 N0 B0 VDD VSS buffer
Xbuffer1 N1 B1 VDD VSS buffer
Xbuffer2 N2 B2 VDD VSS buffer
Xbuffer3 N3 B3 VDD VSS buffer
Xbuffer4 N4 B4 VDD VSS buffer
Xbuffer5 N5 B5 VDD VSS buffer
Xbuffer6 N6 B6 VDD VSS buffer
Xinputs0 B0 VDD VSS detector_inputs
Xinputs1 B1 VDD VSS detector_inputs
Xinputs2 B2 VDD VSS detector_inputs
Xinputs3 B3 VDD VSS detector_inputs
Xinputs4 B4 VDD VSS detector_inputs
Xinputs5 B5 VDD VSS detector_inputs
Xinputs6 B6 VDD VSS detector_inputs

* with every tolerance tightened tenfold the advances rose together by 0.002 to 0.006 levels and the
* nonlinearity moved by 0.001% of span
.options reltol=2e-5 method=gear klu

.control
set num_threads=1
save v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(mark)
tran $&step $&stop_time
set wr_singlescale
set wr_vecnames
wrdata tuning_nodes.txt v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(mark)
rusage all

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
