Input impedance of the input stage up to 50 MHz

.include leaf_bias.sp
.include sipm.sp
.include ../cells/fe_cb.sp
.include ../cells/fe_lf.sp
.include ../cells/fe_cfa.sp

* input stage with both loops closed
xcb IN BASE VCAS CHG CLG COLHG COLLG NB 0 fe_cb
xcfa VDD 0 IN CTRL BASE NB PB fe_cfa
xlf VDD 0 VREF IN CTRL NB PB fe_lf

* mirror inputs: diode level, input resistance and gate capacitance
rhg CHG HGI 200
chg CHG 0 0.5p
vhg HGI 0 {vdd-1.2}
rlg CLG LGI 2k
clg CLG 0 0.4p
vlg LGI 0 {vdd-1.2}

* sensor and pad on IN
xsensor K F 0 sipm_array
vsense K IN 0
cpad IN 0 2p

* test current at the sensor
iac K F dc 0 ac 1

.control
set num_threads=1
ac dec 20 1 50meg
write zin.raw v(in) i(vsense)
.endc
.end
