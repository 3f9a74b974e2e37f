Input impedance with the sensor attached, 1 Hz to 50 MHz

.include fixture.sp
xdut VDD 0 IN VREF IBIAS OUT_HG OUT_LG sipm_fe

* supply and bias current
vdd VDD 0 {vdd}
ibias VDD IBIAS 20u

* sensor at the pad
xsensor K F 0 sipm_array
vsense K IN 0

* test current at the sensor
iac K F dc 0 ac 1

.control
set num_threads=1
ac dec 20 1 50meg
write zin.raw v(in) i(vsense)
.endc
.end
