* HG mirror with saturation clamp
.subckt fe_mirror_hg VDD VSS CHG OHG VCLAMP CLAMPD NB PB

* Input pair, 0.6u long. The kit draws 3 nm of length mismatch on every
* device, which at 0.4u spread the HG gain by 1.25% over 12 samples.
* Clamp onset at 20 x 80 uA.
XMIN SIN CHG VDD VDD sg13_hv_pmos w=200u l=0.6u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
XMOUT SOUT CHG VDD VDD sg13_hv_pmos w=200u l=0.6u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* cascodes at pair density
XMCIN CHG VCP SIN VDD sg13_hv_pmos w=200u l=0.4u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
XMCOUT OHG VCP SOUT VDD sg13_hv_pmos w=200u l=0.4u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* cascode gate, 1.5 V under VDD
XMBD VCP VCP VDD VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBS VCP NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XCVCP VCP VDD cap_cmim w=20u l=20u

* Clamp, 100 fingers of the replica. Its drain is a port of its own, so
* that a testbench can read the clamp current outside the drawn cell.
XCLAMP CLAMPD VCLAMP CHG VSS sg13_hv_nmos w=1000u l=0.45u ng=100 as=193p ad=190p ps=1059u pd=1038u

* The clamp gate charge pulls VCLAMP down on a fast edge, so VCLAMP is held to VDD
* here. It follows VDD, and fe_bias drives it through a high impedance.
XCVCL VCLAMP VDD cap_cmim w=40u l=40u
.ends fe_mirror_hg
