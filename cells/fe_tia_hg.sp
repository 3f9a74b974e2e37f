* High-gain transimpedance core
.subckt fe_tia_hg VDD VSS TIN TOUT NB PB

* input pair against VR, short and narrow for speed
Xmin pa TIN tail VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xmref x VR tail VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* pair tail, 150 uA. A larger tail moves the loop crossover toward the output
* pole and costs margin at ff, 3.0 V, 85 C.
Xmtail tail NB VSS VSS sg13_hv_nmos w=75u l=1u ng=15 as=22.5p ad=22.5p ps=159u pd=159u

* mirror load, minimum length for the pa pole
Xmp1 pa pa VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2 as=3p ad=3p ps=21.2u pd=21.2u
Xmp2 x pa VDD VDD sg13_hv_pmos w=10u l=0.4u ng=2 as=3p ad=3p ps=21.2u pd=21.2u

* level shift follower, one Vgs down to the npn bases
Xmf VDD x y VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3p ad=3p ps=21.2u pd=21.2u
Xmfs y NB VSS VSS sg13_hv_nmos w=20u l=1u ng=4 as=6p ad=6p ps=42.4u pd=42.4u

* output devices, three npns to sink the clamped HG current
Xq4a c4 y VSS VSS npn13G2 Nx=1 selft=0
Xq4b c4 y VSS VSS npn13G2 Nx=1 selft=0
Xq4c c4 y VSS VSS npn13G2 Nx=1 selft=0
* output cascode, wide for the 2 mA overload
Xmc4 TOUT vc4 c4 VSS sg13_hv_nmos w=100u l=0.45u ng=10 as=30p ad=30p ps=206u pd=206u
* output pull-up and cascode, 300 uA for the trailing edge into 2 pF
Xmp4 po PB VDD VDD sg13_hv_pmos w=300u l=1u ng=30 as=90p ad=90p ps=618u pd=618u
Xmpc4 TOUT vpc po VDD sg13_hv_pmos w=60u l=0.4u ng=6 as=18p ad=18p ps=123.6u pd=123.6u

* Bleed about 5 uA from the npn collectors, which gmin alone held
* while the cascode and npns were off, and the op failed.
Xrbl c4 VSS VSS rppd w=1u l=300u b=0

* Miller compensation, 0.25 pF. Rz of 4 squares puts the zero near 0.75 GHz,
* onto the output pole that the wire loads on x and y pull down. Keep it at 4
* squares, because at 3 the zero sits near 1.05 GHz and the margin drops to
* 48 deg at ff, 3.0 V, 85 C.
Xcc TOUT cz cap_cmim w=12.9u l=12.9u
Xrz cz x VSS rppd w=1u l=4u b=0

* Quiescent input sink, 14 NB units, cascoded on vc4. The HG collectors
* carry about 445 uA and fe_bias supplies about 300 uA of it at CHG, so the
* mirror rests near 140 uA and Rf carries only a few uA.
Xmci TIN vc4 si VSS sg13_hv_nmos w=30u l=0.45u ng=3 as=9p ad=9p ps=61.8u pd=61.8u
Xmsi si NB VSS VSS sg13_hv_nmos w=70u l=1u ng=14 as=21p ad=21p ps=148.4u pd=148.4u

* reference divider, two Vgs plus a share of VDD for TIN near 2.2 V, at 10 uA
Xr1 VDD VR VSS rppd w=1u l=400u b=0
Xr2 VR d2 VSS rppd w=1u l=120u b=0
Xmd2 d2 d2 d1 VSS sg13_hv_nmos w=2.5u l=1u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
Xmd1 d1 d1 VSS VSS sg13_hv_nmos w=2.5u l=1u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
Xcvr VR VSS cap_cmim w=36.51u l=36.51u

* output cascode gate, a replica diode on 400 squares at 5 uA
Xmb4 vc4 PB VDD VDD sg13_hv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
Xmr4 vc4 vc4 r4 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xr4 r4 VSS VSS rppd w=1u l=400u b=0
Xcvc4 vc4 VSS cap_cmim w=25.82u l=25.82u

* pull-up cascode gate, the PMOS image of vc4 at 5 uA
Xmbp vpc NB VSS VSS sg13_hv_nmos w=2.5u l=1u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u
Xmrp vpc vpc rp VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xrp VDD rp VSS rppd w=1u l=240u b=0
Xcvpc VDD vpc cap_cmim w=25.82u l=25.82u

* Wire loads, from the extraction of the drawn leaves: 10 fF a net, 0.15 fF
* per um of attached diffusion, 0.1 fF per um of gate, 3 fF per npn terminal,
* and 10 fF more on the nets that cross the common-centroid pair.
Xwtin TIN VSS cparasitic c=25f
Xwtout TOUT VSS cparasitic c=40f
Xwx x VSS cparasitic c=23f
Xwpa pa VSS cparasitic c=24f
Xwy y VSS cparasitic c=25f
Xwc4 c4 VSS cparasitic c=34f
Xwtail tail VSS cparasitic c=32f
Xwpo po VSS cparasitic c=64f
Xwsi si VSS cparasitic c=26f
Xwcz cz VSS cparasitic c=10f
Xwvc4 vc4 VSS cparasitic c=39f
Xwvpc vpc VSS cparasitic c=19f
Xwvr VR VSS cparasitic c=15f
.ends fe_tia_hg
