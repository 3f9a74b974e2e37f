* Dual-gain SiPM input channel

* Channel with its five loops open at leaf ports and the clamp's drain on a
* port of its own. sipm_fe closes the loops and ties CLAMPD to VDD; the loops
* testbench closes them through its probes, and the shift testbench reads
* the clamp current at CLAMPD.
.subckt sipm_fe_core VDD VSS IN VREF IBIAS OUT_HG OUT_LG DRV BASE CTRL CTRLIN FB_HG FB_LG SERVO SERVOG CLAMPD
xbias VDD VSS IBIAS VREF IN NB PB VCAS VCLAMP SERVO SERVOG CHG fe_bias
xcb IN BASE VCAS CHG CLG COLHG COLLG NB VSS fe_cb
xcfa VDD VSS IN CTRLIN DRV NB PB fe_cfa
xlf VDD VSS VREF IN CTRL NB PB fe_lf
xmhg VDD VSS CHG THG VCLAMP CLAMPD NB PB fe_mirror_hg
xmlg VDD VSS CLG TLG NB PB fe_mirror_lg
xtiahg VDD VSS THG OUT_HG NB PB fe_tia_hg
xfbhg THG FB_HG VSS fe_tia_fb
xtialg VDD VSS TLG OUT_LG NB PB fe_tia_lg
xfblg TLG FB_LG VSS fe_tia_fb

* Wires between the leaves, 0.12 fF per um over the lengths of the floorplan
* (IN 350 um to fe_cfa, fe_lf and fe_bias; CHG 200 um to both mirrors and
* fe_bias; the bias rails 600 um each).
* Each loop's wire sits on the side of the break point that drives it.
xwin IN VSS cparasitic c=42f
xwdrv DRV VSS cparasitic c=15f
xwchg CHG VSS cparasitic c=25f
xwclg CLG VSS cparasitic c=10f
xwthg THG VSS cparasitic c=12f
xwtlg TLG VSS cparasitic c=12f
xwctrl CTRL VSS cparasitic c=18f
xwvcas VCAS VSS cparasitic c=24f
xwvclamp VCLAMP VSS cparasitic c=24f
xwnb NB VSS cparasitic c=72f
xwpb PB VSS cparasitic c=72f
xwouthg OUT_HG VSS cparasitic c=20f
xwoutlg OUT_LG VSS cparasitic c=20f
.ends sipm_fe_core

.subckt sipm_fe VDD VSS IN VREF IBIAS OUT_HG OUT_LG
xcore VDD VSS IN VREF IBIAS OUT_HG OUT_LG BASE BASE CTRL CTRL OUT_HG OUT_LG SERVO SERVO VDD sipm_fe_core
.ends sipm_fe
