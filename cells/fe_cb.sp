* Common-base input stage
.subckt fe_cb IN BASE VCAS CHG CLG COLHG COLLG NB VSS

* Self-heating is off on every npn13G2 of the channel. Each dissipates
* 0.15 mW at most, and with it on ngspice's thermal limiter returns NaN
* in the operating point of the whole channel.

* high-gain npn row, 80 units
XQH1 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH2 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH3 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH4 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH5 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH6 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH7 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH8 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH9 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH10 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH11 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH12 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH13 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH14 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH15 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH16 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH17 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH18 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH19 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH20 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH21 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH22 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH23 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH24 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH25 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH26 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH27 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH28 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH29 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH30 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH31 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH32 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH33 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH34 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH35 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH36 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH37 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH38 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH39 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH40 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH41 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH42 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH43 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH44 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH45 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH46 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH47 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH48 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH49 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH50 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH51 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH52 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH53 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH54 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH55 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH56 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH57 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH58 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH59 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH60 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH61 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH62 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH63 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH64 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH65 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH66 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH67 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH68 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH69 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH70 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH71 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH72 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH73 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH74 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH75 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH76 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH77 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH78 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH79 COLHG BASE IN VSS npn13G2 Nx=1 selft=0
XQH80 COLHG BASE IN VSS npn13G2 Nx=1 selft=0

* low-gain npn row, 8 units
XQL1 COLLG BASE IN VSS npn13G2 Nx=1 selft=0
XQL2 COLLG BASE IN VSS npn13G2 Nx=1 selft=0
XQL3 COLLG BASE IN VSS npn13G2 Nx=1 selft=0
XQL4 COLLG BASE IN VSS npn13G2 Nx=1 selft=0
XQL5 COLLG BASE IN VSS npn13G2 Nx=1 selft=0
XQL6 COLLG BASE IN VSS npn13G2 Nx=1 selft=0
XQL7 COLLG BASE IN VSS npn13G2 Nx=1 selft=0
XQL8 COLLG BASE IN VSS npn13G2 Nx=1 selft=0

* One cascode unit per 8 npn keeps HG and LG at equal density.
* Unit width holds the overdrive near 0.2 V at 0.86 mA.
* high-gain cascodes, 10 units
XMH1 CHG VCAS COLHG VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=46.4p ad=46.4p ps=169.3u pd=169.3u
XMH2 CHG VCAS COLHG VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=46.4p ad=46.4p ps=169.3u pd=169.3u
XMH3 CHG VCAS COLHG VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=46.4p ad=46.4p ps=169.3u pd=169.3u
XMH4 CHG VCAS COLHG VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=46.4p ad=46.4p ps=169.3u pd=169.3u
XMH5 CHG VCAS COLHG VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=46.4p ad=46.4p ps=169.3u pd=169.3u
XMH6 CHG VCAS COLHG VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=46.4p ad=46.4p ps=169.3u pd=169.3u
XMH7 CHG VCAS COLHG VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=46.4p ad=46.4p ps=169.3u pd=169.3u
XMH8 CHG VCAS COLHG VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=46.4p ad=46.4p ps=169.3u pd=169.3u
XMH9 CHG VCAS COLHG VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=46.4p ad=46.4p ps=169.3u pd=169.3u
XMH10 CHG VCAS COLHG VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=46.4p ad=46.4p ps=169.3u pd=169.3u

* low-gain cascode, 1 unit
XML1 CLG VCAS COLLG VSS sg13_hv_nmos w=160u l=0.45u ng=16 as=46.4p ad=46.4p ps=169.3u pd=169.3u

* input sink, 50 NB units
XMS IN NB VSS VSS sg13_hv_nmos w=250u l=1u ng=50 as=72.5p ad=72.5p ps=279u pd=279u

.ends fe_cb
