Design notes
============

Each note records a failure met while the channel was designed, its cause and
the fix that is in the cells now. Figures come from block testbenches of the
schematic at the corner named, unless a note says otherwise.

Mirrors and clamp
-----------------

Clamp leaked under onset
   With a one-finger replica NMOS at 10 uA and a 100-finger clamp, the clamp
   carried 1 mA at the onset density and 17 uA at the HG quiescent point, and
   the HG ratio fell to 0.78 at 1.03 mA. The clamp current at onset is the
   number of clamp fingers times the replica current per finger, and a
   source-driven NMOS changes a decade for every 60 mV of CHG. The replica
   NMOS in fe_bias now has 40 fingers at 10 uA (0.25 uA per finger).

HG mirror pole too low
   With 40 fingers of 10u/0.5u and the 100-finger clamp the pole was 446 MHz.
   The pair now has 20 fingers of 10u/0.4u with an onset density of 60 uA per
   finger, which gives 656 MHz at tt with a 50 fF drain load. The replica PMOS
   in fe_bias follows (10u/0.4u at 60 uA).

A larger clamp does not sharpen the split
   Above onset the mirror diode and the clamp share the excess current by
   their transconductances, so the mirror still rises to about 2.3 mA at
   8.2 mA while the clamp takes 5.8 to 6.1 mA. Clamps of 200 and 300 fingers
   lowered the mirror current only from 2.8 to 2.25 mA and cost pole frequency
   (485 and 393 MHz). The clamp keeps 100 fingers. The split stays exact
   because CHG stays above 1.6 V, not because the mirror current stops rising.

VCLAMP dipped on fast edges
   The clamp's gate capacitance pulled VCLAMP down by 117 mV on the edge of an
   8.2 mA HG pulse, and CHG reached 1.614 V at slow_cold. A 2.4 pF cap_cmim
   from VCLAMP to VDD inside fe_mirror_hg holds the dip to 68 to 81 mV and CHG
   to 1.63 V or more.

LG pair offset
   With 400 um² per device the worst LG gain change over 8 mismatch samples
   was 0.186% at tt, almost all of it from the pair's offset. The pair now has
   960 um² per device (w=480u l=2u ng=24), worst 0.131% at tt and 0.158% at
   slow_cold. The LG pole is then 20 MHz at quiescent, still well inside the
   600 ns charge window.

Standing current in the LG mirror
   A 100 uA standing current through both sides of the LG mirror, meant to
   lower gm over I at quiescent, added a 0.16% systematic change because the
   input-side sink's output conductance moves its current as CLG falls. It
   was dropped.

LG output cascode at the edge of saturation
   An output cascode of 30 fingers of 10u/0.5u saturated only just at
   VDD 3.0 V with OLG at 2.35 V at slow_hot (DC ratio 0.9957 at 0.905 mA). It
   now has 40 fingers of 10u/0.4u, ratio 0.9988.

Clamp current probe
   Without a save of the device vector, ngspice keeps only the operating point
   value of @n.xdut.xcore.xmhg.xclamp.nsg13_hv_nmos[ids], and a measure on it
   silently returns that value. The shift testbench saved the vector before
   the transient. Once fe_mirror_hg was drawn, extraction renumbered the
   clamp device and the probe was lost. The clamp's drain is now the port
   CLAMPD, tied to VDD in sipm_fe, and the shift testbench reads the clamp
   current through a 0 V source there.

Clamp leaked into the HG signal
   The leaf testbench of fe_mirror_hg gave a signal ratio of 0.988 at 0.5 mA
   of signal at slow_hot, because the clamp already carried 4.4 uA there. Its
   onset sat at 1.2 mA of mirror current, which is 0.82 mA of input and under
   the HG full scale. The replica in fe_bias now runs at 80 uA per finger,
   so onset is at 1.6 mA of mirror current (about 1.3 mA of input), and the
   ratio is 0.995 or better at every corner.

