* Bias for the leaf testbenches

.include ../cells/fe_bias.sp
.param vdd=3.3 vref=0.55

* supply, bias current and reference, each through its source impedance
vdd VDD 0 {vdd}
ibias VDD IBIAS 20u
cbias IBIAS 0 1p
vref VREFS 0 {vref}
rref VREFS VREF 1k
cref VREF 0 1p

* bias generator with its VCAS servo closed
xbias VDD 0 IBIAS VREF IN NB PB VCAS VCLAMP SERVO SERVO CHG fe_bias
