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
   silently returns that value. The shift testbench saves the vector before
   the transient.
