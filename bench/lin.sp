Low-gain charge linearity, 12 pulses from 50 uA to 9 mA peak

.include fixture.sp
xdut VDD 0 IN VREF IBIAS OUT_HG OUT_LG sipm_fe

* supply and bias current
vdd VDD 0 {vdd}
ibias VDD IBIAS 20u

* sensor at the pad
xsensor K F 0 sipm_array
vsense K IN 0

* log-spaced peaks, one pulse every 2 us
.param ipk0={50u*pow(180, 0/11)} t0={2u+0*2u}
.param ipk1={50u*pow(180, 1/11)} t1={2u+1*2u}
.param ipk2={50u*pow(180, 2/11)} t2={2u+2*2u}
.param ipk3={50u*pow(180, 3/11)} t3={2u+3*2u}
.param ipk4={50u*pow(180, 4/11)} t4={2u+4*2u}
.param ipk5={50u*pow(180, 5/11)} t5={2u+5*2u}
.param ipk6={50u*pow(180, 6/11)} t6={2u+6*2u}
.param ipk7={50u*pow(180, 7/11)} t7={2u+7*2u}
.param ipk8={50u*pow(180, 8/11)} t8={2u+8*2u}
.param ipk9={50u*pow(180, 9/11)} t9={2u+9*2u}
.param ipk10={50u*pow(180, 10/11)} t10={2u+10*2u}
.param ipk11={50u*pow(180, 11/11)} t11={2u+11*2u}
ifire0 K FIRE EXP(0 {ipk0/0.87761} {t0} 1n {t0} 36n)
ifire1 K FIRE EXP(0 {ipk1/0.87761} {t1} 1n {t1} 36n)
ifire2 K FIRE EXP(0 {ipk2/0.87761} {t2} 1n {t2} 36n)
ifire3 K FIRE EXP(0 {ipk3/0.87761} {t3} 1n {t3} 36n)
ifire4 K FIRE EXP(0 {ipk4/0.87761} {t4} 1n {t4} 36n)
ifire5 K FIRE EXP(0 {ipk5/0.87761} {t5} 1n {t5} 36n)
ifire6 K FIRE EXP(0 {ipk6/0.87761} {t6} 1n {t6} 36n)
ifire7 K FIRE EXP(0 {ipk7/0.87761} {t7} 1n {t7} 36n)
ifire8 K FIRE EXP(0 {ipk8/0.87761} {t8} 1n {t8} 36n)
ifire9 K FIRE EXP(0 {ipk9/0.87761} {t9} 1n {t9} 36n)
ifire10 K FIRE EXP(0 {ipk10/0.87761} {t10} 1n {t10} 36n)
ifire11 K FIRE EXP(0 {ipk11/0.87761} {t11} 1n {t11} 36n)
vfire FIRE F 0

.control
set num_threads=1
save v(out_lg) v(out_hg) i(vfire)
tran 0.1n 24.8u 0 1n
write lin.raw v(out_lg) v(out_hg) i(vfire)
.endc
.end
