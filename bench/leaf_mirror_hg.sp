HG mirror ratio at 0.5 mA of signal

.include leaf_bias.sp
.include ../cells/fe_mirror_hg.sp
xmirror VDD 0 CHG OHG VCLAMP VDD NB PB fe_mirror_hg

* input node held at VREF
vin IN 0 {vref}

* quiescent HG collector current and signal, with the cascode drain capacitance
iquiet CHG 0 455u
isignal CHG 0 dc 0
cdrain CHG 0 0.5p

* TIA input: its level, input impedance and capacitance
rtia OHG TIN 20
ctia OHG 0 0.3p
vtia TIN 0 2.2

.control
set num_threads=1
dc isignal 0 0.5m 10u
write mirror.raw i(vtia)
.endc
.end
