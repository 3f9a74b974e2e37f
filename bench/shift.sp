Low-gain charge shift, high-gain mirror linear and clamped

.include fixture.sp
* channel with its loops closed as in sipm_fe, clamp drain through vclamp
xdut VDD 0 IN VREF IBIAS OUT_HG OUT_LG BASE BASE CTRL CTRL OUT_HG OUT_LG SERVO SERVO CLAMPD sipm_fe_core
vclamp VDD CLAMPD 0

* supply and bias current
vdd VDD 0 {vdd}
ibias VDD IBIAS 20u

* sensor at the pad
xsensor K F 0 sipm_array
vsense K IN 0

* one linear pulse, then two that clamp the high-gain mirror
ifire0 K FIRE EXP(0 {0.5m/0.87761} 2u 1n 2u 36n)
ifire1 K FIRE EXP(0 {3m/0.87761} 4u 1n 4u 36n)
ifire2 K FIRE EXP(0 {9m/0.87761} 6u 1n 6u 36n)
vfire FIRE F 0

.control
set num_threads=1
save v(out_lg) v(out_hg) v(in) i(vfire) v(xdut.colhg) v(xdut.collg) i(vclamp)
tran 0.1n 6.8u 0 1n
let colhg = v(xdut.colhg)
let collg = v(xdut.collg)
let clamp = i(vclamp)
write shift.raw v(out_lg) v(out_hg) v(in) i(vfire) colhg collg clamp
.endc
.end
