* Channel fixture

.include sipm.sp
.include ../cells/sipm_fe.sp
.param vdd=3.3 vref=0.55

* reference and bias current source impedances
vref VREFS 0 {vref}
rref VREFS VREF 1k
cref VREF 0 1p
cbias IBIAS 0 1p
rbias VDD IBIAS 100meg

* pad and protection
cpad IN 0 2p

* next-stage loads
cloadhg OUT_HG 0 2p
cloadlg OUT_LG 0 2p
