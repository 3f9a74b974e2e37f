Loop gains by Tian's two-injection probe, and the fast loop behind the cable

.include fixture.sp
xdut VDD 0 IN VREF IBIAS OUT_HG OUT_LG CF_L CF_R LF_L LF_R HG_R LG_R SV_L SV_R VDD sipm_fe_core

* supply and bias current
vdd VDD 0 {vdd}
ibias VDD IBIAS 20u

* sensor at the pad, with a DC current for the runs at the largest pulse
xsensor K F 0 sipm_array
vsense K IN 0
ipeak K F dc 0

* probes, series source from the driver side L to the driven side R
vprobe_cf CF_R CF_L dc 0 ac 0
iprobe_cf 0 CF_R dc 0 ac 0
vprobe_lf LF_R LF_L dc 0 ac 0
iprobe_lf 0 LF_R dc 0 ac 0
vprobe_hg HG_R OUT_HG dc 0 ac 0
iprobe_hg 0 HG_R dc 0 ac 0
vprobe_lg LG_R OUT_LG dc 0 ac 0
iprobe_lg 0 LG_R dc 0 ac 0
vprobe_sv SV_R SV_L dc 0 ac 0
iprobe_sv 0 SV_R dc 0 ac 0

* second channel, sensor behind 100 nH of cable with a Q of 20 at 80 MHz
xcabled VDD 0 INC VREF IBIASC OUT_HGC OUT_LGC CC_L CC_R LFC LFC OUT_HGC OUT_LGC SVC SVC VDD sipm_fe_core
ibiasc VDD IBIASC 20u
cbiasc IBIASC 0 1p
xsensorc KC FC 0 sipm_array
lcable KC KL 100n
rcable KL INC 2.5
cpadc INC 0 2p
cloadhgc OUT_HGC 0 2p
cloadlgc OUT_LGC 0 2p
vprobe_cc CC_R CC_L dc 0 ac 0
iprobe_cc 0 CC_R dc 0 ac 0

.control
set num_threads=1
* two runs per probe: series voltage, then shunt current
alter vprobe_cf acmag=1
ac dec 20 10 10G
let r = v(cf_r)
let probe = i(vprobe_cf)
write cf_v.raw r probe
alter vprobe_cf acmag=0
alter iprobe_cf acmag=1
ac dec 20 10 10G
let r = v(cf_r)
let probe = i(vprobe_cf)
write cf_i.raw r probe
alter iprobe_cf acmag=0

alter vprobe_lf acmag=1
ac dec 20 10 10G
let r = v(lf_r)
let probe = i(vprobe_lf)
write lf_v.raw r probe
alter vprobe_lf acmag=0
alter iprobe_lf acmag=1
ac dec 20 10 10G
let r = v(lf_r)
let probe = i(vprobe_lf)
write lf_i.raw r probe
alter iprobe_lf acmag=0

alter vprobe_hg acmag=1
ac dec 20 10 10G
let r = v(hg_r)
let probe = i(vprobe_hg)
write tia_hg_v.raw r probe
alter vprobe_hg acmag=0
alter iprobe_hg acmag=1
ac dec 20 10 10G
let r = v(hg_r)
let probe = i(vprobe_hg)
write tia_hg_i.raw r probe
alter iprobe_hg acmag=0

alter vprobe_lg acmag=1
ac dec 20 10 10G
let r = v(lg_r)
let probe = i(vprobe_lg)
write tia_lg_v.raw r probe
alter vprobe_lg acmag=0
alter iprobe_lg acmag=1
ac dec 20 10 10G
let r = v(lg_r)
let probe = i(vprobe_lg)
write tia_lg_i.raw r probe
alter iprobe_lg acmag=0

alter vprobe_sv acmag=1
ac dec 20 10 10G
let r = v(sv_r)
let probe = i(vprobe_sv)
write vcas_v.raw r probe
alter vprobe_sv acmag=0
alter iprobe_sv acmag=1
ac dec 20 10 10G
let r = v(sv_r)
let probe = i(vprobe_sv)
write vcas_i.raw r probe
alter iprobe_sv acmag=0

alter vprobe_cc acmag=1
ac dec 20 10 10G
let r = v(cc_r)
let probe = i(vprobe_cc)
write cf_cable_v.raw r probe
alter vprobe_cc acmag=0
alter iprobe_cc acmag=1
ac dec 20 10 10G
let r = v(cc_r)
let probe = i(vprobe_cc)
write cf_cable_i.raw r probe
alter iprobe_cc acmag=0

* again at the 9 mA peak, where the slow loop settles the channel
alter ipeak dc=9m
alter vprobe_cf acmag=1
ac dec 20 10 10G
let r = v(cf_r)
let probe = i(vprobe_cf)
write cf_peak_v.raw r probe
alter vprobe_cf acmag=0
alter iprobe_cf acmag=1
ac dec 20 10 10G
let r = v(cf_r)
let probe = i(vprobe_cf)
write cf_peak_i.raw r probe
alter iprobe_cf acmag=0

alter vprobe_lg acmag=1
ac dec 20 10 10G
let r = v(lg_r)
let probe = i(vprobe_lg)
write tia_lg_peak_v.raw r probe
alter vprobe_lg acmag=0
alter iprobe_lg acmag=1
ac dec 20 10 10G
let r = v(lg_r)
let probe = i(vprobe_lg)
write tia_lg_peak_i.raw r probe
.endc
.end