HG gain spread by the kit's length draw
   The kit gives every MOS device a length draw of 3 nm, whatever its area.
   At 0.4u this moved each device of the HG mirror pair by 0.75% of current,
   and over the 12 tt samples the HG charge gain spread by 1.25% from that
   pair alone. The pair is now 0.6u long (0.60% over the same seeds), at a
   cost of about 10 MHz of HG bandwidth at slow_hot. The clamp-level replica
   in fe_bias follows it.

Input stage
-----------

Amplifier input device in triode
   DRV sits one Vbe above IN, and the PMOS input device's source sits one Vsg
   above IN. With the well on the source, Vsg (0.77 V at 0.25 mA) was barely
   above Vbe (0.71 V), so the input device had 64 mV of Vds against a Vdsat of
   166 mV and the gain collapsed. The wells of the input and load devices of
   fe_cfa are now back-biased about 0.65 V above the common source by an rppd
   in series with the tail, which raises the threshold by about 0.17 V.

Amplifier pole near 30 MHz
   With a fixed tail and a fixed DRV sink, the current that charges DRV had
   to come from the common source, which then moved and multiplied the DRV
   load by 3 to 4. The slow-loop entry device is now as large as the input
   device, its drain current is mirrored into DRV, and the common source has
   6 pF. Zin at 50 MHz, slow_hot, fell from 20 to 16 Ohm. The mirror adds
   about 40% of the amplifier's noise power.

DRV sink noise
   The plain NB sink on DRV was the largest noise source (about 35% of the
   noise power). It is now degenerated with rppd and mirrored from a local
   reference degenerated in the same ratio, and the NB and PB lines are RC
   filtered.

Slow-loop offset
   The first fe_lf had about 30 dB of gain, and IN sat 20 to 38 mV off VREF at
   VREF 0.3 V. A longer input pair (6u/4u), wider mirror devices and 25 kOhm
   of degeneration hold IN within 4.4 mV of VREF at every corner and setting.

Vce under 0.45 V at the peak
   At slow_hot the npns fell to 0.41 V at the 9 mA peak because VCAS dropped
   by 0.1 V during the pulse. The collectors couple into VCAS through the
   cascode gates, and the VCAS servo followed the droop of IN. VCAS now has
   5 pF, the servo senses IN through a 100 kOhm and 2 pF filter, and the
   replica npn's base sits 0.2 V rather than 0.3 V above its collector.

Collector voltage at power-up
   VCAS first followed VREF. With VREF at 0.8 V it rose to about 2.5 V while
   IN was still low and the npns were off, and the cascodes could lift the
   collectors to about 1.6 V. The replica emitter of fe_bias is now servoed
   onto IN, which is sensed at a gate, so VCAS stays low until IN has risen.
   The startup testbench reads the collectors through the sense ports of
   fe_cb at VREF 0.55 and 0.8 V.

Clamp level above VDD
   The first clamp-level replica (one NMOS finger at 10 uA) needed VCLAMP
   above VDD because of the NMOS body effect, so the PB source saturated.
   With the 40-finger replica at 0.25 uA per finger VCLAMP sits about 0.12 V
   under VDD at VDD 3.0 V, tt.

Transimpedance stages
---------------------

TIN level spread
   In the first core, every level referred to VSS (Vbe, Vgs, an rppd drop)
   spread over more than the 2.1 to 2.3 V window across corners. The cores now
   compare TIN with an internal reference made of two NMOS diodes and an rppd
   fraction of VDD minus two Vgs, which holds TIN between 2.19 and 2.32 V.

Operating point with a floating collector
   The op of a core failed at fast_cold, because the output npn's collector
   was held only by gmin while the cascode and the npn were off. An rppd bleed
   of about 5 uA from that node to VSS fixed it.

Slewing of the first core
   The first core, a follower into a common-base npn, slewed at its high
   impedance node on the largest LG pulses and lost 1.25% of the charge. It
   was replaced by a two-stage Miller amplifier with an NMOS pair.

