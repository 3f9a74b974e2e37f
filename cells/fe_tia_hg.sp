* High-gain transimpedance core
.subckt fe_tia_hg VDD VSS TIN TOUT NB PB

* input pair against VR, short and narrow for speed
Xmin pa TIN tail VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-06 pd=8.6e-06
Xmref x VR tail VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-06 pd=8.6e-06
* pair tail, 200 uA for the first-stage pole
Xmtail tail NB VSS VSS sg13_hv_nmos w=100u l=1u ng=20 as=3e-11 ad=3e-11 ps=0.000212 pd=0.000212

* mirror load, minimum length for the pa pole
Xmp1 pa pa VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2 as=3e-12 ad=3e-12 ps=2.12e-05 pd=2.12e-05
Xmp2 x pa VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2 as=3e-12 ad=3e-12 ps=2.12e-05 pd=2.12e-05

* level shift follower, one Vgs down to the npn bases
Xmf VDD x y VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3e-12 ad=3e-12 ps=2.12e-05 pd=2.12e-05
Xmfs y NB VSS VSS sg13_hv_nmos w=20u l=1u ng=4 as=6e-12 ad=6e-12 ps=4.24e-05 pd=4.24e-05

* output devices, three npns to sink the clamped HG current
Xq4a c4 y VSS VSS npn13G2 Nx=1 selft=0
Xq4b c4 y VSS VSS npn13G2 Nx=1 selft=0
Xq4c c4 y VSS VSS npn13G2 Nx=1 selft=0
* output cascode, wide for the 2 mA overload
Xmc4 TOUT vc4 c4 VSS sg13_hv_nmos w=100u l=0.45u ng=10 as=3e-11 ad=3e-11 ps=0.000206 pd=0.000206
* output pull-up and cascode, 300 uA for the trailing edge into 2 pF
Xmp4 po PB VDD VDD sg13_hv_pmos w=300u l=1u ng=30 as=9e-11 ad=9e-11 ps=0.000618 pd=0.000618
Xmpc4 TOUT vpc po VDD sg13_hv_pmos w=60u l=0.4u ng=6 as=1.8e-11 ad=1.8e-11 ps=0.0001236 pd=0.0001236

* Bleed about 5 uA from the npn collectors, which gmin alone held
* while the cascode and npns were off, and the op failed.
Xrbl c4 VSS VSS rppd w=1u l=300u b=0

* Miller compensation, 0.25 pF for 52 deg at ff, 3.0 V, 85 C
Xcc TOUT cz cap_cmim w=12.9u l=12.9u
Xrz cz x VSS rppd w=1u l=3u b=0

* quiescent input sink, 45.5 NB units, cascoded on vc4
Xmci TIN vc4 si VSS sg13_hv_nmos w=80u l=0.45u ng=8 as=2.4e-11 ad=2.4e-11 ps=0.0001648 pd=0.0001648
Xmsia si NB VSS VSS sg13_hv_nmos w=225u l=1u ng=45 as=6.75e-11 ad=6.75e-11 ps=0.000477 pd=0.000477
Xmsib si NB VSS VSS sg13_hv_nmos w=2.5u l=1u ng=1 as=7.5e-13 ad=7.5e-13 ps=5.6e-06 pd=5.6e-06

* reference divider, two Vgs plus a share of VDD for TIN near 2.2 V
Xr1 VDD VR VSS rppd w=1u l=200u b=0
Xr2 VR d2 VSS rppd w=1u l=60u b=0
Xmd2 d2 d2 d1 VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.5e-12 ad=1.5e-12 ps=1.06e-05 pd=1.06e-05
Xmd1 d1 d1 VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.5e-12 ad=1.5e-12 ps=1.06e-05 pd=1.06e-05
Xcvr VR VSS cap_cmim w=36.51u l=36.51u

* output cascode gate, a replica diode on 200 squares
Xmb4 vc4 PB VDD VDD sg13_hv_pmos w=10u l=1u ng=1 as=3e-12 ad=3e-12 ps=2.06e-05 pd=2.06e-05
Xmr4 vc4 vc4 r4 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-06 pd=8.6e-06
Xr4 r4 VSS VSS rppd w=1u l=200u b=0
Xcvc4 vc4 VSS cap_cmim w=25.82u l=25.82u

* pull-up cascode gate, the PMOS image of vc4
Xmbp vpc NB VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.5e-12 ad=1.5e-12 ps=1.06e-05 pd=1.06e-05
Xmrp vpc vpc rp VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-06 pd=8.6e-06
Xrp VDD rp VSS rppd w=1u l=120u b=0
Xcvpc VDD vpc cap_cmim w=25.82u l=25.82u

* wire loads
Xwtin TIN VSS cparasitic c=2e-14
Xwtout TOUT VSS cparasitic c=3e-14
Xwx x VSS cparasitic c=1e-14
Xwpa pa VSS cparasitic c=1e-14
Xwy y VSS cparasitic c=1e-14
Xwc4 c4 VSS cparasitic c=1e-14
Xwtail tail VSS cparasitic c=5e-15
.ends fe_tia_hg
