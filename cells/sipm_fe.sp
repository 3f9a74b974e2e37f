* Dual-gain SiPM input channel

* Channel with its five loops open at leaf ports and the clamp's drain on a
* port of its own. sipm_fe closes the loops and ties CLAMPD to VDD; the loops
* testbench closes them through its probes, and the shift testbench reads
* the clamp current at CLAMPD.
.subckt sipm_fe_core VDD VSS IN VREF IBIAS OUT_HG OUT_LG DRV BASE CTRL CTRLIN FB_HG FB_LG SERVO SERVOG CLAMPD
xbias VDD VSS IBIAS VREF IN NB PB VCAS VCLAMP SERVO SERVOG fe_bias
xcb IN BASE VCAS CHG CLG COLHG COLLG NB VSS fe_cb
xcfa VDD VSS IN CTRLIN DRV NB PB fe_cfa
xlf VDD VSS VREF IN CTRL NB PB fe_lf
xmhg VDD VSS CHG THG VCLAMP CLAMPD NB PB fe_mirror_hg
xmlg VDD VSS CLG TLG NB PB fe_mirror_lg
xtiahg VDD VSS THG OUT_HG NB PB fe_tia_hg
xfbhg THG FB_HG VSS fe_tia_fb
xtialg VDD VSS TLG OUT_LG NB PB fe_tia_lg
xfblg TLG FB_LG VSS fe_tia_fb
.ends sipm_fe_core

.subckt sipm_fe VDD VSS IN VREF IBIAS OUT_HG OUT_LG
xcore VDD VSS IN VREF IBIAS OUT_HG OUT_LG BASE BASE CTRL CTRL OUT_HG OUT_LG SERVO SERVO VDD sipm_fe_core
.ends sipm_fe
