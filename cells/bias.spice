.subckt bias IREF FAST IR1 IL PMATCH PCASC VDD VSS

* mode select
Xfast_p FAST_N FAST VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xfast_n FAST_N FAST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw_fast_n FAST_N VSS 1f

* reference, four units in slow mode and one in fast mode
Xref_main0 ref_m0 IREF VDD VDD sg13_lv_pmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ main unit, l=3u for flicker and output resistance
Xref_cascode0 IREF PCASC ref_m0 VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ cascode unit, w/l=6 for a low saturation voltage
cw_ref_m0 ref_m0 VSS 1f
Xref_main1 ref_m1 IREF VDD VDD sg13_lv_pmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xref_cascode1 ref_c1 PCASC ref_m1 VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
cw_ref_m1 ref_m1 VSS 1f
Xref_switch_p1 IREF FAST ref_c1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ transmission gate, the unit is open in fast mode
Xref_switch_n1 IREF FAST_N ref_c1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_ref_c1 ref_c1 VSS 1f
Xref_main2 ref_m2 IREF VDD VDD sg13_lv_pmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xref_cascode2 ref_c2 PCASC ref_m2 VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
cw_ref_m2 ref_m2 VSS 1f
Xref_switch_p2 IREF FAST ref_c2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xref_switch_n2 IREF FAST_N ref_c2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_ref_c2 ref_c2 VSS 1f
Xref_main3 ref_m3 IREF VDD VDD sg13_lv_pmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xref_cascode3 ref_c3 PCASC ref_m3 VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
cw_ref_m3 ref_m3 VSS 1f
Xref_switch_p3 IREF FAST ref_c3 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xref_switch_n3 IREF FAST_N ref_c3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_ref_c3 ref_c3 VSS 1f

* ring 1 bias, twelve units
Xr1_main0 r1_m IREF VDD VDD sg13_lv_pmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xr1_main1 r1_m IREF VDD VDD sg13_lv_pmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xr1_main2 r1_m IREF VDD VDD sg13_lv_pmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xr1_main3 r1_m IREF VDD VDD sg13_lv_pmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xr1_main4 r1_m IREF VDD VDD sg13_lv_pmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xr1_main5 r1_m IREF VDD VDD sg13_lv_pmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xr1_main6 r1_m IREF VDD VDD sg13_lv_pmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xr1_main7 r1_m IREF VDD VDD sg13_lv_pmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xr1_main8 r1_m IREF VDD VDD sg13_lv_pmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xr1_main9 r1_m IREF VDD VDD sg13_lv_pmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xr1_main10 r1_m IREF VDD VDD sg13_lv_pmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xr1_main11 r1_m IREF VDD VDD sg13_lv_pmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xr1_cascode0 IR1 PCASC r1_m VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ cascode units as in the reference
Xr1_cascode1 IR1 PCASC r1_m VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xr1_cascode2 IR1 PCASC r1_m VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xr1_cascode3 IR1 PCASC r1_m VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xr1_cascode4 IR1 PCASC r1_m VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xr1_cascode5 IR1 PCASC r1_m VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xr1_cascode6 IR1 PCASC r1_m VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xr1_cascode7 IR1 PCASC r1_m VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xr1_cascode8 IR1 PCASC r1_m VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xr1_cascode9 IR1 PCASC r1_m VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xr1_cascode10 IR1 PCASC r1_m VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xr1_cascode11 IR1 PCASC r1_m VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
cw_r1_m r1_m VSS 3f

* ring 2 bias, two units
Xil_main0 il_m IREF VDD VDD sg13_lv_pmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xil_main1 il_m IREF VDD VDD sg13_lv_pmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xil_cascode0 IL PCASC il_m VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xil_cascode1 IL PCASC il_m VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
cw_il_m il_m VSS 1f

* copy for the matched line, one unit
Xcopy_main0 copy IREF VDD VDD sg13_lv_pmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ no cascode, so PCASC can start from this leg
Xcopy_diode copy copy VSS VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcopy_sink PMATCH copy VSS VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ equal to the diode
Xcascode_sink PCASC copy VSS VSS sg13_lv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about half the copy
cw_copy copy VSS 2f

* matched diode, two units at the dac units' current
Xmatch_main0 match_m0 PMATCH VDD VDD sg13_lv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched unit, area for matching
Xmatch_cascode0 PMATCH PCASC match_m0 VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode of the matched unit
cw_match_m0 match_m0 VSS 1f
Xmatch_main1 match_m1 PMATCH VDD VDD sg13_lv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmatch_cascode1 PMATCH PCASC match_m1 VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cw_match_m1 match_m1 VSS 1f

* cascode gate
Xcascode_diode PCASC PCASC VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, sets the main legs' margin

.ends bias
