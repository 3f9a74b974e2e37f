* extracted test leaf with split fingers, a dummy npn and an npn in use
.subckt leaf VDD VSS CIN OUT
X0 sin vcp CIN VDD sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0
X1 CIN vcp sin VDD sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.4u pre_layout=0
X2 sin CIN VDD VDD sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X3 sout CIN VDD VDD sg13_hv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X4 VSS VSS VSS VSS npn13g2 nx=1
X5 OUT CIN VSS VSS npn13g2 nx=1
Cw0 CIN VSS 1.5e-15
.ends leaf
