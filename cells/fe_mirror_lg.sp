* LG cascode mirror
.subckt fe_mirror_lg VDD VSS CLG OLG NB PB

* input pair, 960 um2 each for offset
XMIN SIN CLG VDD VDD sg13_hv_pmos w=480u l=2u ng=24 as=97.2p ad=91.2p ps=529.7u pd=489.1u
XMOUT SOUT CLG VDD VDD sg13_hv_pmos w=480u l=2u ng=24 as=97.2p ad=91.2p ps=529.7u pd=489.1u

* wide cascodes for output headroom
XMCIN CLG VCP SIN VDD sg13_hv_pmos w=400u l=0.4u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
XMCOUT OLG VCP SOUT VDD sg13_hv_pmos w=400u l=0.4u ng=40 as=79p ad=76p ps=435.8u pd=415.2u

* cascode gate, 1.5 V under VDD
XMBD VCP VCP VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBS VCP NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XCVCP VCP VDD cap_cmim w=20u l=20u
.ends fe_mirror_lg
