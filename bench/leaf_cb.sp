LG share of the common-base stage at 100 MHz against DC

.include leaf_bias.sp
.include ../cells/fe_cb.sp
.param vbase=1.35
xcb IN BASE VCAS CHG CLG COLHG COLLG NB 0 fe_cb

* base driven through the amplifier's output impedance
vbase BASES 0 {vbase}
rbase BASES BASE 50
cbase BASE 0 0.5p

* signal current into the emitters, pad capacitance
iin IN 0 dc 0 ac 1
cpad IN 0 2p

* Sense the collector currents at the cell's pins and load them in the
* ratio of the split, so that the loads alone leave the share unchanged
* and only the cell's own capacitances move it.
vhgsense CHG HGM 0
rhg HGM HGI 50
chg HGM 0 0.5p
vhg HGI 0 {vdd-1.2}
vlgsense CLG LGM 0
rlg LGM LGI 500
clg LGM 0 0.05p
vlg LGI 0 {vdd-1.2}

.control
set num_threads=1
ac dec 20 1k 200meg
let ihg = i(vhgsense)
let ilg = i(vlgsense)
write split.raw ihg ilg
.endc
.end
