Start-up from a supply ramp of 10 us

.include fixture.sp
xdut VDD 0 IN VREF IBIAS OUT_HG OUT_LG sipm_fe

* supply and bias current ramp together
vdd VDD 0 PWL(0 0 10u {vdd})
ibias VDD IBIAS PWL(0 0 10u 20u)

* sensor at the pad
xsensor K F 0 sipm_array
vsense K IN 0

.control
set num_threads=1
save v(vdd) v(in) v(vrefs) v(xdut.xcore.colhg) v(xdut.xcore.collg)
tran 5n 40u 0 20n uic
let colhg = v(xdut.xcore.colhg)
let collg = v(xdut.xcore.collg)
write startup.raw v(vdd) v(in) v(vrefs) colhg collg
.endc
.end