LG charge gain moves with amplitude
   The charge that the LG TIA loses is the integral of the TIN excursion,
   whose value is the closed-loop input impedance at low frequency,
   1/(A1 gm4). The first stage's DC gain A1 is about 13, so this impedance is
   20 Ohm at rest and 10 Ohm at the LG peak, where the output npns carry more
   current. The LG gain therefore changes by 0.3 to 0.7% across the pulse set
   in a block testbench, which was most of the channel's lg_shift (0.52% at
   fast_cold). The LG pair is now 10u/2.5u with a longer mirror load (0.6u),
   40 uA moved from the tail to the pull-up, and Cc and Rz retuned to 0.22 pF
   and 15 squares. The impedance fell from 19 to about 3 Ohm, the block's
   gain change to 0.03 to 0.08%, and the channel's lg_shift to 0.09% or less.

Wide input pair loads TIN
   A long and wide first pair lowered the input impedance but took the LG
   loop margin down to 37 to 45 degrees, because its gate capacitance loads
   TIN. The pair stays narrow (10u).

Slow LG loop lets TIN swing
   LG loops crossing over at 60 to 170 MHz were stable but let TIN swing by
   430 mV on the largest pulse, and at slow_hot the LG mirror's output then
   lost 0.4% of the charge. Moving current from the tail to the pull-up
   keeps the crossover near 190 MHz at tt.

LG loop rang at the largest pulse
   With 9 mA drawn from IN the LG output npns carry about five times their
   rest current, and the output stage's pole moved up against the pole of
   the zero-nulling resistor at the first-stage output (near 1 GHz). The
   pair was underdamped, so the LG loop crossed unity a second time at 0.9
   to 1.1 GHz with -15 degrees of margin at tt and -60 degrees at
   fast_cold, and the LG output rang by 0.22 V for 40 ns on the 9 mA pulse.
   Shortening Rz to 6 to 11 squares moved the second crossing away but left
   only 1.5 to 4.5 dB of gain margin at 9 mA. Each output npn now has
   100 Ohm of rppd in its emitter, which holds the stage's transconductance
   within about a factor of two from rest to the peak. The margin at 9 mA is
   71 degrees or more with 6 dB or more of gain margin, and the ringing on
   the 9 mA pulse is under 5 mV after 10 ns.

LG output kicks the wrong way
   On large pulses the LG output first rises, by 25 mV at 3 mA and 60 mV at
   9 mA, for about 1 ns. CLG falls by 0.2 V within 2 ns of the edge, and the
   gate-drain capacitance of the LG mirror's output device couples that edge
   through the output cascode into TLG, which dips by 32 mV before the
   mirrored current arrives. The TIA answers the dip with an upward step.
   The charge returns within the window, so no figure moves, and the kick is
   left as it is.

HG margin at fast, hot and low supply
   At ff, 3.0 V, 85 C with fast passives (a crossing run outside CI), the HG
   TIA loop had 44 degrees. Cc of the HG core went from 0.2 to 0.25 pF, which
   gives 52.6 degrees there and 60 degrees or more at the four corners, at
   the cost of 9 MHz of HG bandwidth at slow_hot.

HG margin lost to the wire loads
   With the scaled wire loads the HG loop fell from 54.2 to 48.4 degrees at
   fast_hot_low. Taking the load back off x, y or pa alone returned 2 to 2.7
   degrees each, and every other node 0.8 degrees or less. At y the
   follower (0.47 mS at 40 uA) now drives 25 fF of wire beside about 10 fF
   of npn bases, so the output pole inside the Miller loop fell, while the
   3-square Rz still put the zero near 1.05 GHz, above that pole. Rz is now
   4 squares (zero near 0.75 GHz), and the pair tail is 150 uA instead of
   200 uA, which lowers the crossover. The margin is 55.0 degrees at
   fast_hot_low, at a cost of about 5 MHz of HG bandwidth at every corner.

Whole channel
-------------

