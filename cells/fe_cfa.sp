* Current-feedback amplifier
.subckt fe_cfa VDD VSS IN CTRL DRV NB PB

* tail, 50 PB units
XMT WELL PB VDD VDD sg13_hv_pmos w=500u l=1u ng=50 as=145p ad=145p ps=529u pd=529u

* Back-bias the input and load wells about 0.65 V above the common source.
* The higher threshold keeps the input device saturated although DRV sits
* only one Vbe above IN. The capacitor keeps the resistor noise off the
* wells.
XRW WELL S VSS rppd w=2u l=9.5u b=0
XCWS WELL S cap_cmim w=36.5u l=36.5u

* Decouple the common source to VDD, so the input device sees a quiet
* source at signal frequencies.
XCS VDD S cap_cmim w=63.2u l=63.2u

* input device on IN
XM1 DRV IN S WELL sg13_hv_pmos w=400u l=0.5u ng=40 as=116p ad=116p ps=423.2u pd=423.2u

* load device, about a sixth of the input device
XM3 DRV GL S WELL sg13_hv_pmos w=70u l=0.5u ng=7 as=20.3p ad=20.3p ps=74.06u pd=74.06u

* DC entry from the slow loop
XM2 D2 CTRL S S sg13_hv_pmos w=400u l=0.5u ng=40 as=116p ad=116p ps=423.2u pd=423.2u

* Mirror the entry current into DRV. The common source then has to move
* only half as much to charge DRV, which lifts the amplifier pole.
XMN1 D2 D2 N1S VSS sg13_hv_nmos w=50u l=0.5u ng=10 as=14.5p ad=14.5p ps=55.8u pd=55.8u
XRN1 N1S VSS VSS rppd w=20u l=60u b=0
XMN2 DRV D2 N2S VSS sg13_hv_nmos w=50u l=0.5u ng=10 as=14.5p ad=14.5p ps=55.8u pd=55.8u
XRN2 N2S VSS VSS rppd w=20u l=60u b=0

* Shift the load gate one Vbe below DRV. The diodes run at the density
* of the common-base npns, so DRV settles one Vbe above IN over corners.
XQD1 DRV DRV GL VSS npn13G2 Nx=1 selft=0
XQD2 DRV DRV GL VSS npn13G2 Nx=1 selft=0
XQD3 DRV DRV GL VSS npn13G2 Nx=1 selft=0
XQD4 DRV DRV GL VSS npn13G2 Nx=1 selft=0

* diode bias, 2 NB units
XMG GL NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 as=2.9p ad=2.9p ps=11.16u pd=11.16u

* Degenerate the output sink to cut its noise current into DRV, and
* mirror it from a local reference degenerated in the same ratio.
XMKP KB PB VDD VDD sg13_hv_pmos w=10u l=1u ng=1 as=4.8p ad=4.8p ps=20.96u pd=20.96u
XMKR KB KB KRS VSS sg13_hv_nmos w=5u l=1u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XRKR KRS VSS VSS rppd w=1u l=112u b=0
XRKF KB KG VSS rppd w=0.5u l=100u b=0
XCKF KG VSS cap_cmim w=36.5u l=36.5u

* output sink, 10 units
XMK DRV KG KS VSS sg13_hv_nmos w=50u l=1u ng=10 as=14.5p ad=14.5p ps=55.8u pd=55.8u
XRK KS VSS VSS rppd w=10u l=112u b=0

.ends fe_cfa
