Pulse response of the channel model

* Each pulse is drawn out of IN as i = A (exp(-t/36n) - exp(-t/1n)) with
* A = ipk / 0.87761, so its peak is ipk and its charge is A (36n - 1n).
* A negative polarity pushes the current into IN.
.param ipk=0.1m polarity=1 onset=0.5u rload=1e12
.model sipm_fe_model sipm_fe
+ r_in=8 l_in=30e-9
+ k_lg=0.0909
+ i_on=1.2e-3 n_clamp=4
+ r_hg=1600 r_lg=1600
+ tau1_hg=0.8e-9 tau2_hg=0.3e-9
+ tau1_lg=6e-9 tau2_lg=1e-9
+ v0_hg=2.2 v0_lg=2.2
+ vsw_hg=1.6 vsw_lg=1.6
+ m_hg=8 m_lg=8
+ a_lg=0 b_lg=0
+ r_out=20 i_q=2.9e-3 r_bias=50e3

n1 VDD 0 IN VREF IBIAS OUT_HG OUT_LG sipm_fe_model

* supply, reference and bias current
vdd VDD 0 3.3
vref VREF 0 0.55
ibias VDD IBIAS 20u

* sensor capacitance and fired cells
vsensor IN SENSOR 0
csensor SENSOR 0 40p
ifire IN FIRE EXP(0 {polarity*ipk/0.87761} {onset} 1n {onset} 36n)
vfire FIRE 0 0

* next-stage loads
cload_hg OUT_HG 0 2p
cload_lg OUT_LG 0 2p
rload_hg OUT_HG 0 {rload}
rload_lg OUT_LG 0 {rload}

* Load the compiled model from the run folder before the circuit is read,
* because the n1 line needs the sipm_fe device type.
.control
pre_osdi sipm_fe.osdi
set num_threads=1
tran 0.1n 2u 0 0.5n
write model_pulse.raw v(out_hg) v(out_lg) v(in) v(ibias) i(vfire) i(vsensor) i(vdd)
.endc
.end