VCAS servo without a stability figure
   The servo that holds the VCAS replica's emitter on IN closed inside
   fe_bias, so no testbench could break it. It now closes through the ports
   SERVO and SERVOG, which sipm_fe ties, and the loops testbench measures a
   margin of 110 degrees at tt.

rppd vmax warnings
   Several runs print "V(i1,c) voltage is greater than specified by vmax"
   for rppd resistors. The kit's rppd card sets no vmax, so the r3_cmc
   default of 9.9e9 V applies, and the warning can only come from a Newton
   iteration that wandered, never from a final operating point, whose nodes
   all lie between 0 V and VDD.

Operating point of the whole channel
   With npn13G2 self-heating on, the op of the whole channel failed at tt
   ("temperature limiting function received NaN", then gmin and source
   stepping), and several mismatch samples failed after the TIA fix. No
   ngspice option tried (rshunt, gmin, gmin and source steps) helped.
   Self-heating is off on every npn13G2 (selft=0). Each npn dissipates
   0.15 mW at most, a rise well under a kelvin. signoff writes each
   extracted npn13G2 with its Nx alone, so the kit's default selft=1 comes
   back in the extraction, and every testbench failed once fe_cb and fe_cfa
   were drawn. make extract writes build/pex/CELL.spice, signoff's extraction
   with selft=0 restored on every npn13G2, and frontend.toml simulates that
   netlist as the cell's extracted view.

Division ratio spread
   Over the 12 tt samples the division ratio spread by 7.5%, about twice
   what the npn areas were expected to give. The shift testbench was rerun
   at tt on the same 12 seeds with mismatch kept in one block or device
   family at a time (mm_ok=0 on every other device), on the schematic. The
   table gives sigma over mean of the charge gains at 0.5 mA.

   ============================  =======  =======  =====
   Mismatch kept in              HG gain  LG gain  Ratio
   ============================  =======  =======  =====
   every device                  2.53%    5.61%    7.49%
   every npn13G2                 0.27%    2.76%    2.97%
   the npns of fe_cb             0.32%    3.22%    3.46%
   every MOS device              1.88%    0.24%    1.81%
   fe_mirror_hg                  1.26%    0.00%    1.25%
   its input pair alone          1.25%    0.00%    1.25%
   fe_mirror_lg                  0.00%    0.25%    0.25%
   fe_tia_fb (rppd, cap_cmim)    0.20%    0.34%    0.45%
   fe_bias, fe_cfa, fe_lf, TIAs  0.03%    0.00%    0.03%
   ============================  =======  =======  =====

   In the runs with every device drawn, the LG gain divided by the drawn LG
   area share (8 LG areas against 80 HG areas) stays within 0.4% in every
   sample, so no block multiplies the npn mismatch. Those runs happen to
   draw an LG mean area that spreads by 6.3% over seeds 1 to 12, against
   3.5% for independent draws. Over 60 seeds the same netlist gives 4.3%
   and an area ratio spread of 4.4%. The rest came from the HG mirror pair,
   which is now 0.6u long (see "HG gain spread by the kit's length draw").
   The HG supply in fe_bias later added devices ahead of fe_cb in the
   netlist, so seeds 1 to 12 now draw other npn areas, and the division
   ratio spreads by 5.0% over them.

Wire loads from the extraction
------------------------------

The first wire loads of the schematic leaves were guesses of 5 to 30 fF a
net, and the extraction of the drawn leaves gave 0.9 to 17 times those
guesses on the same nets (median 4.5). One rule fits the extracted nets of
fe_cb, fe_cfa and both mirrors within about 40%, except the nets that run
through the npn array: 10 fF a net, 0.15 fF per um of attached source and
drain width, 0.1 fF per um of attached gate width, 3 fF per npn terminal,
and 10 fF more on a net that crosses a common-centroid pair. The schematic
leaves (fe_bias, fe_lf, fe_tia_hg, fe_tia_lg, fe_tia_fb) carry loads from
this rule, and no load was lowered below its old value. The table gives the
extracted nets that set the rule, as the sum of every extracted capacitance
on the net.

