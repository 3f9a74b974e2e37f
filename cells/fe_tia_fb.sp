* Transimpedance feedback network
.subckt fe_tia_fb TIN TOUT VSS

* feedback resistor
Xrf TIN TOUT VSS rppd w=2u l=12.1u b=0
* feedback capacitor
Xcf TIN TOUT cap_cmim w=14.14u l=14.14u

* wire loads, the straps to the resistor heads and the plates
Xwtin TIN VSS cparasitic c=5f
Xwtout TOUT VSS cparasitic c=5f
.ends fe_tia_fb
