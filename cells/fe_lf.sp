* Slow input-level loop
.subckt fe_lf VDD VSS VREF IN CTRL NB PB

* tail, half a PB unit
XMT TAIL PB VDD VDD sg13_hv_pmos w=5u l=1u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u

* Degenerate the pair heavily to bring the loop crossover down to a few
* hundred kHz with a modest output capacitor.
XRA TAIL SA VSS rppd w=0.5u l=290u b=0
XRB TAIL SB VSS rppd w=0.5u l=290u b=0

* input pair
XMA MIR VREF SA SA sg13_hv_pmos w=6u l=4u ng=1 as=2.9p ad=2.9p ps=12.96u pd=12.96u
XMB CTRL IN SB SB sg13_hv_pmos w=6u l=4u ng=1 as=2.9p ad=2.9p ps=12.96u pd=12.96u

* Degenerate the mirror load to raise the output resistance, so the loop
* keeps enough DC gain to hold IN within a few mV of VREF.
XMMA MIR MIR DA VSS sg13_hv_nmos w=20u l=2u ng=2 as=5.8p ad=5.8p ps=21.16u pd=21.16u
XMMB CTRL MIR DB VSS sg13_hv_nmos w=20u l=2u ng=2 as=5.8p ad=5.8p ps=21.16u pd=21.16u
XRDA DA VSS VSS rppd w=0.5u l=96u b=0
XRDB DB VSS VSS rppd w=0.5u l=96u b=0

* dominant pole
XCL CTRL VSS cap_cmim w=57.7u l=57.7u

* Wire loads, from the extraction of the drawn leaves: 10 fF a net, 0.15 fF
* per um of attached diffusion and 0.1 fF per um of gate
XCW1 VREF VSS cparasitic c=11f
XCW2 IN VSS cparasitic c=20f
XCW3 CTRL VSS cparasitic c=30f
XCW4 MIR VSS cparasitic c=16f
XCW5 TAIL VSS cparasitic c=13f
XCW6 SA VSS cparasitic c=11f
XCW7 SB VSS cparasitic c=11f
XCW8 DA VSS cparasitic c=13f
XCW9 DB VSS cparasitic c=13f

.ends fe_lf
