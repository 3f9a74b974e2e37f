Design review
=============

The plan of the channel was reviewed before any circuit was drawn. Each
reviewer had only the specification and the plan, and worked concrete cases
through it at the worst corner. Every finding below was shown with a failing
case, the plan was fixed, and a run or test now covers it. Findings R1 to R10
come from the first review. R11 comes from a second reading of the plan.
R12 to R19 come from a review of the changed plan, made after the blocks were
built: a reviewer who had only the specification and the plan with its list of
changes worked cases through it, with short block simulations where a number
needed one. R20 to R28 come from a reading of the first whole channel (its
cells, testbenches, waveforms at every corner and a 9 mA operating point) and
of the plan for the drawn core and the model. R29 to R46 come from a reading of
the drawn core and the model (a clean-clone CI run, the layouts layer by
layer, loop runs with scaled wire loads, the model against the transistors on
single pulses) and of the plan for the discriminator, the drawing of the whole
channel and the model's pulse shape. Where a finding's fix is not built yet,
its run is named as planned, and signoff/pending lists the part. R47 to R49
come from a review of the change that makes room for the discriminator (the
HG standing current supplied at CHG, the scaled wire loads and the TIA
currents): a reviewer who had only the specification and the changed plan
worked cases through it with runs of the whole channel.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit draws a 10% area spread for each npn13G2 instance, whatever its
       Nx. With 10 HG and 1 LG devices the division ratio spreads by 10%, and a
       bound of 9 to 11 on every sample fails with a probability near 0.99.
     - blocks a row
     - 80 HG and 8 LG instances, which spread the ratio by about 3.7%. The
       spread is reported as sigma over mean, not bounded per sample.
     - shift, 12 mismatch samples (division_ratio_spread)
   * - R2
     - At 9 mA the LG mirror carries 0.86 mA. Sized as a tenth of the HG
       mirror its Vsg reaches 1.74 V at slow_cold, CLG falls 0.29 V short of
       the cascode stack and LG saturates on the largest pulses.
     - blocks a row
     - fe_mirror_lg is sized for its own peak (Vsg of 1.3 V or less at
       0.86 mA and -40 C).
     - lin and shift at slow_cold and at VREF 0.8 V (lg_nonlin_vref,
       lg_shift_vref)
   * - R3
     - At the peak each cascode unit carries 19 times its quiescent current
       with its body 1.3 V under its source. Vce falls to 0.25 to 0.42 V at
       slow_cold with VREF at 0.8 V.
     - costs margin
     - VCAS comes from a replica npn and cascode at peak density, and the
       cascodes run at 0.12 V overdrive or less at the peak.
     - shift (vce_min, vce_max), startup (vce_max_startup)
   * - R4
     - With Rf of 1.84 kOhm the 9 mA LG peak needs 1.67 V of swing at
       slow_hot, more than the 1.5 V available, and clipping loses about 0.5%
       of the charge.
     - costs margin
     - Rf is 1.6 kOhm, so the LG peak stays at 1.46 V at slow_hot.
     - lin and shift at slow_hot
   * - R5
     - A clamp at a fixed level conducts from 1.9 to 3.8 mA of input at 3.0 V
       and above 7 mA at 3.6 V. At tt the 3 mA pulse is then not clamped, so
       lg_shift passes without the clamp acting.
     - hides a failure
     - The clamp level follows VDD through a replica of the HG mirror's input
       device at the onset density. The shift testbench prints the clamp's
       peak current and prints no lg_shift_pct when a clamped pulse carried
       none.
     - shift at every corner and in mismatch (clamp_peak_ua)
   * - R6
     - Negative-going outputs give negative output charges. lg_rt then reads
       -167 Ohm, and the nonlinearity formula turns negative and passes any
       spread.
     - hides a failure
     - The output charge is the integral of baseline minus output, and the
       extraction fails on any gain of zero or less.
     - pytest (test_swapped_polarity_fails, test_lin_swapped_polarity_fails)
   * - R7
     - lg_shift is the whole gain change from 0.5 to 9 mA. The LG mirror's
       pair offset moves the gain by about 0.47% per mV between those pulses,
       so a 100 um² pair costs about 0.5% in the worst of 12 samples.
     - blocks a row
     - The gain change is budgeted at 0.5% with mismatch, and the LG mirror
       pair has 400 um² or more, or source degeneration.
     - shift, 12 mismatch samples (lg_shift_mc)
   * - R8
     - A 0.35 mA TIA core into 2.3 pF has a unity-gain frequency of at most
       240 MHz, and the sensor's return resistance lowers the input pole, so
       HG lands near 135 MHz at slow_hot before extraction.
     - costs margin
     - The HG core runs at 0.6 mA and the LG core at 0.2 mA, with one
       feedback network design. The sensor return is 2 Ohm and the 2 pF pad is
       on IN.
     - bw at every corner
   * - R9
     - The plan integrated 4 nV/sqrt(Hz) times 2 pi f 40 pF flat to 160 MHz.
       Through the real roll-off the sensing amplifier alone gives 1.7 to
       2.3 uA.
     - costs margin
     - The sensing amplifier is held at 3 nV/sqrt(Hz) or less, and the
       estimate is stated as the testbench computes it.
     - noise at every corner
   * - R10
     - 100 nH against the 40 pF sensor rings at 80 MHz with a characteristic
       impedance of 50 Ohm. Any Zin that meets the zin row leaves a step
       overshoot of 40 to 50%, and behind the cable the fast loop loses the
       40 pF that sets its dominant pole.
     - stretch row unmet
     - The cable testbench records the overshoot, and the loops testbench runs
       the fast loop behind the cable too.
     - cable (cable_overshoot), loops (pm_cf_cable)
   * - R11
     - VCAS followed VREF, not IN. At power-up with VREF at 0.8 V, VCAS rises
       to about 2.5 V while IN is still held near 0 V and the npns are off.
       The cascodes then lift the collectors to about 1.6 V, which is the npn
       breakdown and above the 1.5 V limit. Only zin, lin and shift ran at
       VREF 0.8 V.
     - blocks a row
     - See fe_bias: VCAS is derived from IN. The startup testbench prints the
       largest Vce from the collector sense ports of fe_cb, at VREF 0.55 and
       0.8 V.
     - startup at VREF 0.55 and 0.8 V (vce_max_startup)
   * - R12
     - The rows that the specification marks as extracted (zin, hg_bw,
       lg_shift and the phase margins) are judged on the schematic of the
       whole channel, and the TIAs are not drawn at all. The schematic margins
       are thin enough that extraction could break them.
     - hides a failure
     - Not built yet. Once the core is drawn, a configuration runs zin, bw,
       shift and loops on sipm_fe with the drawn leaves extracted.
     - signoff/pending (drawn-core, extracted-rows)
   * - R13
     - Behind the 100 nH cable the 40 pF sensor leaves IN above the 80 MHz
       resonance, and the fast loop's crossover moves to 500 to 800 MHz, where
       a further pole of fe_cfa could leave it under 45 degrees.
     - hides a failure
     - The loops testbench already runs the fast loop behind the cable at
       every corner. It crosses over near 660 MHz at tt and keeps 49.8 degrees
       at fast_cold.
     - loops at every corner (pm_cf_cable)
   * - R14
     - The servo that holds the VCAS replica's emitter on IN is a feedback
       amplifier, but no testbench showed its stability, and every large
       pulse kicks VCAS through the cascode gates.
     - hides a failure
     - The servo's loop now closes through the ports SERVO and SERVOG of
       fe_bias, and the loops testbench probes it. Its gain is 34 at low
       frequency, with a margin of 110 degrees at tt. The kick on VCAS is
       covered by the collector voltages at the peak.
     - loops (pm_vcas), shift (vce_min)
   * - R15
     - lg_shift was 0.52% at fast_cold and 0.76% in the worst of 12 mismatch
       samples, more than the 0.5% budget, and the division ratio spread by
       7.5% where the npn areas alone give 3.7%.
     - costs margin
     - The LG TIA's first stage now has more DC gain (10u/2.5u pair, retuned
       compensation), and lg_shift fell to 0.09% or less, 0.22% in the worst
       sample. The spread's cause is open. Over 8 seeds at fast_cold, the
       HBT, MOS and passive mismatch alone give 2.4%, 2.0% and 0.3%, while
       all of them together give 5.3% on the same seeds.
     - shift, 12 mismatch samples (lg_shift_mc, division_ratio_spread);
       signoff/pending
   * - R16
     - At slow_hot the 9 mA LG peak needs 1.45 V of the 1.5 V swing, and the
       LG share spreads by about 3.4% (one sigma) with the npn areas, so some
       parts could clip at 9 mA. The mismatch rows ran at tt only.
     - costs margin
     - lin and shift now also run their mismatch samples at slow_hot.
     - lin and shift at slow_hot with mismatch (lg_nonlin_mc_hot,
       lg_shift_mc_hot)
   * - R17
     - At 3.6 V the clamp level sits only 30 to 45 mV under VDD, so its PB
       source leaves saturation and the clamp onset moves from about 1.35 mA
       to 1.65 or 1.7 mA of HG current, no longer the same at 3.0 and 3.6 V.
     - costs margin
     - Accepted. The clamp still carries 1.4 mA or more on the 3 mA pulse at
       fast_cold (3.6 V), and no row depends on the exact onset.
     - shift at fast_cold (clamp_peak_ua)
   * - R18
     - The current-feedback loop has 52.6 degrees at slow_cold against the
       60-degree stretch row.
     - stretch row unmet
     - Recorded with its figure.
     - loops (pm_cf_stretch); signoff/pending
   * - R19
     - A partial channel took 1.2 ms per time point, so a 12-pulse lin run
       was estimated at 3 to 4 minutes and the whole sign-off at about
       90 CPU minutes.
     - wrong
     - The whole channel's lin run takes about 25 s at tt, because ngspice
       takes long steps between the pulses. CI's duration is measured on
       every run.
     - CI (signoff run)
   * - R20
     - On the 9 mA pulse of the shift testbench the LG output rang at about
       860 MHz, by 0.13 to 0.22 V for up to 40 ns at fast_cold. With 9 mA DC
       drawn from IN the LG loop crossed over a second time near 1 GHz with
       -15 degrees of margin at tt and -60 degrees at fast_cold. Every margin
       had been read at rest only.
     - blocks a row's evidence
     - The loops testbench runs the fast loop and the LG loop again at a 9 mA
       DC input. The LG TIA's output npns have 100 Ohm of emitter
       degeneration, which keeps the output stage's pole away from the
       zero-nulling pole (design notes, "LG loop rang at the largest pulse").
     - loops at every corner (pm_cf_peak, pm_tia_lg_peak)
   * - R21
     - Over the 12 tt samples the division ratio spread by 7.5% (HG charge
       gain 2.5%, LG 5.7%), twice what the kit's draws were expected to give.
     - costs margin
     - Mismatch was kept in one block or device family at a time. The LG gain
       divided by the drawn LG area share is constant within 0.4% in every
       sample, so no block multiplies the npn mismatch. The HG mirror pair
       multiplied its own through the kit's 3 nm length draw at 0.4u (1.25%)
       and is now 0.6u long (0.60%). Seeds 1 to 12 draw an LG mean area that
       spreads by 6.3% against 3.5% for independent draws (4.3% over 60
       seeds). The spread stays reported.
     - shift, 12 mismatch samples (division_ratio_spread); design notes,
       "Division ratio spread"
   * - R22
     - The LG output first moves the wrong way on large pulses, by 25 mV at
       3 mA and 60 mV at 9 mA.
     - minor
     - The path is the LG mirror's output-device gate-drain capacitance, which
       couples the fast fall of CLG into TLG before the mirrored current
       arrives. The charge returns within the window, so it is left as it is.
     - shift waveform; design notes, "LG output kicks the wrong way"
   * - R23
     - Several runs print rppd "voltage is greater than specified by vmax"
       warnings, which would mean a false operating point if they came from
       the final one.
     - minor
     - The kit's rppd card sets no vmax, so the model's default of 9.9e9 V
       applies, and only a Newton iteration can pass it.
     - design notes, "rppd vmax warnings"
   * - R24
     - signoff writes each extracted npn13G2 with its Nx alone, so the kit's
       default selft=1 comes back, and with self-heating on the whole
       channel's operating point fails once fe_cb or fe_cfa is drawn.
     - blocks every row
     - make extract writes build/pex/CELL.spice from signoff's extraction with
       selft=0 restored on every npn13G2, and each drawn leaf names it as its
       extracted view. The same step merges the MOS fingers that extraction
       writes one by one, which made the lin runs six times slower.
     - every testbench with the drawn leaves; tests/test_pexnet.py
   * - R25
     - Extraction renumbers MOS devices, so the shift testbench's probe of the
       clamp's drain current would be lost once fe_mirror_hg is drawn, and
       with it the check that a clamped pulse clamped (R5).
     - blocks a row's evidence
     - The clamp's drain is the port CLAMPD, tied to VDD in sipm_fe. The
       shift testbench reads the clamp current through a 0 V source there.
     - shift at every corner (clamp_peak_ua)
   * - R26
     - Both planted circuit faults patched cells that are now drawn, so the
       benches would simulate the unchanged extraction and miss them.
     - blocks a check
     - Each circuit fault patches the cell and its layout script alike, with
       build = "make layout", so LVS still matches and the extraction carries
       the slip.
     - faults in CI (lg_mirror_ratio, clamp_gate_on_cascode_bias)
   * - R27
     - A capacitance-only extraction cannot see the one layout effect that
       moves the DC split, the emitter strap resistance, and two of the
       planned leaf rows depended on neighbours that their benches lacked.
     - hides a failure
     - IN enters the npn array at its centre on TopMetal1. The fe_cb layout
       script solves the drawn strap network and stops the build when the LG
       and HG emitters differ by more than 3 mOhm (they differ by
       -0.225 mOhm). Each leaf row runs with the neighbours that set its
       operating point.
     - make layout; signoff/fe_cb.toml, fe_cfa.toml, fe_mirror_hg.toml,
       fe_mirror_lg.toml
   * - R28
     - The transistors' lg_nonlin is 0.04 to 0.1%. A model 2% high at one end
       of the pulse set and 2% low at the other passes model_lg yet reports
       about 2% of nonlinearity in the long records. The LG gain's curvature
       comes from the TIA input's excursion in transient, which no DC fit
       shows, and the long records reach 12 mA, past the fitted range.
     - hides a failure
     - The model testbench fits the curvature from a transient of the LG
       mirror and TIA on the lin pulse currents, and compares model and
       transistors on the lin pulses extended by 10.5 and 12 mA. Rows of the
       project's own hold the two nonlinearities within 0.05 points and the
       error at 10.5 and 12 mA within 2%. A further row bounds the fitted LG
       share, and the LG mirror fault is aimed at it.
     - model at every corner (model_lg, model_lg_high, model_nonlin_agree,
       model_k_lg); fault lg_mirror_ratio_model
   * - R29
     - The TIAs carried wire loads of 20 to 30 fF on their ports and 5 to 10 fF
       inside, while extraction gave the drawn leaves 0.9 to 17 times their
       first estimates (median 4.5). With the TIA loads doubled pm_tia_lg fell
       from 51.2 to 45.8 degrees at fast_hot_low, and at five times to 30.9.
     - hides a failure
     - Every schematic leaf carries loads from one rule fitted to the
       extracted nets (design notes, "Wire loads from the extraction"), and
       the TIA margins are closed on them. The TIAs are drawn later.
     - loops at every corner (pm_tia_hg, pm_tia_lg, pm_tia_lg_peak); planned:
       the same rows on the extracted channel
   * - R30
     - The wires between leaves (IN to fe_cb, fe_cfa and fe_lf, DRV to BASE,
       CHG, CLG, THG and TLG) carried no capacitance, so the rows called
       extracted left them out.
     - hides a failure
     - sipm_fe_core carries an estimated load on each wire between leaves,
       0.12 fF per um over the floorplan's lengths, until the assembled core
       is extracted.
     - every testbench of the whole channel; planned: the assembled core's
       extraction
   * - R31
     - The HG mirror's input row is not centred in its NWell (its diode-side
       device sits 1.0 um from the well edge, its partner 4.5 um) and neither
       row has end dummies. No simulation sees well-edge effects.
     - costs margin, unseen
     - Equal NWell margins and end dummies on both rows, with the margins
       printed by the layout script.
     - planned: make layout (fe_mirror_hg); mirror_hg_ratio
   * - R32
     - The HG mirror's VDD source strap is fed at one end, so the two sides'
       source drops differ by 0.10 mV at 0.5 mA and 0.32 mV at 1.6 mA, about
       0.07 to 0.3% of ratio. A capacitance-only extraction cannot see it.
     - costs margin, unseen
     - The strap is fed from both ends and the layout script prints the drop
       difference.
     - planned: make layout (fe_mirror_hg)
   * - R33
     - The fe_cb strap solver prints the emitter straps alone (-0.225 mOhm).
       The 0.24 um base straps add +0.19 to +0.92 mOhm-equivalent at a beta of
       500 to 100, of the other sign and up to four times larger.
     - hides a failure
     - The solver adds the base network at the slow_cold beta, or the base
       straps are widened to about 1 um.
     - planned: make layout (fe_cb)
   * - R34
     - The clamp fault's header said that the clamp never conducts. With its
       gate on VCP it still conducts, once CHG has fallen a threshold under
       VCP.
     - minor
     - The header says what the slip does.
     - faults in CI (clamp_gate_on_cascode_bias)
   * - R35
     - The model matches the LG charge within 0.16% but not the pulse. At tt
       its LG peak comes at 6 ns and 23 to 56% high where the transistors peak
       at 10 to 20 ns, because the LG mirror's pole is left out and each TIA
       is two equal real poles.
     - hides a failure
     - The LG mirror pole with a time constant that falls with current, each
       TIA as a pole pair, and rows on the pulse shape.
     - planned: model at every corner (shape rows)
   * - R36
     - The model's decks ran trap at the default reltol where the transistor
       decks run gear at 1e-4. The pile-up record's worst isolated error
       (0.344%) is numerical, and 0.060% with the same options.
     - hides a failure
     - The model decks take the transistor decks' options, and the records
       state their numerical floor.
     - planned: make linearity-long
   * - R37
     - The pile-up record tests the pulse statistics, since an ideal linear
       channel gives nearly the same fractions. Its baseline shift holds by
       construction because the model has no slow loop, and OUT_HG is not
       recorded.
     - hides a failure
     - The slow loop in the model, OUT_HG in the record, and a plain statement
       of what the fractions test.
     - planned: make linearity-long
   * - R38
     - The fit keeps values that it did not fit or that sit on a bound: the
       supply current, m_hg at its bound at every corner, vsw_lg past its sweep
       at fast_cold, and the sensor's DC current counted twice.
     - hides a failure
     - The supply current is fitted, the fit fails on a bound or a residual
       past a stated figure, and the sensor's DC current leaves the fitted
       baselines.
     - planned: model; pytest
   * - R39
     - The fit's tests miss its weak parts: no test of the input-impedance
       fit, real poles only in the TIA case, no known pulse shape and no
       sorting of isolated pulses.
     - hides a failure
     - Known-answer cases for each.
     - planned: pytest
   * - R40
     - Before the model was built, the model testbench told the user to run a
       make target that does not exist, and the README's tt column for the
       mismatch rows gave the worst sample without saying so.
     - minor
     - The message names the real target, and the README says what the column
       shows.
     - read (model/fit.py, README)
   * - R41
     - A threshold hung on VR of the HG TIA would be wrong: OUT_HG rests 2 to
       48 mV from VR over the corners, and VR has about 20 kOhm behind it, so
       the DAC's current would move it. At tt codes 0 to 5 would leave DISC
       high at rest.
     - blocks a row
     - The threshold hangs on a slow copy of OUT_HG's own rest level, held
       while DISC is high, with a follower for the DAC's current.
     - planned: disc_th (12 samples), disc_enable, disc_time
   * - R42
     - A walk of 3 ns and a 50 ns pair of 10x pulses contradict the HG
       pulse. The channel alone walks 2.1 to 2.6 ns, and a 10x pulse stays
       over the code-8 threshold for about 85 ns.
     - blocks a row
     - Walk of 4 ns or less, pairs at 120 ns (10x) and 50 ns (2x), and the
       dead time in the datasheet.
     - planned: disc_time
   * - R43
     - A hysteresis of a few mV chatters on the trailing edge, which crosses
       the code-8 threshold at 1.1 mV/ns through about 3 mV rms of noise, and
       a noiseless ramp cannot show it.
     - hides a failure
     - About 12 mV of hysteresis, and DISC edges counted over 40 or more
       pulses with a seeded noise current sized from .noise.
     - planned: disc_noise
   * - R44
     - The discriminator's power had no source. Halving fe_cfa saves
       0.28 mA but takes pm_cf_peak to 44 degrees and zin to 19.7 Ohm, and the
       IP with the discriminator would reach 10.7 mW.
     - blocks a row
     - The channel comes down from 2.94 to 2.49 mA (8.21 mW) at tt with
       every row met. fe_bias now supplies most of the HG collectors'
       standing current, so the HG mirror and the HG TIA's input sink carry
       only the rest, and the two TIAs give up 0.14 mA between them (design
       notes, "Power").
     - power (power, power_room), loops and zin at every corner
   * - R45
     - A model row on the HG peak time at 9 mA cannot be met, because OUT_HG
       clips near 0.1 V and sags to its minimum 57 to 68 ns after onset.
     - blocks a row
     - HG peak rows only where HG is linear (0.2 and 0.8 mA), and the clipped
       pulses compared at their half-swing crossing times.
     - planned: model
   * - R46
     - OUT_HG follows a 1 V AC source on VDD with more than unity gain near
       100 MHz, so the DISC driver's edges on the same supply could make the
       discriminator fire itself, while every testbench holds VDD ideal.
     - hides a failure
     - DVDD and DVSS for the DISC driver, the supplies through bond wires in
       the discriminator's testbenches, and the channel's supply rejection
       raised where the DISC edge shows.
     - planned: disc_enable, disc_noise
   * - R47
     - With the HG supply and the scaled wire loads in and the TIAs not yet
       re-closed, power_room read 8.63 mW against 8.4 mW at tt and pm_tia_lg
       43.7 degrees at fast_hot_low, and the LG TIA still had to give up
       0.13 mA while winning back margin.
     - blocks a row
     - Both TIAs re-closed on the scaled loads in the same change, each checked
       at fast_hot_low at rest and at the 9 mA peak (design notes, "Power").
     - power (power, power_room); loops at every corner (pm_tia_lg,
       pm_tia_lg_peak, pm_tia_hg)
   * - R48
     - The HG collectors carry about 445 uA, not 455, and the supply source
       gives 294 to 319 uA over the corners, so the mirror rested at 125 to
       150 uA against a fixed 155 uA sink. Rf then carried 5 to 30 uA and
       OUT_HG rested up to 40 mV higher than before (2.36 V at fast_cold).
     - costs margin
     - The sink is 14 NB units, the mirror's rest current at tt, and the rest
       levels of both outputs are rows held within 2.1 to 2.4 V.
     - shift at every corner (rest_hg, rest_lg)
   * - R49
     - Uncascoded, the supply source saw CHG fall by 0.6 V on the 9 mA pulse.
       Its drain conductance and its gate charge into the filtered PB copy
       moved its current by 24 uA at tt and about 150 uA at slow_cold and
       fast_cold, and OUT_HG sat 1.7 mV under rest 400 ns after the pulse
       against the discriminator's 0.2 mV budget.
     - costs margin
     - The source is cascoded, so the CHG swing never reaches its gate.
       400 ns after the pulse OUT_HG sits 0.13 mV under to 0.65 mV over rest
       over the six corners and three VREF settings, which moves the edge of
       a 10x pulse by 5 ps or less.
     - shift (hg_recovery_mv, printed); planned: disc_time
       (after_peak_shift_ns)
