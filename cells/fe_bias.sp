* Front-end bias generator
.subckt fe_bias VDD VSS IBIAS VREF IN NB PB VCAS VCLAMP SERVO SERVOG HGSUP

* NB reference diode, 20 uA
XMNR IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=11.16u pd=11.16u

* filter NB line
XRNB IBIAS NB VSS rppd w=0.5u l=100u b=0
XCNB NB VSS cap_cmim w=36.5u l=36.5u

* PB reference diode, 20 uA
XMPS PD NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=11.16u pd=11.16u
XMPR PD PD VDD VDD sg13_hv_pmos w=20u l=1u ng=2 as=5.8p ad=5.8p ps=21.16u pd=21.16u

* filter PB line
XRPB PD PB VSS rppd w=0.5u l=100u b=0
XCPB VDD PB cap_cmim w=36.5u l=36.5u

* Clamp level. XMCA is one finger of the HG mirror pair at the onset
* density (65 uA), XMCN a 40-finger copy of the clamp at 0.25 uA per
* finger, so the clamp begins to conduct when the mirror reaches 1.3 mA,
* about 1.3 mA of input once HGSUP carries its share.
* Keep these sizes in step with fe_mirror_hg (10u/0.6u fingers).
XMCA A A VDD VDD sg13_hv_pmos w=10u l=0.6u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
* sink for both replicas, 75 uA
XMCS A NB VSS VSS sg13_hv_nmos w=37.5u l=1u ng=5 as=10.9p ad=10.9p ps=41.5u pd=41.5u
XMCP VCLAMP PB VDD VDD sg13_hv_pmos w=10u l=1u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMCN VCLAMP VCLAMP A VSS sg13_hv_nmos w=400u l=0.45u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
* The clamp level is referred to VDD, so its filter goes to VDD.
XCCL VDD VCLAMP cap_cmim w=36.5u l=36.5u

* Cascode gate, replica at peak density. The replica npn runs with its
* base about 0.2 V above its collector, which leaves the npns 0.5 to
* 0.65 V of Vce at the peak and under 0.85 V at idle.
XMVT VCAS PB VDD VDD sg13_hv_pmos w=100u l=1u ng=10 as=29p ad=29p ps=105.8u pd=105.8u
XMVC VCAS VCAS COLR VSS sg13_hv_nmos w=20u l=0.45u ng=2 as=5.8p ad=5.8p ps=21.16u pd=21.16u
XMVB BASER PB VDD VDD sg13_hv_pmos w=10u l=1u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
XRBC BASER COLR VSS rppd w=1u l=70u b=0
XQR COLR BASER EMR VSS npn13G2 Nx=1 selft=0
XCVC VCAS VSS cap_cmim w=57.7u l=57.7u

* Servo the replica emitter onto IN. IN is sensed at a gate only, and
* VCAS falls with IN while the input is still low at power-up. The
* filter keeps pulses on IN out of VCAS.
XRVI IN INF VSS rppd w=0.5u l=192u b=0
XCVI INF VSS cap_cmim w=36.5u l=36.5u
XMVS TAIL PB VDD VDD sg13_hv_pmos w=20u l=1u ng=2 as=5.8p ad=5.8p ps=21.16u pd=21.16u
XMVA SERVO INF TAIL TAIL sg13_hv_pmos w=20u l=1u ng=2 as=5.8p ad=5.8p ps=21.16u pd=21.16u
XMVE DUMMY EMR TAIL TAIL sg13_hv_pmos w=20u l=1u ng=2 as=5.8p ad=5.8p ps=21.16u pd=21.16u
XMVD SERVO SERVO VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XMVF DUMMY DUMMY VSS VSS sg13_hv_nmos w=5u l=1u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
* The servo loop closes through SERVO and SERVOG in the level above, so
* that a testbench can break it.
XMVK EMR SERVOG VSS VSS sg13_hv_nmos w=55u l=1u ng=11 as=16p ad=16p ps=61.4u pd=61.4u

* Supply 300 uA of the HG collectors' 455 uA into CHG, so that the HG
* mirror and the HG TIA's input sink carry only the rest.
XMHS HSC PBH VDD VDD sg13_hv_pmos w=270u l=1u ng=27 as=78.3p ad=78.3p ps=286u pd=286u
* Filter its gate off PB. CHG swings with the signal, and through the gate-drain
* capacitance it moved PB under the fe_cfa tail and raised the input impedance.
XRPH PB PBH VSS rppd w=0.5u l=100u b=0
XCPH VDD PBH cap_cmim w=36.5u l=36.5u

* Cascode the source. Uncascoded, the 0.6 V fall of CHG on the largest
* pulse moved its current by up to 150 uA through its drain conductance and
* gate charge, and OUT_HG took microseconds to return to rest.
XMHC HGSUP VCH HSC VDD sg13_hv_pmos w=270u l=0.5u ng=27 as=78.3p ad=78.3p ps=286u pd=286u

* Cascode gate, a diode at 5 uA. It leaves 0.27 V or more to the cascode and
* 0.32 V or more to the source at rest. With less, the cascode sat in triode
* and its gate capacitance loaded CHG.
XMHB VCH VCH VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMHN VCH NB VSS VSS sg13_hv_nmos w=2.5u l=1u ng=1 as=0.73p ad=0.73p ps=5.58u pd=5.58u
XCVH VDD VCH cap_cmim w=20u l=20u

* Wire loads, from the extraction of the drawn leaves: 10 fF a net, 0.15 fF
* per um of attached diffusion, 0.1 fF per um of gate, 3 fF per npn terminal
XCW1 NB VSS cparasitic c=40f
XCW2 PB VSS cparasitic c=70f
XCW3 VCAS VSS cparasitic c=30f
XCW4 VCLAMP VSS cparasitic c=112f
XCW5 IN VSS cparasitic c=10f
XCW6 VREF VSS cparasitic c=10f
XCW7 EMR VSS cparasitic c=23f
XCW8 SERVO VSS cparasitic c=14f
XCW15 SERVOG VSS cparasitic c=16f
XCW9 INF VSS cparasitic c=15f
XCW10 IBIAS VSS cparasitic c=15f
XCW11 A VSS cparasitic c=79f
XCW12 COLR VSS cparasitic c=16f
XCW13 BASER VSS cparasitic c=15f
XCW14 TAIL VSS cparasitic c=19f
XCW16 PD VSS cparasitic c=17f
XCW17 DUMMY VSS cparasitic c=14f
XCW18 HGSUP VSS cparasitic c=55f
XCW19 PBH VSS cparasitic c=40f
XCW20 HSC VSS cparasitic c=91f
XCW21 VCH VSS cparasitic c=37f

.ends fe_bias
