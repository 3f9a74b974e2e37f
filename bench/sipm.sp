* Bench SiPM

* K is the cathode, F the node that the fired-cell current sources of the
* deck return to, R the bias return. The array capacitance, the fired cells'
* quench network and the decoupling capacitor's series resistance form the
* source impedance that the channel sees.
*
* Each pulse is an EXP current source from K to F,
*   i = A (exp(-t/36n) - exp(-t/1n)),  A = ipk / 0.87761,
* whose peak is ipk (at 3.686 ns) and whose charge is A (36n - 1n).
.subckt sipm_array K F R
* array capacitance
carray K F 40p
* fired cells, quench resistor and cell capacitance
rquench K F 200k
ccell K F 90f
* decoupling capacitor series resistance
resr F R 2
.ends sipm_array
