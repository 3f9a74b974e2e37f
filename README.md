# Dual-gain SiPM input channel

This is a current-mode input channel for one SiPM array, drawn as IP in IHP SG13G2 for an industrial scintillation gamma spectrometer. It gives a high-gain (HG) output for timing and small signals and a low-gain (LG) output whose charge stays linear within 1.5% up to a 9 mA peak pulse.

The SiPM cathode hangs on IN. An npn13G2 super common-base stage supplies the sensor current. A current-feedback amplifier drives its bases to keep the input impedance low, and a slow loop holds IN at VREF. The common-base devices are split 80 to 8, so 10/11 of the current goes to the HG branch and 1/11 to the LG branch. Each branch feeds an sg13_hv PMOS cascode mirror under sg13_hv NMOS cascodes. A clamp on the HG mirror input takes over the HG current above about 1.3 mA of input, so the HG devices keep their exact share of the current after the HG mirror saturates and the split stays valid up to 9 mA. This split with a clamp follows "Some ideas about a FE for a SciFi tracker based on SiPM" (part II, current division with saturation control). Two shunt-feedback TIAs on rppd and cap_cmim turn the mirrored currents into negative-going output pulses.

```
           VDD                                                VDD
            |                                                  |
   fe_mirror_hg + clamp --> fe_tia_hg + fe_tia_fb --> OUT_HG   fe_mirror_lg --> fe_tia_lg + fe_tia_fb --> OUT_LG
            ^ CHG                                              ^ CLG
   fe_cb:  10 NMOS cascodes (VCAS)                             1 NMOS cascode (VCAS)
           80 x npn13G2 ---------- bases on BASE ----------    8 x npn13G2
                  emitters on IN <-- pad <-- SiPM cathode (40 pF)
   fe_cfa: senses IN at a PMOS gate, drives BASE      fe_lf: VREF against IN, sets fe_cfa through CTRL
   fe_bias: IBIAS to NB and PB, VCAS servoed on IN, VCLAMP from a replica of the HG mirror at clamp onset
```

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | one supply |
| IN | analog in | VREF | SiPM cathode; the signal current flows out of the pin, 50 uA to 9 mA peak |
| VREF | analog in | 0.3 to 0.8 V | input-node setting; drives MOS gates only |
| IBIAS | current in | 20 uA | bench current pushed into the pin; the only reference |
| OUT_HG, OUT_LG | analog out | baseline 2.1 to 2.4 V, 1.5 V swing down | each loaded by 2 pF |

The channel has no trim. Offsets and gains are untrimmed.

## Results

Every figure below comes from the schematic (cells as transistors with estimated wire loads, no layout), from one `signoff run signoff/frontend.toml` as CI runs it, over its six corners: the specification's tt, slow_cold, slow_hot and fast_cold, and two crossings of the ranges that are kept as corners (below). The mismatch rows are judged at tt. The worst corner is named. No figure comes from an extracted layout or from the model yet.

| Row | Limit | tt | Worst | Worst corner |
|---|---|---|---|---|
| zin (all VREF) | 20 Ohm max | 12.7 Ohm | 16.8 Ohm | slow_hot, VREF 0.3 V |
| hg_bw | 100 MHz min | 209 MHz | 174 MHz | slow_hot |
| lg_nonlin | 1.5% max | 0.036% | 0.081% | fast_slowpassives |
| lg_nonlin_mc, 8 samples | 1.5% max | 0.080% | 0.080% | tt |
| lg_shift | 1% max | 0.063% | 0.16% | fast_slowpassives |
| lg_shift_mc, 12 samples | 1% max | 0.17% | 0.17% | tt |
| pm_cf | 45 deg min | 55.1 deg | 52.7 deg | slow_cold |
| pm_tia_hg | 45 deg min | 61.0 deg | 52.6 deg | fast_hot_low |
| pm_tia_lg | 45 deg min | 68.2 deg | 57.1 deg | fast_hot_low |
| pm_lf | 45 deg min | 90.4 deg | 90.2 deg | fast_hot_low |
| noise (estimate from .noise) | 3 uA max | 2.19 uA | 2.42 uA | fast_hot_low |
| power, tt only | 10 mW max | 9.63 mW | | |
| lg_rt_tt, tt only | 120 to 180 Ohm | 144.9 Ohm | | |
| division_ratio | 9 to 11 | 9.96 | 9.92 | slow_hot |
| startup_err | 20 mV max | 0.7 mV | 2.2 mV | fast_slowpassives |
| startup_time | 20 us max | 2.0 us | 2.9 us | slow_hot |
| model_lg | 2% max | not built | | |
| pm_cf_stretch (stretch) | 60 deg min | 55.1 deg | 52.7 deg | slow_cold, unmet |
| cable_overshoot (stretch) | 10% max | 69% | 74% | fast_cold, unmet |
| division_ratio_spread (stretch) | 5% max | 7.5% | 7.5% | tt, unmet |

The project adds rows of its own: the split npns keep Vce between 0.48 V (slow_hot) and 0.84 V (fast_cold) through the shift pulses and the supply ramp (limits 0.4 and 1.5 V), the fast loop keeps 49.8 deg of margin behind 100 nH of cable (fast_cold, limit 45 deg), the VCAS servo keeps 108 deg (fast_cold), lg_nonlin and lg_shift hold at VREF 0.3 and 0.8 V (worst 0.097% and 0.16%, fast_slowpassives), and their mismatch runs hold at slow_hot too (0.091% and 0.15%).

Two crossings of the ranges failed a row once and are now corners of the sign-off as well: fast_hot_low (ff, 3.0 V, 85 C, fast passives), where the HG TIA had 44 deg of margin before its compensation was raised, and fast_slowpassives (ff, 3.6 V, 85 C, slow passives), where lg_shift was 1.48% before the LG TIA's first stage was given more gain. A third crossing, slow_fastpassives, runs outside CI in `make crossings` (see `doc/crossings.md`), and every row holds there.

The division ratio spreads by 7.5% at tt (sigma over mean of 12 mismatch samples), more than the 3.7% that the npn areas alone give. Runs with one kind of mismatch at a time give less than that together, so the cause is still open. The spread is reported, not bounded per sample.

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off command that judges every figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | the test command: pytest, then `signoff run` on each configuration in `signoff/`, and the open items |
| `make typ` | every testbench of the whole channel at the typical corner |
| `make corners` | `signoff run` on each configuration: every corner, the VREF settings and the mismatch samples |
| `make unit` | the pytest cases of the measurement scripts |
| `make crossings` | the shortest testbenches at the crossings of the ranges, outside CI; rewrites `doc/crossings.md` |

`make layout`, `make lvs`, `make pex`, `make model`, `make linearity-long` and `make datasheet` are not built yet and stop with the open items.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one leaf cell a file, and the top cell `sipm_fe` (with `sipm_fe_core`, the channel with its loops open) |
| `bench/` | the ngspice testbenches, the bench SiPM (`sipm.sp`) and their common fixture |
| `analysis/` | the measurements: raw file reader, charge, bandwidth, loop gain, phase margin, noise |
| `signoff/` | the sign-off configuration, the equal copy of the locked limits, and the open items |
| `tests/` | pytest cases, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the design review table and the design notes |

CI runs `.ci/run`, which installs the Python packages in a private environment and calls `make test`.
