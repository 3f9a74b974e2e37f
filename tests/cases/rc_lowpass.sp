RC low-pass of known bandwidth for the measurement tests

* 1 kOhm and 1 nF: -3 dB at 159.155 kHz
iin 0 A dc 0 ac 1m
rin A 0 1k
cin A 0 1n
.control
set num_threads=1
ac dec 50 1k 100meg
write rc_lowpass.raw v(a)
.endc
.end