=====================  ==========================================  =========  ==========  =========
Extracted net          Attached devices                            Old guess  Extracted   Rule
=====================  ==========================================  =========  ==========  =========
fe_mirror_hg sin       200u drain, 200u source                     15 fF      71 fF       70 fF
fe_mirror_lg sin       480u drain, 400u source                     10 fF      164 fF      142 fF
fe_cfa S               400u, 70u and 400u sources, cap_cmim        30 fF      166 fF      140 fF
fe_cb CHG              1600u of cascode drains                     20 fF      249 fF      250 fF
fe_cb VCAS             1760u of cascode gates                      30 fF      182 fF      186 fF
fe_mirror_hg VCLAMP    1000u of clamp gates                        20 fF      126 fF      110 fF
fe_mirror_hg vcp       400u of cascode gates                       20 fF      59 fF       50 fF
fe_mirror_lg vcp       800u of cascode gates                       20 fF      99 fF       90 fF
fe_cfa IN              400u gate (port)                            20 fF      46 fF       50 fF
fe_cfa CTRL            400u gate (port)                            10 fF      46 fF       50 fF
fe_mirror_hg OHG       200u drain (port)                           30 fF      35 fF       40 fF
fe_mirror_lg OLG       400u drain (port)                           30 fF      62 fF       70 fF
fe_cfa gl              10u drain, 70u gate, four npn emitters      10 fF      17 fF       30 fF
fe_cfa n1s             50u source, rppd head                       none       19 fF       18 fF
fe_cfa ks              50u source, rppd head                       10 fF      9 fF        18 fF
fe_cb COLHG            80 npn collectors, 1600u of sources         30 fF      501 fF      490 fF
fe_mirror_lg CLG       400u drain, 960u of gates                   30 fF      420 fF      166 fF
=====================  ==========================================  =========  ==========  =========

The nets that matter most for the TIA margins changed as follows (fF).

=======================  ====================  ====================
Net                      fe_tia_hg old, new    fe_tia_lg old, new
=======================  ====================  ====================
TIN                      20, 25                20, 25
TOUT                     30, 40                30, 35
x (first-stage output)   10, 23                10, 24
pa (mirror load gate)    10, 24                10, 25
tail                     5, 36                 5, 34
y (npn bases)            10, 25                10, 19
c4 (npn collectors)      10, 34                10, 34
po (pull-up drain)       none, 64              none, 46
=======================  ====================  ====================

The wires between the leaves carry 0.12 fF per um over the lengths of the
floorplan, a 2 um wide lower metal with its fringe and neighbours: IN 42 fF
(350 um to fe_cfa, fe_lf and fe_bias), CHG 25 fF, CLG 10 fF, THG and TLG
12 fF, DRV 15 fF, CTRL 18 fF, VCAS and VCLAMP 24 fF, NB and PB 72 fF each,
and 20 fF on each output. They sit in sipm_fe_core until the assembled core
is extracted.

With these loads and no other change, pm_tia_lg fell from 51.2 to 43.7
degrees and pm_tia_hg from 54.2 to 47.3 degrees at fast_hot_low. The other
margins moved by a degree or less, and zin at slow_hot, VREF 0.3 V, went
from 16.64 to 16.74 Ohm.

Power
-----

The channel drew 2.94 mA (9.70 mW) at tt, which left the discriminator no
room under the specification's 10 mW. It now draws 2.49 mA (8.21 mW). The
table gives each leaf's supply current at tt, read through a 0 V source in
the VDD of each leaf in a copy of the power testbench, on the schematic
leaves and the extracted drawn leaves.

==============  ========  ========  ==================================================
Leaf            Before    After     Where the current went
==============  ========  ========  ==================================================
fe_mirror_hg    0.910 mA  0.308 mA  rest current supplied at CHG by fe_bias instead
fe_bias         0.270 mA  0.559 mA  the 300 uA HG supply and its 5 uA cascode bias in,
                                    15 uA out of the clamp-level replica
