Quiescent power from a settled transient

.include fixture.sp
xdut VDD 0 IN VREF IBIAS OUT_HG OUT_LG sipm_fe

* supply and bias current
vdd VDD 0 {vdd}
ibias VDD IBIAS 20u

* sensor at the pad
xsensor K F 0 sipm_array
vsense K IN 0

.tran 10n 20u
.meas tran idd avg i(vdd) from=15u to=20u
.meas tran pq_mw param='-idd*vdd*1000'
.end
