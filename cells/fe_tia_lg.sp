* Low-gain transimpedance core
.subckt fe_tia_lg VDD VSS TIN TOUT NB PB

* input pair against VR, 2.5u long for a first-stage gain near 60
* and only 10u wide to keep the TIN load small for phase margin
Xmin pa TIN tail VSS sg13_hv_nmos w=10u l=2.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
Xmref x VR tail VSS sg13_hv_nmos w=10u l=2.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
* pair tail, 140 uA
Xmtail tail NB VSS VSS sg13_hv_nmos w=70u l=1u ng=14 as=21p ad=21p ps=148.4u pd=148.4u

* mirror load, 0.6u long as a balance of gain and the pa pole
Xmp1 pa pa VDD VDD sg13_hv_pmos w=10u l=0.6u ng=2 as=3p ad=3p ps=21.2u pd=21.2u
Xmp2 x pa VDD VDD sg13_hv_pmos w=10u l=0.6u ng=2 as=3p ad=3p ps=21.2u pd=21.2u

* level shift follower, one Vgs down to the npn bases
Xmf VDD x y VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3p ad=3p ps=21.2u pd=21.2u
Xmfs y NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 as=3p ad=3p ps=21.2u pd=21.2u

* output devices, two npns for the 0.86 mA LG peak
Xq4a c4 y ea VSS npn13G2 Nx=1 selft=0
Xq4b c4 y eb VSS npn13G2 Nx=1 selft=0
* Degenerate each output npn by about 100 Ohm. At the LG peak they carry
* five times their rest current, and without it the output pole met the Rz
* pole and the loop rang near 1 GHz.
Xrea ea VSS VSS rppd w=4u l=1.6u b=0
Xreb eb VSS VSS rppd w=4u l=1.6u b=0
* output cascode, wide for the 0.9 mA peak
Xmc4 TOUT vc4 c4 VSS sg13_hv_nmos w=120u l=0.45u ng=10 as=36p ad=36p ps=246u pd=246u
* output pull-up and cascode, 210 uA for the output pole and a lower rest input impedance
Xmp4 po PB VDD VDD sg13_hv_pmos w=210u l=1u ng=21 as=63p ad=63p ps=432.6u pd=432.6u
Xmpc4 TOUT vpc po VDD sg13_hv_pmos w=30u l=0.4u ng=3 as=9p ad=9p ps=61.8u pd=61.8u

* Bleed about 5 uA from the npn collectors, which gmin alone held
* while the cascode and npns were off, and the op failed.
Xrbl c4 VSS VSS rppd w=1u l=300u b=0

* Miller compensation, 0.22 pF with a 15 square zero resistor
Xcc TOUT cz cap_cmim w=12.11u l=12.11u
Xrz cz x VSS rppd w=1u l=15u b=0

* quiescent input sink, 4.5 NB units, cascoded on vc4
Xmci TIN vc4 si VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
Xmsia si NB VSS VSS sg13_hv_nmos w=22.5u l=1u ng=9 as=6.75p ad=6.75p ps=50.4u pd=50.4u

* reference divider, 45 square bottom leg to hold TIN near 2.2 V over supply
Xr1 VDD VR VSS rppd w=1u l=200u b=0
Xr2 VR d2 VSS rppd w=1u l=45u b=0
Xmd2 d2 d2 d1 VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xmd1 d1 d1 VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xcvr VR VSS cap_cmim w=36.51u l=36.51u

* output cascode gate
Xmb4 vc4 PB VDD VDD sg13_hv_pmos w=10u l=1u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
Xmr4 vc4 vc4 r4 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xr4 r4 VSS VSS rppd w=1u l=200u b=0
Xcvc4 vc4 VSS cap_cmim w=25.82u l=25.82u

* pull-up cascode gate
Xmbp vpc NB VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xmrp vpc vpc rp VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xrp VDD rp VSS rppd w=1u l=120u b=0
Xcvpc VDD vpc cap_cmim w=25.82u l=25.82u

* Wire loads, from the extraction of the drawn leaves: 10 fF a net, 0.15 fF
* per um of attached diffusion, 0.1 fF per um of gate, 3 fF per npn terminal,
* and 10 fF more on the nets that cross the common-centroid pair.
Xwtin TIN VSS cparasitic c=25f
Xwtout TOUT VSS cparasitic c=35f
Xwx x VSS cparasitic c=24f
Xwpa pa VSS cparasitic c=25f
Xwy y VSS cparasitic c=19f
Xwc4 c4 VSS cparasitic c=34f
Xwea ea VSS cparasitic c=13f
Xweb eb VSS cparasitic c=13f
Xwtail tail VSS cparasitic c=34f
Xwpo po VSS cparasitic c=46f
Xwsi si VSS cparasitic c=15f
Xwcz cz VSS cparasitic c=10f
Xwvc4 vc4 VSS cparasitic c=40f
Xwvpc vpc VSS cparasitic c=20f
Xwvr VR VSS cparasitic c=15f
.ends fe_tia_lg
