LG mirror ratio over the LG signal range

.include leaf_bias.sp
.include ../cells/fe_mirror_lg.sp
xmirror VDD 0 CLG OLG NB PB fe_mirror_lg

* input node held at VREF
vin IN 0 {vref}

* quiescent LG collector current and signal, with the cascode drain capacitance
iquiet CLG 0 45u
isignal CLG 0 dc 0
cdrain CLG 0 0.3p

* TIA input: its level, input impedance and capacitance
rtia OLG TIN 20
ctia OLG 0 0.3p
vtia TIN 0 2.2

.control
set num_threads=1
dc isignal 0 0.86m 10u
write mirror.raw i(vtia)
.endc
.end
