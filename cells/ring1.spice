.subckt ring1 IIN N0 N1 N2 N3 N4 N5 N6 VDD VSS

* input diode, four units
Xdiode0 IIN IIN VSS VSS sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit, l=6u for output resistance and flicker
Xdiode1 IIN IIN VSS VSS sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xdiode2 IIN IIN VSS VSS sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xdiode3 IIN IIN VSS VSS sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pmos starve bias, a quarter of the diode current
Xbias_leg PB IIN VSS VSS sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit, a quarter of the diode
Xbias_diode PB PB VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ one unit, as a starve unit; at 7 um the ring sat at its balance point after power-up

* stage 0
Xpstarve0a source_p0 PB VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ two units, half the diode current
Xpstarve0b source_p0 PB VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xpswitch0 N1 N0 source_p0 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ short and strong against the starve current, sets eps
Xnswitch0 N1 N0 source_n0 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnstarve0a source_n0 IIN VSS VSS sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two units, half the diode current
Xnstarve0b source_n0 IIN VSS VSS sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xload0 N1 VSS cap_cmim w=15.5u l=15.5u $ about 0.3 pF, sets f1

* stage 1
Xpstarve1a source_p1 PB VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xpstarve1b source_p1 PB VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xpswitch1 N2 N1 source_p1 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnswitch1 N2 N1 source_n1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnstarve1a source_n1 IIN VSS VSS sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xnstarve1b source_n1 IIN VSS VSS sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xload1 N2 VSS cap_cmim w=15.5u l=15.5u

* stage 2
Xpstarve2a source_p2 PB VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xpstarve2b source_p2 PB VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xpswitch2 N3 N2 source_p2 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnswitch2 N3 N2 source_n2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnstarve2a source_n2 IIN VSS VSS sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xnstarve2b source_n2 IIN VSS VSS sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xload2 N3 VSS cap_cmim w=15.5u l=15.5u

* stage 3
Xpstarve3a source_p3 PB VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xpstarve3b source_p3 PB VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xpswitch3 N4 N3 source_p3 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnswitch3 N4 N3 source_n3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnstarve3a source_n3 IIN VSS VSS sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xnstarve3b source_n3 IIN VSS VSS sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xload3 N4 VSS cap_cmim w=15.5u l=15.5u

* stage 4
Xpstarve4a source_p4 PB VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xpstarve4b source_p4 PB VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xpswitch4 N5 N4 source_p4 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnswitch4 N5 N4 source_n4 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnstarve4a source_n4 IIN VSS VSS sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xnstarve4b source_n4 IIN VSS VSS sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xload4 N5 VSS cap_cmim w=15.5u l=15.5u

* stage 5
Xpstarve5a source_p5 PB VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xpstarve5b source_p5 PB VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xpswitch5 N6 N5 source_p5 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnswitch5 N6 N5 source_n5 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnstarve5a source_n5 IIN VSS VSS sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xnstarve5b source_n5 IIN VSS VSS sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xload5 N6 VSS cap_cmim w=15.5u l=15.5u

* stage 6
Xpstarve6a source_p6 PB VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xpstarve6b source_p6 PB VDD VDD sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xpswitch6 N0 N6 source_p6 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnswitch6 N0 N6 source_n6 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnstarve6a source_n6 IIN VSS VSS sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xnstarve6b source_n6 IIN VSS VSS sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xload6 N0 VSS cap_cmim w=15.5u l=15.5u

.ends ring1
