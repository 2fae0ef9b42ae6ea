.subckt dac PULSE DITHER_R PMATCH PCASC OUT VDD VSS
* i_e legs, five matched units as in the bias diode
xme1 ne PMATCH VDD VDD sg13_lv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xme2 ne PMATCH VDD VDD sg13_lv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xme3 ne PMATCH VDD VDD sg13_lv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xme4 ne PMATCH VDD VDD sg13_lv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xme5 ne PMATCH VDD VDD sg13_lv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* i_d legs, two matched units, rho = 2.5
xmd1 nd PMATCH VDD VDD sg13_lv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmd2 nd PMATCH VDD VDD sg13_lv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* steering cascodes, one matched-diode cascode a unit
xce_on1 OUT ge_on ne VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xce_on2 OUT ge_on ne VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xce_on3 OUT ge_on ne VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xce_on4 OUT ge_on ne VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xce_on5 OUT ge_on ne VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xce_off1 dump ge_off ne VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xce_off2 dump ge_off ne VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xce_off3 dump ge_off ne VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xce_off4 dump ge_off ne VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xce_off5 dump ge_off ne VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcd_on1 OUT gd_on nd VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcd_on2 OUT gd_on nd VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcd_off1 dump gd_off nd VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcd_off2 dump gd_off nd VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cascode gate drivers swing between pcasc and vdd, so the unit drains never leave saturation
xpe_on ge_on PULSE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xne_on ge_on PULSE PCASC VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpe_off ge_off pulse_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xne_off ge_off pulse_b PCASC VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpd_on gd_on DITHER_R VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xnd_on gd_on DITHER_R PCASC VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpd_off gd_off dither_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xnd_off gd_off dither_b PCASC VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* select inverters
xpp pulse_b PULSE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xnp pulse_b PULSE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpd dither_b DITHER_R VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xnd dither_b DITHER_R VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* dump diode, sized like ring 2's diode so the unit drains sit at the same voltage either way
xdump dump dump VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pcasc holds against the drivers' charge. A mos capacitor, because the cmim's series
* resistor on this switched node stopped the transient with "timestep too small".
xdecap VDD PCASC VDD VDD sg13_lv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u

cw_ne ne VSS 2f
cw_nd nd VSS 2f
cw_dump dump VSS 2f
cw_ge_on ge_on VSS 1f
cw_ge_off ge_off VSS 1f
cw_gd_on gd_on VSS 1f
cw_gd_off gd_off VSS 1f
cw_pulse_b pulse_b VSS 1f
cw_dither_b dither_b VSS 1f
.ends
