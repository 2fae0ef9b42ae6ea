.subckt ring2 IN N0 N1 N2 N3 N4 N5 N6 VDD VSS

* input diode, four units
Xdiode0 IN IN VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small unit: the dac steps this node every sample, so its gate load must settle within a few ns
Xdiode1 IN IN VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdiode2 IN IN VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdiode3 IN IN VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pmos starve bias, half the diode current
Xbias_leg0 PB IN VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two units: four settle PB faster after a pulse but miss the power rows
Xbias_leg1 PB IN VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xbias_diode0 PB PB VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two units, small for the same reason as the diode
Xbias_diode1 PB PB VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw_pb PB VSS 3f

* stage 0
Xpstarve0a source_p0 PB VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two units, half the diode current
Xpstarve0b source_p0 PB VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpswitch0 N1 N0 source_p0 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ scaled to the smaller load
Xnswitch0 N1 N0 source_n0 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xnstarve0a source_n0 IN VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two units, half the diode current
Xnstarve0b source_n0 IN VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xload0 N1 VSS cap_cmim w=9u l=9u $ about 0.1 pF, sets a2
cw_source_p0 source_p0 VSS 1f
cw_source_n0 source_n0 VSS 1f

* stage 1
Xpstarve1a source_p1 PB VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpstarve1b source_p1 PB VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpswitch1 N2 N1 source_p1 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnswitch1 N2 N1 source_n1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xnstarve1a source_n1 IN VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnstarve1b source_n1 IN VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xload1 N2 VSS cap_cmim w=9u l=9u
cw_source_p1 source_p1 VSS 1f
cw_source_n1 source_n1 VSS 1f

* stage 2
Xpstarve2a source_p2 PB VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpstarve2b source_p2 PB VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpswitch2 N3 N2 source_p2 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnswitch2 N3 N2 source_n2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xnstarve2a source_n2 IN VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnstarve2b source_n2 IN VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xload2 N3 VSS cap_cmim w=9u l=9u
cw_source_p2 source_p2 VSS 1f
cw_source_n2 source_n2 VSS 1f

* stage 3
Xpstarve3a source_p3 PB VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpstarve3b source_p3 PB VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpswitch3 N4 N3 source_p3 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnswitch3 N4 N3 source_n3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xnstarve3a source_n3 IN VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnstarve3b source_n3 IN VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xload3 N4 VSS cap_cmim w=9u l=9u
cw_source_p3 source_p3 VSS 1f
cw_source_n3 source_n3 VSS 1f

* stage 4
Xpstarve4a source_p4 PB VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpstarve4b source_p4 PB VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpswitch4 N5 N4 source_p4 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnswitch4 N5 N4 source_n4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xnstarve4a source_n4 IN VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnstarve4b source_n4 IN VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xload4 N5 VSS cap_cmim w=9u l=9u
cw_source_p4 source_p4 VSS 1f
cw_source_n4 source_n4 VSS 1f

* stage 5
Xpstarve5a source_p5 PB VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpstarve5b source_p5 PB VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpswitch5 N6 N5 source_p5 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnswitch5 N6 N5 source_n5 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xnstarve5a source_n5 IN VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnstarve5b source_n5 IN VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xload5 N6 VSS cap_cmim w=9u l=9u
cw_source_p5 source_p5 VSS 1f
cw_source_n5 source_n5 VSS 1f

* stage 6
Xpstarve6a source_p6 PB VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpstarve6b source_p6 PB VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpswitch6 N0 N6 source_p6 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnswitch6 N0 N6 source_n6 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xnstarve6a source_n6 IN VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnstarve6b source_n6 IN VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xload6 N0 VSS cap_cmim w=9u l=9u
cw_source_p6 source_p6 VSS 1f
cw_source_n6 source_n6 VSS 1f

.ends ring2
