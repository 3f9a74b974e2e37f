* Dual-gain SiPM input channel

* Channel with its five loops open at leaf ports. sipm_fe closes them; the
* loops testbench closes them through its probes instead.
.subckt sipm_fe_core VDD VSS IN VREF IBIAS OUT_HG OUT_LG DRV BASE CTRL CTRLIN FB_HG FB_LG SERVO SERVOG
xbias VDD VSS IBIAS VREF IN NB PB VCAS VCLAMP SERVO SERVOG fe_bias
xcb IN BASE VCAS CHG CLG COLHG COLLG NB VSS fe_cb
xcfa VDD VSS IN CTRLIN DRV NB PB fe_cfa
xlf VDD VSS VREF IN CTRL NB PB fe_lf
xmhg VDD VSS CHG THG VCLAMP NB PB fe_mirror_hg
xmlg VDD VSS CLG TLG NB PB fe_mirror_lg
xtiahg VDD VSS THG OUT_HG NB PB fe_tia_hg
xfbhg THG FB_HG VSS fe_tia_fb
xtialg VDD VSS TLG OUT_LG NB PB fe_tia_lg
xfblg TLG FB_LG VSS fe_tia_fb
.ends sipm_fe_core

.subckt sipm_fe VDD VSS IN VREF IBIAS OUT_HG OUT_LG
xcore VDD VSS IN VREF IBIAS OUT_HG OUT_LG BASE BASE CTRL CTRL OUT_HG OUT_LG SERVO SERVO sipm_fe_core
.ends sipm_fe
