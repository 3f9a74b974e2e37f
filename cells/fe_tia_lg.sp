* Low-gain transimpedance core
.subckt fe_tia_lg VDD VSS TIN TOUT NB PB

* input pair against VR, 2.5u long for a first-stage gain near 60
* and only 10u wide to keep the TIN load small for phase margin
Xmin pa TIN tail VSS sg13_hv_nmos w=10u l=2.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
Xmref x VR tail VSS sg13_hv_nmos w=10u l=2.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
* pair tail, 105 uA
Xmtail tail NB VSS VSS sg13_hv_nmos w=52.5u l=1u ng=10 as=15.75p ad=15.75p ps=111u pd=111u

* mirror load, 0.6u long as a balance of gain and the pa pole,
* and only 5u wide to keep x light
Xmp1 pa pa VDD VDD sg13_hv_pmos w=5u l=0.6u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xmp2 x pa VDD VDD sg13_hv_pmos w=5u l=0.6u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u

* Level shift follower, one Vgs down to the npn bases. Keep it narrow and
* long so that x sits high enough to hold Xmref in saturation at fast, hot
* corners. A wide follower left x near VR - Vth and the pair's gain near 20,
* which raised the rest input impedance.
Xmf VDD x y VSS sg13_hv_nmos w=5u l=0.8u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xmfs y NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 as=3p ad=3p ps=21.2u pd=21.2u

* output devices, two npns for the 0.86 mA LG peak
Xq4a c4 y ea VSS npn13G2 Nx=1 selft=0
Xq4b c4 y eb VSS npn13G2 Nx=1 selft=0
* Degenerate each output npn by about 100 Ohm. At the LG peak they carry
* eight times their rest current, and without it the output pole met the Rz
* pole and the loop rang near 1 GHz.
Xrea ea VSS VSS rppd w=4u l=1.6u b=0
Xreb eb VSS VSS rppd w=4u l=1.6u b=0
* output cascode, wide for the 0.9 mA peak
Xmc4 TOUT vc4 c4 VSS sg13_hv_nmos w=120u l=0.45u ng=10 as=36p ad=36p ps=246u pd=246u
* Output pull-up and cascode, 194 uA. About 75 uA of it flows through Rf
* into the input sink, which leaves near 115 uA for the npns.
Xmp4 po PB VDD VDD sg13_hv_pmos w=194u l=1u ng=19 as=58.2p ad=58.2p ps=399.4u pd=399.4u
Xmpc4 TOUT vpc po VDD sg13_hv_pmos w=30u l=0.4u ng=3 as=9p ad=9p ps=61.8u pd=61.8u

* Bleed about 5 uA from the npn collectors, which gmin alone held
* while the cascode and npns were off, and the op failed.
Xrbl c4 VSS VSS rppd w=1u l=300u b=0

* Miller compensation, 0.27 pF with an 18.5 square zero resistor. Size Cc
* against the whole x load, wire included, because x over Cc scales the
* 2 pF output pole down, and keep the zero near the crossover. A longer Rz
* brings its pole down onto the output pole at the LG peak, where the npns
* carry eight times their rest current, and the peak loop rings.
Xcc TOUT cz cap_cmim w=13.5u l=13.5u
Xrz cz x VSS rppd w=1u l=18.5u b=0

* Input sink, 12 NB units, cascoded on vc4. It takes the mirror's 45 uA
* and 75 uA more through Rf, which holds TIN about 0.12 V below OUT_LG.
* The lower TIN keeps the LG mirror's output cascode out of triode when TIN
* overshoots on the 9 mA rise at 3 V.
Xmci TIN vc4 si VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
Xmsia si NB VSS VSS sg13_hv_nmos w=60u l=1u ng=24 as=18p ad=18p ps=134.4u pd=134.4u

* Reference divider at about 9 uA. The 100 square bottom leg sets TIN near
* 2.06 V at slow_hot, so that OUT_LG rests near 2.2 V with the Rf offset.
Xr1 VDD VR VSS rppd w=1u l=400u b=0
Xr2 VR d2 VSS rppd w=1u l=100u b=0
Xmd2 d2 d2 d1 VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xmd1 d1 d1 VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xcvr VR VSS cap_cmim w=36.51u l=36.51u

* output cascode gate, 5 uA
Xmb4 vc4 PB VDD VDD sg13_hv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xmr4 vc4 vc4 r4 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xr4 r4 VSS VSS rppd w=1u l=430u b=0
Xcvc4 vc4 VSS cap_cmim w=25.82u l=25.82u

* Pull-up cascode gate, 5 uA. The 265 square leg holds vpc low enough to
* keep Xmp4 in saturation at 3 V.
Xmbp vpc NB VSS VSS sg13_hv_nmos w=2.5u l=1u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
Xmrp vpc vpc rp VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xrp VDD rp VSS rppd w=1u l=265u b=0
Xcvpc VDD vpc cap_cmim w=25.82u l=25.82u

* Wire loads, from the extraction of the drawn leaves: 10 fF a net, 0.15 fF
* per um of attached diffusion, 0.1 fF per um of gate, 3 fF per npn terminal,
* and 10 fF more on the nets that cross the common-centroid pair.
Xwtin TIN VSS cparasitic c=25f
Xwtout TOUT VSS cparasitic c=35f
Xwx x VSS cparasitic c=23f
Xwpa pa VSS cparasitic c=23f
Xwy y VSS cparasitic c=18f
Xwc4 c4 VSS cparasitic c=34f
Xwea ea VSS cparasitic c=13f
Xweb eb VSS cparasitic c=13f
Xwtail tail VSS cparasitic c=31f
Xwpo po VSS cparasitic c=44f
Xwsi si VSS cparasitic c=21f
Xwcz cz VSS cparasitic c=10f
Xwvc4 vc4 VSS cparasitic c=39f
Xwvpc vpc VSS cparasitic c=20f
Xwvr VR VSS cparasitic c=15f
.ends fe_tia_lg
