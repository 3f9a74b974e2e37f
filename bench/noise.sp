Input-referred noise current over the high-gain band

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
noise v(out_hg) iac dec 20 10k 1G
setplot noise1
write noise.raw onoise_spectrum
ac dec 20 10k 1G
write noise_ac.raw v(out_hg)
.endc
.end
