Thirlo bias bank margins and output currents at +full scale
.param fast=0
.param full={1e-6*(1+3*fast)}

* supply, mode and reference
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vfast FAST 0 {fast*vdd}
Iref IREF 0 dc 1u
Rref IREF 0 100Meg
Cref IREF 0 1p

* photodiode at +full scale
Ipd 0 IIN dc {full}
Rpd IIN 0 1G
Cpd IIN 0 2p

* loads as in the channel, pulse and dither steered into ring 2
Xbias IREF FAST IIN RING2_IN PMATCH PCASC VDD VSS bias
Xring1 IIN N10 N11 N12 N13 N14 N15 N16 VDD VSS ring1
Xdac VDD VDD PMATCH PCASC RING2_IN VDD VSS dac
Xring2 RING2_IN N20 N21 N22 N23 N24 N25 N26 VDD VSS ring2

.options reltol=1e-5 klu

.control
set num_threads=1
op

* output currents, summed over the cascode units
let current = 0
let current = current + abs(@n.xbias.xr1_cascode0.nsg13_lv_pmos[ids])
let current = current + abs(@n.xbias.xr1_cascode1.nsg13_lv_pmos[ids])
let current = current + abs(@n.xbias.xr1_cascode2.nsg13_lv_pmos[ids])
let current = current + abs(@n.xbias.xr1_cascode3.nsg13_lv_pmos[ids])
let current = current + abs(@n.xbias.xr1_cascode4.nsg13_lv_pmos[ids])
let current = current + abs(@n.xbias.xr1_cascode5.nsg13_lv_pmos[ids])
let current = current + abs(@n.xbias.xr1_cascode6.nsg13_lv_pmos[ids])
let current = current + abs(@n.xbias.xr1_cascode7.nsg13_lv_pmos[ids])
let current = current + abs(@n.xbias.xr1_cascode8.nsg13_lv_pmos[ids])
let current = current + abs(@n.xbias.xr1_cascode9.nsg13_lv_pmos[ids])
let current = current + abs(@n.xbias.xr1_cascode10.nsg13_lv_pmos[ids])
let current = current + abs(@n.xbias.xr1_cascode11.nsg13_lv_pmos[ids])
let current = 1e6*current
echo "ir1_ua = $&current"
let current = 0
let current = current + abs(@n.xbias.xil_cascode0.nsg13_lv_pmos[ids])
let current = current + abs(@n.xbias.xil_cascode1.nsg13_lv_pmos[ids])
let current = 1e6*current
echo "il_ua = $&current"
let current = 0
let current = current + abs(@n.xdac.xce_on1.nsg13_lv_pmos[ids])
let current = current + abs(@n.xdac.xce_on2.nsg13_lv_pmos[ids])
let current = current + abs(@n.xdac.xce_on3.nsg13_lv_pmos[ids])
let current = current + abs(@n.xdac.xce_on4.nsg13_lv_pmos[ids])
let current = current + abs(@n.xdac.xce_on5.nsg13_lv_pmos[ids])
let current = current + abs(@n.xdac.xcd_on1.nsg13_lv_pmos[ids])
let current = current + abs(@n.xdac.xcd_on2.nsg13_lv_pmos[ids])
let current = 1e6*current
echo "dac_ua = $&current"

