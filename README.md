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
   fe_bias: IBIAS to NB and PB, VCAS servoed on IN, VCLAMP from a replica of the HG mirror at clamp onset,
           most of the HG standing current into CHG (HGSUP)
```

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | one supply |
| IN | analog in | VREF | SiPM cathode; the signal current flows out of the pin, 50 uA to 9 mA peak |
| VREF | analog in | 0.3 to 0.8 V | input-node setting; drives MOS gates only |
| IBIAS | current in | 20 uA | bench current pushed into the pin; the only reference |
| OUT_HG, OUT_LG | analog out | baseline 2.04 to 2.32 V over the corners, 1.5 V swing down | loaded by 2 pF each, the load that the TIAs are compensated for |

The channel has no trim. Offsets and gains are untrimmed.

## Results

Every figure below comes from the `signoff run signoff/frontend.toml` that the [datasheet](doc/datasheet.md) names, run as CI runs it, over its six corners: the specification's tt, slow_cold, slow_hot and fast_cold, and two crossings of the ranges that are kept as corners (below). The worst corner is named. The column "From" says what was simulated. "Extracted core" is the whole channel with the four drawn leaves (fe_cb, fe_cfa, fe_mirror_hg, fe_mirror_lg) taken from their extracted layout, fe_bias, fe_lf and the TIAs as schematics with wire loads from a rule fitted to that extraction, and estimated loads on the wires between the leaves (see "Wire loads from the extraction" in `doc/design_notes.rst`). signoff itself prints "on the schematic" for these rows, because some leaves are still schematics. "Model" is the Verilog-A model against the same extracted core. For the mismatch rows the tt column gives the worst sample. The full table, with min, typical and max, is in the [datasheet](doc/datasheet.md).

| Row | Limit | tt | Worst | Worst corner | From |
|---|---|---|---|---|---|
| zin (all VREF) | 20 Ohm max | 13.1 Ohm | 17.4 Ohm | slow_hot, VREF 0.3 V | extracted core |
| hg_bw | 100 MHz min | 161 MHz | 129 MHz | fast_slowpassives | extracted core |
| lg_nonlin | 1.5% max | 0.087% | 0.162% | slow_cold | extracted core |
| lg_nonlin_mc, 8 samples | 1.5% max | 0.153% (worst sample) | 0.153% | tt | extracted core |
| lg_shift | 1% max | 0.112% | 0.270% | slow_cold | extracted core |
| lg_shift_mc, 12 samples | 1% max | 0.219% (worst sample) | 0.219% | tt | extracted core |
| pm_cf | 45 deg min | 54.9 deg | 52.3 deg | slow_cold | extracted core |
| pm_tia_hg | 45 deg min | 64.7 deg | 56.4 deg | fast_hot_low | extracted core |
| pm_tia_lg | 45 deg min | 54.3 deg | 48.1 deg | fast_hot_low | extracted core |
| pm_lf | 45 deg min | 90.2 deg | 90.1 deg | fast_hot_low | extracted core |
| noise (estimate from .noise) | 3 uA max | 1.50 uA | 1.58 uA | fast_cold | extracted core |
| power, tt only | 10 mW max | 8.21 mW | | | extracted core |
| lg_rt_tt, tt only | 120 to 180 Ohm | 144.9 Ohm | | | extracted core |
| division_ratio | 9 to 11 | 9.99 | 9.94 | fast_slowpassives | extracted core |
| startup_err | 20 mV max | 0.7 mV | 2.2 mV | fast_slowpassives | extracted core |
| startup_time | 20 us max | 2.1 us | 3.1 us | slow_hot | extracted core |
| model_lg | 2% max | 0.14% | 0.15% | fast_hot_low | model |
| pm_cf_stretch (stretch) | 60 deg min | 54.9 deg | 52.3 deg | slow_cold, unmet | extracted core |
| cable_overshoot (stretch) | 10% max | 69% | 73% | fast_cold, unmet | extracted core |
| division_ratio_spread (stretch) | 5% max | 5.01% | 5.01% | tt, unmet | extracted core |

The project adds rows of its own, all met:

| Row | Limit | Worst | Worst corner |
|---|---|---|---|
| power_room (the channel alone, tt) | 8.4 mW max | 8.21 mW | tt |
| rest_hg, rest_lg (output rest levels) | 2.0 to 2.4 V | 2.04 V, 2.05 V | fast_hot_low |
| vce_min, vce_max (split npns over the shift pulses) | 0.4 to 1.5 V | 0.45 V, 0.84 V | fast_hot_low, fast_cold |
| vce_max_startup (supply ramp, VREF 0.55 and 0.8 V) | 1.5 V max | 0.84 V | fast_cold |
| pm_cf_cable (fast loop behind 100 nH of cable) | 45 deg min | 54.1 deg | fast_cold |
| pm_cf_peak (fast loop with 9 mA drawn from IN) | 45 deg min | 47.8 deg | slow_cold |
| pm_tia_lg_peak (LG loop with 9 mA drawn from IN) | 45 deg min | 53.9 deg | slow_cold |
| pm_vcas (VCAS servo) | 45 deg min | 106 deg | fast_cold |
| lg_nonlin_vref, lg_shift_vref (VREF 0.3 and 0.8 V) | 1.5%, 1% max | 0.169%, 0.310% | slow_cold, VREF 0.8 V |
| lg_nonlin_mc_hot, lg_shift_mc_hot (mismatch at slow_hot) | 1.5%, 1% max | 0.255%, 0.473% | slow_hot |
| model_lg_high (model at 10.5 and 12 mA) | 2% max | 0.43% | slow_hot |
| model_nonlin_agree (model against transistors) | 0.05 points max | 0.039 points | fast_hot_low |
| model_k_lg (fitted LG share) | 0.085 to 0.097 | 0.0906 to 0.0909 | |

The channel draws 2.49 mA at tt (8.21 mW), down from 2.94 mA, so that the timing discriminator's 0.25 mA fits under the specification's 10 mW. fe_bias supplies about 300 uA of the HG collectors' standing current at CHG, so the HG mirror and the HG TIA's input sink carry only the rest. The per-leaf currents are in "Power" in `doc/design_notes.rst`. The shift testbench also prints OUT_HG's distance from rest 400 ns after the 9 mA pulse (hg_recovery_mv, -0.13 to +0.65 mV), which the discriminator will need.

Each drawn leaf also has a configuration of kind analog with one row on its extracted layout, run beside DRC and LVS (every corner, all met):

| Configuration | Row | Limit | Worst |
|---|---|---|---|
| signoff/fe_cb.toml | LG share at 100 MHz against DC (cb_share_100mhz) | 1% max | 0.071% (slow_hot) |
| signoff/fe_cfa.toml | input-stage Zin from DC to 50 MHz (cfa_zin) | 20 Ohm max | 15.3 Ohm (slow_hot) |
| signoff/fe_mirror_hg.toml | HG mirror signal ratio at 0.5 mA (mirror_hg_ratio) | 0.99 to 1.01 | 0.998 (slow_hot) |
| signoff/fe_mirror_lg.toml | LG mirror ratio change, 50 uA to 0.86 mA (mirror_lg_ratio_change) | 0.2% max | 0.055% (slow_hot) |

Two crossings of the ranges failed a row once and are now corners of the sign-off as well: fast_hot_low (ff, 3.0 V, 85 C, fast passives), where the HG TIA had 44 deg of margin before its compensation was raised, and fast_slowpassives (ff, 3.6 V, 85 C, slow passives), where lg_shift was 1.48% before the LG TIA's first stage was given more gain. A third crossing, slow_fastpassives, runs outside CI in `make crossings` (see `doc/crossings.md`, from the extracted core).

The division ratio spreads by 5.0% at tt (sigma over mean of 12 mismatch samples). The LG gain follows the drawn npn areas within 0.4% in every sample (see "Division ratio spread" in `doc/design_notes.rst`). The spread is reported, not bounded per sample.

## Drawn core

![Drawn core: fe_cb, fe_cfa, fe_mirror_hg, fe_mirror_lg](doc/drawn_core.png)

The picture is made by `make picture` (layout/picture.py) from the GDS that `make layout` writes. fe_cb holds the 8 by 11 npn13G2 array with a ring of dummies, the 8 LG devices two per quadrant and point-symmetric, and the 11 cascode units in one row with the LG unit in the middle. IN enters the emitter strap grid at its centre on TopMetal1, and the layout script solves the drawn strap network: the LG and HG emitters differ by -0.225 mOhm, against 3 mOhm allowed (0.1% of the split at 9 mA). The mirrors are interdigitated ABBA, fe_cfa puts its input device beside the slow-loop entry device and its DRV mirror common-centroid.

`make extract` writes the netlists that every testbench simulates for the drawn leaves, build/pex/CELL.spice, and `make pex` then runs each leaf's row on its extraction. Each is signoff's extraction of the GDS (capacitance only) with three changes made by layout/pexnet.py: selft=0 is restored on every npn13G2, because signoff writes each with its Nx alone and with self-heating on the whole channel's operating point fails; the shorted npn dummies are dropped; and the MOS fingers that extraction writes one by one are merged back into one device each, which makes the transient testbenches six times faster. signoff checks that each netlist still matches its schematic.

## Model

model/sipm_fe.va is a continuous-time Verilog-A model of the whole channel with the pins of sipm_fe, compiled by OpenVAF. The model testbench (model/fit.py, bench model) simulates the blocks at each corner, fits the parameters with scipy, and runs the model and the transistors on the lin pulses extended by 10.5 and 12 mA pulses. Its fitted parameters for the specification's four corners are in model/params/ (generated by `make model`). The long records on the model are in [doc/linearity-long.md](doc/linearity-long.md).

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off command that judges every figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | the test command: pytest, the open items, the layout, extraction and model build, then `signoff run` on each configuration in `signoff/` |
| `make typ` | every testbench of the whole channel, and the model testbench, at the typical corner |
| `make corners` | `signoff run` on each configuration: every corner, the VREF settings and the mismatch samples |
| `make unit` | the pytest cases of the measurements, the extraction netlists, the model and its fit |
| `make layout` | draws the four leaves into build/gds/ from layout/*.py |
| `make lvs` | DRC and LVS of each drawn leaf |
| `make extract` | extracts each drawn leaf into build/pex/ (above) |
| `make pex` | extracts the drawn leaves and simulates each one's row on its extraction |
| `make model` | fits the model at `CORNER` (default tt) and writes model/params/CORNER.txt |
| `make linearity-long` | dense amplitudes and a 1 MHz pile-up train on the model; rewrites doc/linearity-long.md |
| `make datasheet` | writes doc/datasheet.md from the last `signoff run signoff/frontend.toml` |
| `make crossings` | the shortest testbenches at the crossings of the ranges, outside CI; rewrites `doc/crossings.md` |
| `make picture` | the picture of the drawn core |

The Makefile makes its own Python environment in build/venv from requirements.txt on first use, so `make typ` and `make test` work right after cloning on a machine with the tools above and KLayout, Magic, Netgen and OpenVAF.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one leaf cell a file, and the top cell `sipm_fe` (with `sipm_fe_core`, the channel with its loops open and the clamp drain on a port) |
| `bench/` | the ngspice testbenches of the whole channel and of each drawn leaf, the bench SiPM (`sipm.sp`) and their fixtures |
| `layout/` | one KLayout script per drawn leaf, their helpers, the extraction post-processor and the picture script |
| `model/` | the Verilog-A model, its fitting testbench, the long records and the fitted parameters |
| `analysis/` | the measurements: raw file reader, charge, bandwidth, loop gain, phase margin, noise, and the datasheet generator |
| `signoff/` | the configuration of the whole channel (frontend.toml) and of each drawn leaf, the equal copy of the locked limits, and the open items |
| `tests/` | pytest cases, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the long records, the design review table, the design notes and the crossing runs |

CI runs `.ci/run`, which installs the system packages it needs and calls `make test`. The planted faults are three: an LG mirror finger slip (caught by division_ratio and by the model's fitted LG share), the clamp gate on the cascode bias (caught by vce_min), both patched into a cell and its layout script alike, and an LG collector strapped to the HG rail in the fe_cb layout (caught by LVS).