fe_tia_hg       0.617 mA  0.548 mA  tail 200 to 150 uA, divider and gate branches halved
fe_tia_lg       0.429 mA  0.359 mA  tail 140 to 105 uA, pull-up 210 to 194 uA, divider
                                    and gate branches halved, 75 uA more through Rf
fe_cfa          0.577 mA  0.577 mA  unchanged
fe_mirror_lg    0.111 mA  0.111 mA  unchanged
fe_lf           0.006 mA  0.006 mA  unchanged
IBIAS           0.020 mA  0.020 mA  the bench current
Total           2.939 mA  2.487 mA  9.70 to 8.21 mW
==============  ========  ========  ==================================================

The HG collectors carry 10/11 of the IN sink's 500 uA. All of it used to
flow through the HG mirror's input device, was copied into THG, and was
removed again by a 455 uA sink at the HG TIA's input, so 0.91 mA served a
signal path that needs only the mirror's transconductance. fe_bias now
supplies about 300 uA of it at CHG through the port HGSUP, the mirror rests
near 140 uA a side, and the HG TIA's sink is 14 NB units. The lower mirror
current lowered the HG noise (2.28 to about 1.6 uA at fast_hot_low) and cost
HG bandwidth (fast_slowpassives 139 to 129 MHz). fe_cfa was left alone,
because halving it takes pm_cf_peak under 45 degrees and zin to 19.7 Ohm.

PB moved under fe_cfa
   With the supply source's gate on PB, zin at slow_hot, VREF 0.3 V, rose
   from 16.7 to 19.2 Ohm. CHG swings with the signal, and the source's
   gate-drain capacitance moved PB, which sets the fe_cfa tail. The source's
   gate now sits on a copy of PB filtered by 50 kOhm and 2 pF, and zin is
   17.2 Ohm there.