* saturation margins, main and cascode of every cascoded leg. A failed let keeps
* the old value, so each margin is cleared first.
unlet margin
let margin = 1000*(abs(@n.xbias.xref_main0.nsg13_lv_pmos[vds]) - abs(@n.xbias.xref_main0.nsg13_lv_pmos[vdss]))
echo "margin_ref_main0_mv = $&margin"
unlet margin
let margin = 1000*(abs(@n.xbias.xref_cascode0.nsg13_lv_pmos[vds]) - abs(@n.xbias.xref_cascode0.nsg13_lv_pmos[vdss]))
echo "margin_ref_cascode0_mv = $&margin"
unlet margin
let margin = 1000*(abs(@n.xbias.xref_main1.nsg13_lv_pmos[vds]) - abs(@n.xbias.xref_main1.nsg13_lv_pmos[vdss]))
echo "margin_ref_main1_mv = $&margin"
unlet margin
let margin = 1000*(abs(@n.xbias.xref_cascode1.nsg13_lv_pmos[vds]) - abs(@n.xbias.xref_cascode1.nsg13_lv_pmos[vdss]))
echo "margin_ref_cascode1_mv = $&margin"
unlet margin
let margin = 1000*(abs(@n.xbias.xr1_main0.nsg13_lv_pmos[vds]) - abs(@n.xbias.xr1_main0.nsg13_lv_pmos[vdss]))
echo "margin_r1_main0_mv = $&margin"
unlet margin
let margin = 1000*(abs(@n.xbias.xr1_cascode0.nsg13_lv_pmos[vds]) - abs(@n.xbias.xr1_cascode0.nsg13_lv_pmos[vdss]))
echo "margin_r1_cascode0_mv = $&margin"
unlet margin
let margin = 1000*(abs(@n.xbias.xil_main0.nsg13_lv_pmos[vds]) - abs(@n.xbias.xil_main0.nsg13_lv_pmos[vdss]))
echo "margin_il_main0_mv = $&margin"
unlet margin
let margin = 1000*(abs(@n.xbias.xil_cascode0.nsg13_lv_pmos[vds]) - abs(@n.xbias.xil_cascode0.nsg13_lv_pmos[vdss]))
echo "margin_il_cascode0_mv = $&margin"
unlet margin
let margin = 1000*(abs(@n.xbias.xmatch_main0.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmatch_main0.nsg13_lv_pmos[vdss]))
echo "margin_match_main0_mv = $&margin"
unlet margin
let margin = 1000*(abs(@n.xbias.xmatch_cascode0.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmatch_cascode0.nsg13_lv_pmos[vdss]))
echo "margin_match_cascode0_mv = $&margin"

* uncascoded legs of the gate lines
unlet margin
let margin = 1000*(abs(@n.xbias.xcopy_main0.nsg13_lv_pmos[vds]) - abs(@n.xbias.xcopy_main0.nsg13_lv_pmos[vdss]))
echo "margin_copy_main_mv = $&margin"
unlet margin
let margin = 1000*(abs(@n.xbias.xcopy_sink.nsg13_lv_nmos[vds]) - abs(@n.xbias.xcopy_sink.nsg13_lv_nmos[vdss]))
echo "margin_copy_sink_mv = $&margin"
unlet margin
let margin = 1000*(abs(@n.xbias.xcascode_sink.nsg13_lv_nmos[vds]) - abs(@n.xbias.xcascode_sink.nsg13_lv_nmos[vdss]))
echo "margin_cascode_sink_mv = $&margin"

* dac legs, steered on
unlet margin
let margin = 1000*(abs(@n.xdac.xme1.nsg13_lv_pmos[vds]) - abs(@n.xdac.xme1.nsg13_lv_pmos[vdss]))
echo "margin_dac_e_main_mv = $&margin"
unlet margin
let margin = 1000*(abs(@n.xdac.xce_on1.nsg13_lv_pmos[vds]) - abs(@n.xdac.xce_on1.nsg13_lv_pmos[vdss]))
echo "margin_dac_e_cascode_mv = $&margin"
unlet margin
let margin = 1000*(abs(@n.xdac.xmd1.nsg13_lv_pmos[vds]) - abs(@n.xdac.xmd1.nsg13_lv_pmos[vdss]))
echo "margin_dac_d_main_mv = $&margin"
unlet margin
let margin = 1000*(abs(@n.xdac.xcd_on1.nsg13_lv_pmos[vds]) - abs(@n.xdac.xcd_on1.nsg13_lv_pmos[vdss]))
echo "margin_dac_d_cascode_mv = $&margin"

unlet margin
let margin = 1000*(abs(@n.xring1.xbias_leg.nsg13_lv_nmos[vds]) - abs(@n.xring1.xbias_leg.nsg13_lv_nmos[vdss]))
echo "margin_ring1_bias_leg_mv = $&margin"
.endc
.end
