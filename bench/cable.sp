High-gain step response through 100 nH of cable

.include fixture.sp
xdut VDD 0 IN VREF IBIAS OUT_HG OUT_LG sipm_fe

* supply and bias current
vdd VDD 0 {vdd}
ibias VDD IBIAS 20u

* sensor behind the cable, Q of 20 at 80 MHz
xcabled KC FC 0 sipm_array
lcable KC KL 100n
rcable KL IN 2.5

* 0.5 mA step, 1 ns edge
istep KC FC PWL(0 0 2u 0 2.001u 0.5m)

.control
set num_threads=1
tran 0.1n 2.6u 0 1n
write cable.raw v(out_hg)
.endc
.end