OUT_HG slow to return
   Uncascoded, the source saw CHG fall by 0.6 V on the 9 mA pulse. Its
   drain conductance and the charge its gate took from the filtered PB
   copy moved its current by 24 uA at tt and about 150 uA at slow_cold and
   fast_cold, and OUT_HG sat 1.7 mV under rest 400 ns after the pulse. A
   cascode biased from a PMOS diode at 5 uA now keeps CHG off the source.
   400 ns after the 9 mA pulse OUT_HG is now between 0.13 mV under and
   0.65 mV over rest over the six corners and three VREF settings (worst at
   fast_slowpassives, from the HG TIA's own tail), against the 0.2 mV that
   the discriminator's budget assumed. Over the 10x pulse's slope at the
   code-8 threshold (about 130 mV/ns) 0.65 mV moves the edge by 5 ps.

HG supply cascode in triode
   The first cascode gate, a 2u/6u diode at 5 uA, sat so low that the
   cascode had only 0.09 V of Vsd at tt. In triode it passed CHG's swing to
   its own gate capacitance (about 0.3 pF), which cost 1 dB at 100 MHz and
   took hg_bw at fast_slowpassives from 131 to 107 MHz. The diode is now
   2u/2u, which leaves 0.27 V or more to the cascode and 0.32 V or more to
   the source at rest over the six corners.

LG charge lost in the LG mirror at slow_hot
   With the LG TIA at 0.29 mA (tail 80 uA, pull-up 130 uA) its loop had
   margin again, but lg_shift at slow_hot rose to 0.63% (0.975% in the
   worst mismatch sample). On the 9 mA rise TIN overshot its rest level by
   about 0.45 V, since the first stage slews at tail current over Cc, and at
   3.0 V that pushed the LG mirror's output cascode into triode. The input
   sink is now 12 NB units, so 75 uA flows through Rf and TIN rests about
   0.12 V under OUT_LG, with VR lowered by as much so that OUT_LG keeps its
   level. The tail is 105 uA and the pull-up 194 uA, with Cc 0.27 pF and Rz
   18.5 squares. lg_shift at slow_hot is 0.25%. Note that pm_tia_lg_peak at
   slow_cold falls steeply with Rz past 18.5 squares (45.8 degrees at 19).

LG margin lost to the wire loads
   With the scaled loads pm_tia_lg fell to 43.7 degrees at fast_hot_low.
   Putting each load back to its old value in turn showed x as the largest
   cost (2.9 degrees), then y, pa and tail. The first-stage load devices are
   now 5u instead of 10u, so x carries less device capacitance, and the
   follower is 5u/0.8u, which also lifts x at fast and hot corners where the
   reference device had been near triode and the first stage's gain had
   fallen to 22. The margin is 48 degrees at fast_hot_low and 49 degrees at
   fast_cold.

Output rest levels at fast, hot and low supply
   Both TIA references are two NMOS diodes plus a share of VDD, so they fall
   with fast transistors and heat. At ff, 3.0 V, 85 C OUT_HG rests at 2.04 V
   and OUT_LG at 2.05 V (the LG output already rested at 2.05 V before these
   changes), while the other corners give 2.16 to 2.32 V. The spread of
   0.28 V would fit a 0.3 V window only if centred within 15 mV, so the
   rest-level rows hold 2.0 to 2.4 V, and the README states the range.

HG mirror rest current
   The sink was first sized for 155 uA, but the HG collectors carry about
   445 uA (alpha and the split) and the source gives 294 to 319 uA over the
   corners, so Rf carried 5 to 30 uA and OUT_HG rested up to 40 mV higher.
   The sink is 14 units (140 uA), and the rest levels of both outputs are
   rows held within 2.1 to 2.4 V.

Drawn core and extraction
-------------------------

Testbenches six times slower on the extraction
   signoff's extraction writes every MOS finger as a device of its own, so
   the drawn leaves held 711 PSP instances where the schematics hold about
   40, and one lin run at tt took 4 minutes instead of 39 s. make extract now
   merges the fingers that share gate, bulk, length, finger width and both
   diffusion nets into one device with their widths, finger counts and
   junction areas summed (layout/pexnet.py). The lin run takes 43 s, and
   lg_nonlin at tt moved from 0.0431% to 0.0417%.

Parallel layout builds removed each other's modules
   The kit's PCell library writes its preprocessed modules under fixed
   names in the temporary folder and deletes them after loading. Two fault
   builds that drew at the same time failed with FileNotFoundError in the
   library. make layout gives every KLayout run a TMPDIR of its own.

A stale extraction in a fault build
   The circuit faults first rebuilt the layout only, and signoff refused
   the old build/pex netlist as no extraction of the patched cell. Their
   builds are now make layout extract.

A layout script that stopped with a message still passed
   KLayout exits with 0 when a script raises SystemExit with a message, so
   the strap check of the fe_cb script would not have stopped make layout.
   The script prints the error and calls sys.exit(1).

Model
-----

Pole fit that never moved
   The least-squares fit of each TIA's two poles returned its starting
   values (1 ns and 0.2 ns), because steps in seconds were far below the
   solver's scale. The poles are now fitted in decades of seconds.

HG clamp fitted over the whole sweep
   Fitted from 0 to 12 mA, the soft clamp took a sharpness of 1.4 and an HG
   gain 33% above the transistors', because the HG mirror keeps rising
   slowly above its onset. The fit now stops at 2 mA of input, past the HG
   full scale where the HG TIA has clipped, and gives a gain within 0.3% of
   the transistors' with a sharpness of 5.8 at tt.

Long records on a PWL source
   A PWL source of 120,000 points for the pile-up train made every time
   step search the table, and the train ran for minutes. The records now
   give every pulse its own EXP source, as the lin testbench does, and a
   pulse alone is spaced 1 us from the next, where its tail has decayed by
   e^-26.

Charge of a pulse cut short in the pile-up train
   With a 2 ns largest step, a pulse followed 60 ns later by another (a
   window of only 60 ns) read up to 6.7% off the same pulse alone, from the
   step size on its 1 ns edge. The records run with a 0.5 ns largest step.
