# Changes made for the kit

The channel follows two reference designs. The thesis "Development of a multichannel integrated circuit for Silicon Photo-Multiplier arrays readout" describes a current-mode input stage with two feedback loops (chapter 4), its port to a low-voltage CMOS process (section 6.2), and the datasheets of two prototypes, SiPMVFEr1 (appendix A) and PACIFICr1 (appendix B). The slides "Some ideas about a FE for a SciFi tracker based on SiPM" add the division of the input current in the common-base stage with a saturation control on the high-gain mirror (part II) and current-mode feedback for the input stage (part III). Like SiPMVFEr1, this channel reads the SiPM at its cathode, so the signal current flows out of IN. The sections below give each place where the channel departs from those designs, and why.

## Common-base devices under high-voltage cascodes

The front ends of the thesis use the bipolar devices of a 3.3 V SiGe process in the input stage and in master-cascode mirrors (chapter 4, section 4.1). In SG13G2 the npn13G2 breaks down near 1.6 V, about half the supply. Every npn13G2 collector in the signal path therefore sits under an sg13_hv NMOS cascode. The cascode gate, VCAS, comes from a replica npn and cascode at the peak current density in fe_bias, and the replica's emitter is servoed onto IN, so VCAS stays low while IN is still low at power-up. The currents are mirrored by sg13_hv PMOS cascode mirrors referred to VDD, not by bipolar mirrors. The shift and startup testbenches check the largest and smallest Vce of the split devices.

## Current split by instance count

The slides (part II) divide the input current in the common-base stage and feed a separate mirror for each gain, and the thesis (section 4.1) sets its mirror ratios by element counts. Here the HG and LG branches are 80 and 8 separate npn13G2 instances with Nx=1, not 10 and 1 and not fewer devices with a larger Nx. The kit's statistical model draws a 10% area spread for each npn13G2 instance, whatever its Nx. With 10 and 1 instances the division ratio would spread by about 10%, and most parts would fall outside a 9 to 11 bound. With 80 and 8 the areas alone spread it by about 3.7% (sigma over mean). The spread is reported as a stretch row rather than bounded on each part. HG and LG devices run at the same current density and Vce, so the ratio also holds in high injection. The layout places the 8 LG devices two per quadrant, point-symmetric about the centre of the array and inside a ring of dummies.

## Clamp level referred to VDD

SiPMVFEr1 sets the saturation point of its high-gain path with an external voltage, Vlim (appendix A, HG saturation control), and the slides (part II) describe the threshold as adjustable. This channel has no control pin for it. The clamp is an sg13_hv NMOS from the HG mirror input, CHG, and its gate, VCLAMP, comes from a replica of the HG mirror's input device at the onset current density in fe_bias. VCLAMP is therefore referred to VDD. A clamp at a fixed level would begin to conduct at 2 to 4 mA of input at 3.0 V and only above 7 mA at 3.6 V, so the 3 mA pulse of the shift testbench would pass unclamped and the LG gain change would be judged without the clamp acting. With the replica the onset sits near 1.3 mA of input at both ends of the supply. A capacitor from VCLAMP to VDD inside fe_mirror_hg holds the level on fast edges, and the clamp's drain is a port of its own (CLAMPD) so that the shift testbench can see that every clamped pulse carried clamp current.

## Input stage for an input node at 0.3 to 0.8 V

The input stage of chapter 4 holds the input node with a fast loop that lowers the input impedance and a slow loop, a bipolar differential pair, that sets its DC level. Its protection keeps the node between 1 and 2 V. PACIFICr1 (section 6.2 and appendix B) keeps the same two loops in CMOS and uses low-threshold devices to widen the range. The slides (part III) name the narrow range of the PACTA preamplifier's common-emitter feedback as its main drawback, and point to an amplifier whose input reaches the negative rail and to current-mode feedback with the cathode tuned at the base of the input transistor.

Here IN must sit at VREF anywhere from 0.3 to 0.8 V, which rules out an npn or NMOS input referred to VSS. The channel keeps the two loops but builds them differently. The fast loop is a super common-base stage, in which fe_cfa senses IN at the gate of a PMOS device and drives the common bases of the npn13G2 array. The slow loop, fe_lf, compares VREF with IN at a PMOS pair and sets fe_cfa's DC level through CTRL, so it acts through the bases only and takes no signal charge from IN. Because the amplifier's output sits only one Vbe above IN, the wells of fe_cfa's input and load devices are biased about 0.65 V above their common source. The higher threshold keeps the input device saturated.

## Feedback networks on rppd and cap_cmim

The slides (part II) end their chain in a fully differential transimpedance amplifier, and SiPMVFEr1 drives most of its outputs through buffers (appendix A). In this channel each output is a single-ended shunt-feedback TIA that drives the next stage on the same die (2 pF). Its feedback is an rppd resistor of 1.6 kOhm in parallel with a cap_cmim capacitor, and the same network serves both TIAs. The kit's resistors and capacitors are used wherever the kit has them, so the LG charge gain follows the rppd sheet resistance over corners. It is bounded at tt only, and the mismatch runs are repeated at slow_hot, where the 9 mA LG pulse comes closest to the end of the output swing. The TIA inputs sit near 2.2 V on a reference made of two NMOS diodes and an rppd fraction of VDD, so that the feedback resistor carries no DC current.

## Emitter straps checked by calculation

The thesis compares schematic and extracted simulations of its input stage (chapter 4). Here the four leaves that set the split and the input impedance (fe_cb, fe_cfa, fe_mirror_hg and fe_mirror_lg) are drawn, and the testbenches simulate their extraction. Extraction gives capacitance only, and Magic gives npn13G2 wiring no resistance, so it can't show the one layout effect that moves the DC split, the resistance of the emitter straps. IN enters the npn array at its centre on TopMetal1, and the fe_cb layout script computes the strap resistance from IN to the average HG and the average LG emitter. It stops the build when the two differ by more than 3 mOhm.

## Self-heating off in simulation

The npn13G2 model of the kit includes self-heating. With it on, ngspice's operating point of the whole channel fails, so every npn13G2 is simulated with selft=0. Each device dissipates 0.15 mW at most, which heats it by well under a kelvin. The extracted netlists that signoff writes bring back the kit's default, so `make pex` restores selft=0 in the netlists that the testbenches simulate. Note that no figure of this datasheet includes self-heating.

## No trim and one bias current

SiPMVFEr1 takes several bias currents and its input-node and saturation voltages from pins, with a bandgap reference on the die (appendix A), and the PACIFIC channel switches a feedback resistor for its supply and plans DACs under slow control (section 6.2). This channel has one bias current, pushed into IBIAS, and one voltage input, VREF. It has no trim and no control bits. Every gain and offset in the results is untrimmed, so you must calibrate the gains in your system if you need them closer than their spread over corners.

## Parts of the references that are left out

The channel contains no discriminator, integrator, time-over-threshold stage, output buffer or bandgap. Its outputs are analog pulses for a next stage on the same die. A leading-edge timing discriminator on OUT_HG is planned as later work.
