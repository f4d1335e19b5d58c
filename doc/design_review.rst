Design review findings
======================

The plan was reviewed before design work by working concrete cases through
it. Each finding below gives the failing case, its severity, the change that
answers it and the test or run that covers it. Figures in the failing cases
of R1 to R12 and R19 to R24 are hand estimates of the reviews of the plan.
Those of R13 to R18 come from short transients of the first cut's
schematics, with the code, the supply and the clock moved as the row benches
never moved them. The model bench that now covers R1, R8, R10, R11, R17, R19
and R21 ran at every corner and coil scale in the sign-off run on commit
59ae05a. R25 to R29 come from a review of the built receiver and R30 to R33
from a review of that revision, by hand arithmetic and short transients of
the schematics, and R34 and R35 were found while measuring. The benches that
cover R25 to R35 ran in the sign-off run of ``.ci/run`` on commit 78a50fb.
R36 to R42 come from measuring the listening receiver for longer and harder
than its benches did, and the benches that cover R36, R37 and R39 to R42 ran
in the sign-off run of ``.ci/run`` on commit 0cc71cc, which passed, and
again in the one on 3152b25, which passed in 90.9 minutes with the same
figures. R38 is not built yet. R43 to R47 come from measuring that receiver
again and R48 to R52 from a review of the revision that answers them, and
the benches that cover them ran in the sign-off run of ``.ci/run`` on commit
0236f6c. R63 to R70 come from a review of the leaner receiver and of CI's
cost, and the benches that cover R63 to R65 and R68 to R70 ran in the sign-
off run of ``.ci/run`` on commit 50b7b26, which passed in 66.2 minutes. R53
to R62, R66 and R67 set how the OTA, the comparator and the bias block are
settled and drawn, and the benches that cover them ran in the sign-off run
of ``.ci/run`` on commit aed4080, which passed in 93.6 minutes. R53, R57 and
R58 are about blocks and modes that are not built yet. R71 to R84 come from a
review of the receiver with its bias block drawn and of the margins that it
left. R71, R72 and R83 are answered in the design and covered by tests, and
ran in the clean-clone ``.ci/run`` on commit 0857ad2 and again on cd4d402. The others are open and
listed in signoff/pending, with what was built and measured for them in
doc/failures.rst. R85 to R96 come from a review of the comparators tried for
those margins. R85, R86, R89, R91, R92, R94 and R96 are answered by the
preamplifier comparator, whose own runs are recorded in doc/failures.rst, and
the others are open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The pilot is set at ss_cold, whose conversion gain is about 3 dB above
       ff_hot's (U_T squared and res_high_po spread), so at ff_hot with the
       coil at 0.9 L no code passes half count.
     - serious
     - The detector current comes from a weak-inversion PTAT reference with a
       res_high_po resistor drawn like R_L, so I_b R_L follows U_T. The model
       must show 1 dB of pilot margin at every corner and coil scale.
     - cal_gain row and the model bench's pilot_margin_db at every corner
       and coil scale (2.4 to 4.6 dB in the chain model)
   * - R2
     - MIM density and junction spread move a bank that just meets the tuning
       range at tt out of range at ss_cold and ff_hot.
     - serious
     - Budget 1270 MHz at code 0 and 600 MHz at code 31 at tt, and carry the
       tuning targets at the corner capacitances as search constraints.
     - bank bench at three corners, tests/test_search.py (short corner range
       rejected)
   * - R3
     - A linear binary bank with its operating point at code 16 cannot reach
       30% down-range (at most 915 sqrt(16/31) = 657 MHz).
     - serious
     - The tuning rows measure the secondary's own resonance with the primary
       open. The search keeps the binding rows and the mid-code rule first,
       maximises the down-range and prints the frontier. tuning_down is
       expected to stay unmet and is recorded in doc/failures.rst.
     - the search's frontier printout, resonance-finder tests, bank and rf
       benches
   * - R4
     - One code away from the exact code, return loss falls to 8 to 10 dB, and
       the midpoint rule places the code only within one step.
     - serious
     - The search holds the return-loss row with 1 dB of margin at the code
       that the calibration settles on at each corner, and weighs 12 dB at
       codes 15 to 17 after the down-range, because no point of its grid meets
       that budget. One code away from the calibrated code return loss is 7 to
       9 dB (model), so the row holds only while the calibration lands on the
       best code.
     - rf bench at the calibrated code at every corner, search test at plus
       and minus one code
   * - R5
     - With n = 1.4 the first sensitivity budget gives about -41.4 dBm at tt
       and -40.5 dBm at ff_hot.
     - serious
     - Detector 2 x 500 nA, balun gain 14 dB at tt and 13 dB at every corner,
       PTAT bias, comparator 3-sigma offset 10 mV, 1 dB margin at ff_hot.
     - sensitivity row (model bench, unmet and listed in signoff/pending)
       and comparator_offset row
   * - R6
     - At -35 dBm the slow envelope and baseband poles leave a 0 after a 1
       above threshold.
     - serious
     - Envelope pole 420 kHz at tt, OTA bandwidth 1 MHz, pattern 10110010
       judged at 2 and 3 us into each bit after the measured delay.
     - pattern_typical and pattern_corners
   * - R7
     - Two stacked input pairs with pfet_01v8 do not fit 1.62 V.
     - serious
     - The OTA's pfet pair has its own bias or low threshold, and the OTA file
       carries a headroom table at ss_cold.
     - ota bench (phase margin, gain), ota_recovery bench (swing) and
       pattern_corners
   * - R8
     - Pseudo-resistor leakage at ff_hot moves a 50 Hz high-pass corner to
       1 to 2.5 kHz, so the pilot droops during a count.
     - serious
     - High-pass corner of at most 50 Hz at ff_hot, and the droop is part of
       the model.
     - ota bench's highpass_hz at every corner, and the model bench's
       droop_pct, from its baseband at the first and last sample of the best
       code's count
   * - R9
     - ngspice's default gmin swamps the pseudo-resistor and moves bb_out
       above the threshold.
     - serious (verification)
     - Every deck that holds the OTA sets gmin to 1e-15, transistor benches
       begin with a bb_rst pulse.
     - tests/test_decks.py, pattern and startup benches
   * - R10
     - Centre-tap noise reaches det_out with a common-mode gain of about 15.
     - serious
     - ct is fed through a high resistance with a corner below 10 Hz, bypassed
       while the POR holds reset, and its noise at det_out stays under 20% of
       the detector's shot noise power.
     - the model bench's .noise run, which lists the contributors and prints
       ct_share_pct
   * - R11
     - After the sweep the last baseline was taken at the code-0 park with the
       pilot on, so bb_out sits below rest when the pilot ends.
     - minor
     - A final step holds the result code with bb_rst high for 2,048 clocks
       and the FSM registers data_out on the falling clock edge.
     - fsm bench (timing of every output against the step table), and the
       model bench's calibration, which ends the pilot inside the final step
       (pilot_in_final) and slices data after done (handover_errors,
       idle_ones, code_changes)
   * - R12
     - A fixed fallback to code 16 loses about 4 dB where no code passes.
     - minor
     - With no code above half count the FSM takes the code with the highest
       count, the lowest on a tie.
     - fsm bench cases "no code above half count" and "counts of exactly 32
       only"
   * - R13
     - The bank pulled each off arm to vdd and each on arm to vss, so a code
       change moved its arms by 1.8 V and ct by up to 600 mV, and bb_out sat
       at a rail or the detector was off for the whole count.
     - serious
     - Every arm rests at vss whatever its bit and vdd, and half-size
       dummies in antiphase cancel each switch's charge. The FSM's ct_hold
       keeps the bypass closed through the sweep and releases it 256 clocks
       before the final baseline reset ends.
     - code_step bench at every corner (codes 1, 16 and 31 and the final
       step, own rows code_step_excursion and code_step_ones), bank bench's
       ct figures (own rows bank_code_charge and bank_supply_charge), fsm
       bench's ct_hold check at every clock
   * - R14
     - det_out hangs from vdd through R_L and the OTA compared it with vref
       alone, so a 10 mV supply step moved bb_out by about 320 mV.
     - serious
     - The replica det_ref drives the OTA's non-inverting side through a
       network matched to Cin and Cf.
     - supply_step bench at every corner (own rows supply_false_ones and
       supply_excursion)
   * - R15
     - No run checked the core's layout or simulated the extracted core, so
       a layout that moves return loss below 10 dB would pass.
     - serious
     - The bank and the detector are drawn in Magic, each with its own
       configuration of kind analog and its layout key in the models
       configuration.
     - signoff/capbank.toml, signoff/detector.toml, the layout fault
   * - R16
     - Comparator kicks and a ringing inner loop of the OTA left bb_out 26 mV
       above vref before the decisions at ff_hot, and the pattern sliced
       zeros as ones there.
     - serious
     - The comparator's inputs carry clocked dummies that cancel the input
       pair's channel charge, and 0.3 pF compensates the OTA's common-mode
       loop through the pfet tail. Every loop of the OTA is shown stable.
     - pattern_corners, the ota bench's inner-loop margins (own row
       ota_inner_margin), the ota_recovery bench's recovery (own row
       ota_recovery), code_step's
       excursion
   * - R17
     - Return loss holds only at the exact code, and a window that is not
       symmetric about the best code moves the calibration by one code.
     - serious
     - The balun search holds return loss at the lowest and highest codes
       that the calibration's window could settle on at each corner (its
       depths from the pilot's margins and the offsets, R50), and
       prints the frontier between return loss at codes 15 and 17 and gain.
       The FSM rounds a half-code midpoint up, because the chain model's
       window at ss_cold reaches further below the best code than above it
       and return loss holds there at the best code alone. The model's
       calibration with noise reports the codes it lands on.
     - rf bench at every corner, the search's printout, and the model bench's
       landing codes of 20 seeds with the return loss at each
   * - R18
     - Temperature drift after calibration moves det_out by about
       -1.6 mV/K, about 41 mV/K at bb_out.
     - serious (estimate)
     - The replica tracks the same bias and resistor, so the drift cancels
       to within their match.
     - detector bench's drift of det_out minus det_ref between 0 and 70 C
   * - R19
     - A quarter-current replica carries four times the detector's noise
       power per hertz, and a filter to vss makes det_ref lag a supply step.
     - serious
     - det_ref is filtered at 7.5 kHz or lower with the capacitor returned
       to vdd.
     - supply_step, detector bench's filter pole, and the model bench's
       .noise run (replica_share_pct, 37 to 42% against the 10% budget)
   * - R20
     - A plain divider on the (+) side forgets about 26 times more slowly
       than the inverting side, which leaves bb_out off for seconds to hours
       after a supply step.
     - serious
     - The (+) side is a copy of the feedback network. The scaled
       pseudo-resistor of the plan was wrong, because below the high-pass
       corner the loop's gain from the (+) node falls to one too. Rejection
       is shown by AC.
     - supply_step's AC of bb_out over vdd and ib_det from 1 uHz to 10 MHz
       (own row supply_rejection, unmet and listed in signoff/pending)
   * - R21
     - The (+) node's sampled kT/C acts as a threshold offset of about
       2.4 mV rms at bb_out.
     - minor
     - Carried as an estimate in the threshold-error budget and the model.
     - ota bench's plus_ktc_mv estimate, and the model bench, which draws a
       fresh (+) node sample at every reset in its seeded calibrations and
       carries 3 sigma of it in the sensitivity's threshold error
   * - R22
     - A linear chain at ss_cold still leaves 17.7 mV at bb_out 2 us after
       a 30 mV fall ends.
     - minor
     - Recovery is counted from the chain's measured delay, with 4 us and
       8 us overloads.
     - ota_recovery bench's recovery_us at every corner (own row ota_recovery)
   * - R23
     - With the bypass closed, bit 4's switching pulse leaves a residue on
       ct that a 16-clock settle step does not remove.
     - minor
     - The settle step is 32 clocks.
     - code_step, fsm bench
   * - R24
     - A whole-sweep code_step run would be two to four times as long as the
       pattern run.
     - minor
     - code_step runs codes 1, 16 and 31 and the final step as separate
       runs with the FSM's own timing, side by side.
     - the bench times printed by signoff run in CI
   * - R25
     - The feedback string across Cf conducts about 1e-24 S against 1e-14 S
       of junction leakage on sum, so after done nothing holds the baseline:
       bb_out - vref reached +104 mV at ff_hot within 5 s and -449 mV at tt
       within 300 s of the last reset.
     - serious
     - A DC path of an nfet and a pfet in series, their gates held a fixed
       drive from vref by replicas at a fixed current, across Cf and one copy
       from the (+) node to vref. It conducts about 13 pS at every corner and
       puts the high-pass corner at 83 to 161 Hz (window 50 to 300 Hz). No
       deck holds an aid.
     - listen bench (own rows listen_drift, listen_offset, listen_highpass),
       the pattern bench started from the listening operating point, and the
       planted fault ota_dc_replica_to_vss
   * - R26
     - The noise was integrated from 10 Hz and the threshold error left out
       bb_out's own offset, so the zeros' rate was near 7e-2 rather than the
       1.3e-2 reported at tt.
     - serious
     - .noise has no aid and starts at 0.01 Hz, a hundred times below the
       high-pass corner. The threshold error is the root sum of squares of
       the comparator's 10 mV bound, the listening offset (the corner's rest
       level plus 3 sigma of the listen bench's samples at tt, scaled by the
       offset gain) and the (+) node's kT/C left at the decisions.
     - model bench, which prints S, sigma, every term of e and V_TH at every
       corner (sensitivity row, unmet and listed in signoff/pending)
   * - R27
     - V_TH and the pilot came from ss_cold, where the model was 1.48 dB
       above the transistors.
     - serious
     - The pattern's agreement is an own row at every corner. The constants
       were fixed again from the model at every corner.
     - pattern bench's agreement_db at every corner (own row
       pattern_agreement; ss_cold misses and is listed in signoff/pending)
   * - R28
     - The search's held return loss of 10.20 dB at ss_cold differed from
       the rf bench's 13.62 dB.
     - minor
     - The search's network agrees with the AC within 0.13 dB at every code
       and corner. The 10.20 dB is code 12's, because the search rounds the
       window's midpoint down where the FSM rounds it up. With the FSM's
       rounding the committed balun holds 12.00, 13.03 and 11.48 dB (search
       model), above the search's 11 dB, and a search that ranks with it
       picks another balun, which has not been taken up.
     - rf bench's search_return_loss_db and search_difference_db at every
       corner, tests/test_search.py
   * - R29
     - tuning_down's out_of_reach entries were sentences, read as missing
       files.
     - minor
     - Three records in doc/attempts/tuning_down/, which the locked row
       names.
     - the sign-off run of the row
   * - R30
     - Giving the (+) node 26 times the feedback path's conductance leaves a
       common move at 12 V/V at f_hp.
     - serious
     - One copy of the DC path on the (+) node, which matches the summing
       node's admittance.
     - supply_step's AC at the listening operating point (own row
       supply_rejection, unmet above 100 kHz and listed in signoff/pending),
       and the listen bench's offset
   * - R31
     - One V_TH must serve every corner.
     - checked
     - `make constants` places V_TH from the zeros of the noisiest corner and
       the ones of the smallest step. No threshold clears both at -42 dBm, so
       V_TH keeps ff_hot's zeros 3.29 sigma clear.
     - model bench at every corner, held to the transistors by the
       pattern's agreement
   * - R32
     - Leakage acts through the loop gain, so the DC path needs only about
       G_j, with V_os (1 + G_j/G_f) within V_TH/4.
     - serious
     - The high-pass corner is held at 50 to 300 Hz, the offset gain is
       measured at 1 uHz, and both input pairs were doubled for matching.
     - listen_offset and listen_highpass rows, the model's pilot margin and
       cal_gain
   * - R33
     - A DC path that conducts exponentially one way drains Cin in an
       overload.
     - serious
     - The series nfet and pfet saturate at about 0.6 and 0.8 pA in the two
       directions, so an 8 us overload moves about 7 aC against Cf V_TH/3 of
       about 0.2 fC.
     - dc_path bench (own row dc_path_charge), ota_recovery
   * - R34
     - The benches' own wall-clock limits failed a sound design on a busy
       machine, and code_step ran four ngspice threads a bench.
     - minor
     - No bench keeps a wall-clock limit of its own, and each code_step
       sequence is a bench with one ngspice.
     - CI on this machine
   * - R35
     - The pattern bench read its plateau where 10110010 has ones.
     - minor
     - The step and the delay come from the pattern's own runs of ones.
     - tests/test_measure.py with two other patterns of known delay

   * - R36
     - The sensitivity counted 511 bits after a reset, and with f_hp at 163 Hz
       at ff_hot the baseline falls within the burst.
     - serious
     - The sensitivity row counts eight 64-bit bursts from the listening
       state with no reset before them, each 64 bits further into PRBS9, and
       the model prints 32, 128 and 511 bits beside it. The goal of 511 bits
       within 1 dB of 64 is not met, and f_hp has not been lowered.
     - model bench (sensitivity_dbm and sensitivity_511_dbm at every corner)
   * - R37
     - The model took the detector with the centre-tap bypass closed for the
       bits after done too.
     - serious
     - The detector is measured in both states. The counts take the closed
       one, the bits, V_TH, the sensitivity and the pattern's prediction the
       open one, and the loss of 0.25 to 1.34 dB is carried in the model.
     - pattern_agreement at every corner, tests/test_model.py (the bits'
       sweep comes from a deck with ct_hold low)
   * - R38
     - The baseband passes four times the band that 250 kb/s needs.
     - serious
     - Not built yet. The redrawn detector and the matched baseband are the
       next step of the design.
     - model bench's sensitivity (unmet, signoff/pending)
   * - R39
     - The DC path's minimum devices spread f_hp beyond its window under
       mismatch.
     - serious
     - The path and its gate-drive mirrors are two parallel w 0.42 l 8
       devices a side, four times the gate area at the same W/L, and the
       multi-unit replicas and dividers carry mult beside m, so that the
       kit's mismatch takes their whole area and not one unit's.
     - listen_highpass_mismatch, 30 samples at ff_hot and ss_cold (102.8 to
       233.8 Hz at ss_cold and 117.0 to 219.5 Hz at ff_hot, met)
   * - R40
     - The default abstol of 1 pA lets ct, sum and plus drift in a transient
       under a carrier.
     - serious
     - abstol 1e-13 or less in every transient through those nodes, 1e-15
       in the long burst.
     - long_burst bench (own row long_burst_tail at tt, -0.030 of V_TH with
       abstol 1e-15 in the CI run on c516f8a, 0.043 with 1e-13 in the CI run
       on 95ab2e8), and
       its run with the default abstol (0.86 of V_TH) recorded in
       doc/failures.rst, with scratch runs of a free ct against a held one
       at every corner (within 0.25 uV/us)
   * - R41
     - The tank's transient amplitude reads low.
     - minor
     - The step, not the tolerance, sets it. A step pacer holds about 45 ps
       while the carrier is on, within 1% of the AC at every corner.
     - pattern_agreement at every corner
   * - R42
     - A strong burst clips the OTA and knocks the baseline down for
       milliseconds.
     - serious
     - The DC path's pfet sits on sum and its nfet on bb_out, so a clip leaves
       both at their fixed drive, and the feedback side's reset switch sits
       in a well on bb_out, so its diffusion no longer forward-biases.
     - dc_path bench with both ends swept as a clip places them (own rows
       dc_path_clip_charge and dc_path_clip_charge_short, every corner), and
       strong_burst at ss_cold (own row strong_burst_errors, 0 errors)
   * - R43
     - The threshold error is a floor that the noise levers cannot move
       (11.9 mV at ff_hot from the comparator_offset row's 10 mV bound and
       6.5 mV of listening offset).
     - serious
     - The comparator's pair takes three times its area and its latch four
       times, the OTA's reference side gets cascodes so that the listening
       rest level at ff_hot falls from 2.62 mV to near zero, and the OTA's
       pfet pair is half as wide again, so the listening spread at ff_hot
       stays inside its 4 mV bound. e is now the root sum of squares of the
       comparator's 3-sigma bound raised by 1.28 and the listening bound,
       about 6.0 to 6.1 mV at every corner. With the detector's larger
       current (R45) V_TH is placed at -43 dBm, 1 dB below the row, and the
       sensitivity keeps that margin at every corner.
     - model bench's error terms and sensitivity at every corner, own row
       sensitivity_margin
   * - R44
     - The budget's constants were held by no row at their values and were
       sampled at tt while the budget closes at ff_hot.
     - minor
     - COMPARATOR_OFFSET_MV (3.5 mV) and LISTEN_OFFSET_MV (4.0 mV) are held
       at ff_hot and RESET_OFFSET_MV (4.7 mV) at tt, each by its own row at
       that value.
     - comparator_offset_budget, listen_offset_budget and
       baseband_offset_budget, tests/test_model.py (the constants equal the
       rows' limits)
   * - R45
     - Gate area for the pair's flicker lands on the tank, and the kit has a
       quieter device.
     - serious
     - The pair, the replica and the bias diode are on nfet_01v8_lvt at the
       same sizes, with the detector redrawn and the balun searched again.
       The bias block's ib_det mirror is twice as wide, so the pair carries
       2 x 819 nA at tt against 2 x 553 nA with R_L kept. Its det_out then
       takes 0.75 to 0.81 of a supply step, and the OTA's quiet node takes a
       share between them, so supply_excursion is 9.2 mV at worst (ff_hot).
       The OTA pays for part of it, with its pairs at 2 x 1.26 uA against
       2 x 1.37 uA and its cascode bias at a third of its current, because
       with its tail at 2.2 uA the code-step excursion at ff_hot failed its
       row (doc/failures.rst). The replica runs at an eighth of the pair.
     - detector configuration, bias bench, supply_excursion and
       supply_excursion_fraction at every corner, the model's noise table
   * - R46
     - CI's CPU time leaves no room on a machine of 2 cores.
     - minor
     - The bank keeps its fingers (R49). The pattern tightens vntol to 1e-10
       and the strong burst to 1e-11 (R47), which adds CPU time. The risk on
       a 2-core machine stays.
     - CI's printed times
   * - R47
     - The transients' tolerances hold ct under a weak carrier but not under
       a strong one.
     - serious
     - The strong-burst bench runs at -15 dBm, the top of the input range,
       with vntol 1e-11 in its own deck. At ff_hot vntol 1e-10 left its last
       zero 3.2 mV above vntol 1e-11, which is within 0.47 mV of 1e-12 at
       every judged decision, and with it 101110 sliced without error at
       ff_hot. The pattern sets vntol 1e-10, which holds every judged
       decision within 0.57, 0.49 and 0.43 mV of a run with abstol 1e-15,
       vntol 1e-10 and chgtol 1e-20 at tt, ss_cold and ff_hot, where the
       shared tolerances were 1.43 mV off at ff_hot. The long burst sets
       abstol 1e-15, which holds its zeros after the carrier at tt within
       0.08 mV of such a run, where the shared tolerances were 2.85 mV off;
       that run's carrier step is 2.9 mV higher, from its finer steps
       (long_burst_step in signoff/pending). At ss_cold a run of the strong
       burst with abstol 1e-15, vntol 1e-11 and chgtol 1e-20 put its last
       zero 1.05 mV above the bench's, from chgtol's finer steps, and a run
       at reltol 1e-4, the tight run for a bench that clips the OTA, put it
       3.08 mV below, so the bench's residue errs high. ff_hot's strong
       burst stays out of CI (strong_burst_tolerance in signoff/pending).
     - strong_burst_errors at ss_cold, and the tight runs recorded in
       doc/failures.rst
   * - R48
     - An envelope near 300 kHz cannot recover from the strong bursts that
       the receiver must slice.
     - serious
     - The envelope pole is kept, 726 kHz or more at ss_cold with the
       detector's larger current. The chain model's amplifier state is held
       to a reach fitted on an overload deck of the block, so its tail after
       a clipped one follows the transistors', and the curve stays under
       1e-3 up to -15 dBm at every corner.
     - envelope_pole, strong_burst_errors, ber_to_top
   * - R49
     - Fewer, wider bank fingers would put gate poly into the tank unseen.
     - serious
     - The bank keeps its 5 um fingers.
     - the bank's layout script, unchanged
   * - R50
     - At a lower V_TH the baseline reset's offset skews the calibration
       window.
     - serious
     - The OTA's reset switches are minimum standard-threshold pfets without
       dummies, so baseband_offset is met (within 4.7 mV at 3 sigma), and the
       seeded landings draw it. The balun search takes each corner's window
       depths from the pilot's margin there (pilot_margin rows) and the
       comparator's and reset's 3-sigma bounds, 2.90 to 4.55 dB at tt and
       2.30 to 3.95 dB at ss_cold and ff_hot, and chose the same network.
     - baseband_offset and baseband_offset_budget at tt, cal_gain, make
       model-sweeps, pilot_margin_tt, pilot_margin_ss_cold and
       pilot_margin_ff_hot, tests/test_search.py (window_depths)
   * - R51
     - The rows that bound disturbances are written in millivolts from
       V_TH = 45.5 mV.
     - serious
     - Each gets a twin row over V_TH at the fraction that its limit had at
       45.5 mV. The model's e takes no drift term: in the listen bench's 93
       runs (30 samples and the nominal run at each corner, CI run on
       450c3b9) bb_out - vref at 1 s and at 30 s sits within 4 uV of the
       listening operating point's, which e takes, and its largest distance
       above that level from one high-pass time constant after the reset to
       30 s is 0.49 mV (ff_hot). No row holds the drift beyond the
       operating point. That bench starts with ct at its listening level. A
       scratch copy of its nominal decks (CI run on 95ab2e8) that holds ct
       from 0.5 to 30 us and ends the reset 256 clocks after the release, as
       the FSM does, then listens for 600 s, shows ct falling by 1.0, 4.3 and
       2.4 mV at tt, ss_cold and ff_hot, settled by about 10, 300 and 1 s,
       and bb_out - vref within 0.37 mV of the operating point's at tt and
       ss_cold from 1 ms on and at every corner from 10 s to 600 s; at ff_hot it
       falls to -9.5 mV 2.1 ms after the reset's end and rises to +2.0 mV at
       0.14 s (release_settling in signoff/pending).
     - code_step_fraction_1, 16, 31 and final, supply_excursion_fraction,
       listen_drift_fraction, dc_path_clip_fraction and
       dc_path_clip_fraction_short, at every corner
   * - R52
     - A larger comparator costs clock power and kick.
     - minor
     - The hold capacitors and the kick cancellation scale with the pair.
       The comparator draws 0.72 uW at tt against 0.30 uW. The replica at an
       eighth of the pair, the bias block's own branches at half their
       current and the OTA's pairs 8% lower bring listening power to 9.82 uW
       at tt, under the design's 10 uW, which an own row now holds.
     - comparator bench's power, listen_power and listen_power_aim,
       code_step and pattern at the new V_TH
   * - R53
     - Cf is 11.8 to 16 fF, so 0.1 fF of layout coupling onto sum or plus from
       a line that swings 1.8 V moves bb_out by about 11 mV.
     - serious
     - The OTA is split into leaf cells, so that Cf and Cf' can be drawn in
       identical surroundings, Cin and Cin' in one array and both sides'
       networks in one leaf. The OTA is not drawn yet.
     - Not covered yet. The coupling bench and its rows come with the drawn
       OTA.
   * - R54
     - Supply rejection was 4.60, 3.98 and 4.42 V/V at tt, ss_cold and ff_hot
       against 1.5 V/V, from quiet's capacitive share near 400 kHz and ct's
       path at ff_hot.
     - serious
     - A shelf of two of quiet's vdd units behind a res_high_po and a
       replica filter pole near 1 kHz gave 0.86, 1.14 and 1.31 V/V with a
       comparator of lower kick, but the strong burst at ff_hot then sliced
       two zeros as ones, because quiet follows det_ref's move under the
       clip. Not in the design, after four recorded attempts.
     - supply_rejection and supply_excursion at every corner, the row in
       signoff/pending
   * - R55
     - A filtered detector supply would turn a strong burst's current into a
       baseline error of about +41 mV.
     - serious
     - No filtered supply is added. The lever is the match of the shares
       (R54).
     - supply_rejection, and strong_burst_errors at ss_cold and ff_hot
   * - R56
     - At ff_hot ct follows ib_det with a 2.4 Hz pole and reaches bb_out at
       up to 4.2 V/V through det_out, whatever copy feeds ib_det.
     - serious
     - A feed of a quarter of the width held the path at 0.98 V/V but let ct
       sag 19 mV at ss_cold, so the feed keeps its width. A replica filter
       pole near 1 kHz carries ct's drift to the (+) side instead, at 1.27
       V/V, with the change of R54.
     - supply_rejection at ff_hot, its ib_det part
   * - R57
     - A duty-cycled receiver that resets its baseline at each window loses
       the preamble.
     - serious
     - Duty-cycled listening is not built. Its plan holds the baseline
       through the off time.
     - Not covered, because the mode is not built.
   * - R58
     - A correlator cannot state -46 dBm at the fixed V_TH.
     - serious
     - The correlator is not built. Its plan states its rates at the
       sensitivity level with the project's V_TH.
     - Not covered, because the correlator is not built.
   * - R59
     - A flat extraction of the OTA's 394 array units would multiply every RF
       step's cost.
     - serious
     - xpdiode, xrn and xpnd are four, four and one devices. xrp is eight
       units of 0.42/6 fed by a stack of eight nfets, xrep six units beside
       a path of five in series, and xndiode keeps its 10 units. Every unit
       keeps the 0.42 um width, because wide devices lose the units'
       narrow-width shift by an amount that moves with the corner.
     - The DC path's rows, listen_highpass and the replica pole on the new
       arrays
   * - R60
     - comparator_offset_budget and listen_offset_budget sat within a few
       percent of their bounds, and a fresh draw of 30 samples scatters by
       about 13%.
     - minor
     - The OTA's nfet pair is twice as wide, which gives -3.50 and +3.03 mV
       on the listening offset's 4.0 mV over CI's 30 samples, but 200 seeds
       give about 3.8 mV at 3 sigma. The OTA's pfet pair holds most of the
       spread, and at 1.7 times its area gave 3.27 mV over 200 seeds, but
       moved the pilot's margins, with which the balun search does not
       settle (R67). Neither pair change is in the design.
     - listen_offset_budget and comparator_offset_budget, with
       listen_offset_margin and comparator_offset_margin in signoff/pending
   * - R61
     - The OTA's benches break its loops at ports that a flat extraction
       removes.
     - minor
     - The OTA is five leaf cells listed in place of oxwake_ota: the core
       with tail_gate, both sides' input networks, the DC path's bias, the
       replica filter and the reset delay. benches/ota.sp and
       benches/dc_path.sp build their copies from the leaves.
     - ota_stability, ota_inner_margin and the dc_path rows on the leaves.
       The DC path is a cell of its own, placed twice in the input leaf
       and once by benches/dc_path.sp.
   * - R62
     - The quiet shelf failed code_step at ff_hot once, for a cause not
       known.
     - minor
     - The cause is quiet's charge from its short and the (+) side's switch,
       which moves onto the shelf's units after the sides' reset has opened.
     - code_step_1 and code_step_final, in the runs of R54's change
   * - R63
     - At ff_hot 1111 at -15 dBm left the first zero after it 34.3 mV above
       vref, over V_TH less e (31.8 mV), at reltol 1e-3 with abstol 1e-15,
       vntol 1e-10 and chgtol 1e-20. A run at reltol 1e-4 put the zeros at
       +4.7 to -0.4 mV against +16.5 to +11.9 mV at the bench's tolerances,
       so the residue is the solver's, and there it errs high.
     - serious (verification)
     - The strong-burst bench sends 1111 at -15 dBm (16 us of clip), then
       010 at -35 dBm, from the listening state at ss_cold and ff_hot. Its
       printed zero levels are upper bounds where a recorded run at reltol
       1e-4 shows that the bench errs high.
     - strong_burst_errors at ss_cold and ff_hot, and the recorded tight run
       at ff_hot (doc/failures.rst)
   * - R64
     - CI's time is spent before the front end is drawn. Clean-clone runs
       took 93.8 to 104.9 minutes on the developers' machine, and the drawn
       blocks and the strong burst at ff_hot would take CI past 120 minutes
       (about 650 CPU-minutes by estimate).
     - serious
     - CI's time is a budget, under 75 minutes on the developers' machine
       before drawing. Every transient is solved with KLU, the benches are
       listed longest first, code_step's method is chosen against tight runs
       (R65) and the calibration's share is cut (R69).
     - the README's table of each bench's CPU time at each corner, and CI's
       printed wall and CPU time
   * - R65
     - A tight run puts code_step_final at ff_hot 0.11 mV under its bound
       (9.072 mV against 9.19 mV), 0.37 mV above the bench's Gear run, and
       at tt trapezoidal steps with the edge pacer differed from the Gear
       run by up to 2.6 mV at code_step_1's counted decisions.
     - serious
     - Each code_step sequence was run against a tight run at ff_hot
       (trapezoidal, reltol 1e-4, abstol 1e-15, vntol 1e-10, the edge
       pacer), which put the final step at 9.072 mV, and runs with chgtol
       1e-20 under a 2 ns ceiling agree with it within 0.05 mV. Codes 1, 16
       and 31 take trapezoidal steps at reltol 1e-3, within 0.34 mV of it.
       The final step's band is 0.028 mV, a quarter of its 0.11 mV margin,
       and only Gear at reltol 1e-4 with abstol 1e-15, vntol 1e-10, chgtol
       1e-20 and a 2 ns ceiling holds it (0.008 mV), so that bench runs it
       at every corner. Both methods at the bench's old tolerances missed by
       0.35 mV, trapezoidal steps high and Gear low.
     - code_step_excursion, code_step_fraction and code_step_ones of
       code_step_1, 16, 31 and final at every corner, and the recorded tight
       runs
   * - R66
     - xcnr had 0.09 V across it at ss_cold, at the edge of saturation.
     - minor
     - xcnr is narrower, and keeps 0.125 V at ss_cold with the wider nfet
       pair. The ota bench prints every cascode's margin. With it the
       strong-burst bench's solver error after the clip grew from about 12
       to about 31 mV at ff_hot, against a run at reltol 1e-4.
     - ota_stability at ss_cold, the margins that the ota bench prints, and
       strong_burst_errors with strong_burst_tolerance in signoff/pending
   * - R67
     - A comparator pair large enough for 25% offset margin takes listening
       power over the design's 10 uW.
     - serious
     - Pairs of w = 10 and 12 gave -2.91/+2.85 and -2.49/+2.35 mV at ff_hot
       but 10.16 and 10.34 uW. A tail into a reservoir emptied at every
       precharge, with the pair at w = 12, gave -2.36/+2.33 mV, 9.53 uW and
       code_step_final 3.60 mV at ff_hot, but with it the pilot's margins and
       the balun search alternate between two networks, so the comparator
       keeps its pair and is not drawn yet. Its drawing in rows loaded the
       latch so that the reservoir no longer decides.
     - listen_power_aim, code_step at every corner and
       comparator_offset_budget, comparator_offset_margin in signoff/pending
   * - R68
     - benches/dc_path.sp sweeps sum to 0.3 V below vref under a clip, while
       -15 dBm takes it 0.46 V below at ss_cold and 0.41 V at ff_hot, and the
       strong burst's +12 mV solver residue at ff_hot (0.14 fC on Cf) would
       hide a path charge over dc_path_clip's 0.13 fC.
     - serious
     - benches/dc_path.sp sweeps sum as deep as -15 dBm puts it at every
       corner, with a margin, and the strong-burst bench prints sum's lowest
       level.
     - dc_path_clip_charge, dc_path_clip_charge_short, dc_path_clip_fraction
       and dc_path_clip_fraction_short over the deeper range
   * - R69
     - A calibration cut to what the code needs can drop an input of a
       binding row. The pattern's predicted plateau takes the open-bypass
       detector, and the closed-bypass set moves it by up to 0.58 dB at
       ss_cold, over half of pattern_agreement's 1 dB.
     - minor
     - The receiver benches' calibration keeps only the block simulations
       that the code's choice and the bench's predicted figures need. A test
       at every corner shows that the code and the predicted figures equal
       the model bench's.
     - pattern_agreement, model_agreement and that test
   * - R70
     - At reltol 1e-3 the solver's clip error grows by about 0.75 mV for each
       microsecond of clip at ff_hot, so 24 bits of 110 at -15 dBm (64 us of
       clip) sliced their last six zeros as ones. At reltol 1e-4 the
       circuit's own rise is about 0.07 mV/us, but a 64-bit packet could not
       run in CI.
     - serious
     - CI keeps short strong bursts at both corners, with their printed zero
       levels as bounds. Long strong packets at the top of the range are
       judged by the model's BER curve, and a make target runs a strong
       packet of at least 64 us of clip at ff_hot at reltol 1e-4 against the
       model.
     - strong_burst_errors at ss_cold and ff_hot and ber_to_top; the
       strong-packet target is built and not yet run in full
       (strong_packet in signoff/pending)
   * - R71
     - The pilot_margin rows held windows 0.1 dB wide and the balun search
       took its window depths from them, so a change that moved a margin by
       about 0.2 dB flipped the search between its 350 um and 380 um
       networks, and with them V_TH and the pilot.
     - serious
     - Every network is judged over the window depths that pilot margins
       within 0.3 dB of the model's margins give, and the committed network
       is kept unless another holds every binding limit over the whole band
       with less area and no worse tuning. The pilot_margin rows hold the
       band.
     - tests/test_search.py on the recorded loads of both networks (each
       kept from either network's margins), the pilot_margin rows, and the
       [[rebuilt]] check of ``make balun``
   * - R72
     - The model reads bb_out as its mean over a clock period, while the
       comparator decides at the rising edge.
     - serious
     - The front deck reads each level of bb_out over the 20 ns before the
       last rising edge of its period, and V_TH and the pilot were fixed
       again with it (39.2 mV, -42.9 dBm), with every pilot margin inside
       its row's band.
     - tests/test_front_levels.py on a kicked waveform, the model bench's
       pilot_margin, sensitivity and model_agreement rows, and
       pattern_agreement
   * - R73
     - The comparator is sized on 1 fF wire loads, and its kick cancellation
       rests on a width ratio.
     - serious
     - A tail into a 14.5 um reservoir, with the pair and its cancellation of
       one unit device and the compact drawing's loads, met its offset,
       power and decision budgets. The 50.1 degrees of listening-loop phase
       margin that set it aside came from breaking the loop at the
       amplifier's output; at the (-) input gate it keeps 110.5 degrees at
       ff_hot. It waits on its code steps, whose tight run after code 31 at
       ff_hot read 5.86 mV, and on a method within 0.5 mV of that run.
       Transmission gates before the hold capacitors kept the kick off
       bb_out (code_step_1 0.71 mV at ff_hot) but, with the hold node
       floating while the pair decides, met the offset budget only with hold
       capacitors that the OTA cannot drive; they are not in the design.
     - comparator_offset_margin and comparator_drawn in signoff/pending
   * - R74
     - The strong-burst bench's tolerances err about 30 mV high after the
       clip at ff_hot, so its errors row could fail on the solver alone.
     - serious
     - With the levels before the edges the bench sliced the first zero
       after the clip at ff_hot as a one at 39.46 mV, so ff_hot runs at
       reltol 1e-4, where CI put those zeros at 8.18 mV. A node-by-node
       comparison puts the error in the summing node's charge under the
       clip, not in a floating node.
     - strong_burst_errors, with strong_burst_tolerance in signoff/pending
   * - R75
     - code_step_final's 0.23 mV of margin forces the tight Gear run, which
       sets CI's length.
     - serious
     - On the preamplifier comparator the final step sits 6.4 mV under its
       fraction row at ff_hot, so its band is 0.5 mV, and the bench takes
       the codes' trapezoidal steps at reltol 1e-3: 0.368, 0.727 and 2.612
       mV at tt, ss_cold and ff_hot against 0.398, 0.727 and 3.017 mV under
       the Gear run, every counted decision within 0.42 mV, in 8.4 to 8.7
       minutes against 117 to 157 (scratch copies of the bench on 1d53f43).
     - code_step_final, and the tolerance studies in doc/failures.rst
   * - R76
     - The reference side's pfet cascode xcpr keeps 12 mV at ff_hot.
     - minor
     - Open.
     - cascode_margin_ff_hot in signoff/pending
   * - R77
     - A 0.3 dB band is narrower than the revision's own changes together.
     - serious
     - The reservoir comparator, the larger pfet pair and the reading
       before the edges moved ff_hot's margin from about 2.45 to 1.91 dB
       with the constants fixed again. The reading alone moved the margins
       to 3.357, 3.003 and 2.411 dB, inside every band, and ``make balun``
       kept its network.
     - the pilot_margin rows
   * - R78
     - The supply shelf and a strong-burst bench at reltol 1e-4 do not both
       fit CI.
     - serious
     - Open.
     - supply_rejection and strong_burst_tolerance in signoff/pending
   * - R79
     - The comparator cannot hold 0.45 uW on drawn loads.
     - serious
     - The reservoir comparator drew 0.565 uW at tt on the compact drawing's
       loads and decided 125 ns after the edge at ss_cold, but is set aside
       (R73).
     - comparator_offset_margin in signoff/pending
   * - R80
     - A kick within V_TH/8 does not keep the final step within V_TH/8.
     - serious
     - Open. On the reservoir comparator the tight run after code 31 at
       ff_hot read 5.86 mV against V_TH/8 of 4.91 mV. Behind transmission
       gates code_step_1 read 0.08 and 0.71 mV at tt and ff_hot with the
       former pair, and 0.65, 0.15 and 0.72 mV at tt, ss_cold and ff_hot
       with a pair of w = 12, but neither meets its offset budget on a load
       that the OTA drives.
     - code_step at every corner
   * - R81
     - A CPU clause tied to the longest bench fails once that bench is
       shortened.
     - minor
     - The spec group is held to 360 run-minutes on the developers' machine.
       It is not met: in the clean-clone CI run on aabf384, on a machine
       where every bench took about three times its time on 61aab3a, the
       spec group took 804.8 run-minutes and the whole run 153.5 minutes of
       wall time, with code_step_final on trapezoidal steps and the strong
       burst at ff_hot on slowed pacers.
     - ci_time in signoff/pending
   * - R82
     - The offset margins fall short of 25% under their budget rows.
     - minor
     - The reservoir comparator gave -2.73/+2.68 mV and the OTA's pfet pair
       at 1.5 times its area -2.90/+2.88 mV over 200 seeds at ff_hot. Both
       are set aside: with the former comparator the larger pair raised the
       final code step at ff_hot to 9.747 mV, over its fraction row, and the
       strong burst's zeros under the bench's tolerances to 46.8 mV.
     - comparator_offset_margin and listen_offset_margin in signoff/pending
   * - R83
     - The pattern judge's samples jump a whole clock when the measured
       delay crosses a clock phase, onto the next bit's transition.
     - serious
     - Each sample takes the clock edge nearest its time after the bit's
       delayed start, so both lie half a clock or more inside the bit at any
       delay, and the strong burst's printed levels read the same edges.
     - tests/test_measure.py at delays on both sides of a clock phase, the
       pattern and strong-burst benches
   * - R84
     - After a long strong packet at ff_hot the transistors' baseline climbs
       while the model's falls.
     - serious
     - Open.
     - strong_packet in signoff/pending
   * - R85
     - Every comparator whose gates hang on bb_out leaves a kick there, which
       the DC path rectifies and the solver gets wrong.
     - serious
     - A cascoded continuous-time preamplifier on bb_out and vth drives the
       StrongARM latch, with the hold capacitors and the kick cancellation
       removed, the preamplifier equalized after each decision, no capacitor
       on its tail and its cascodes biased by a follower on the tail. bb_out
       moves by -0.42 and +0.39 mV at the edges at ff_hot, by 0.16 mV at tt
       and by 0.07 mV at ss_cold, vth by 0.03 mV at most, and code_step_1
       reads 0.48 mV at ff_hot against 7.45 mV before.
     - A scratch copy of code_step_1 read on the simulator's time points
       (f754674), and code_step at every corner in CI
   * - R86
     - Hold gates trade the kick for offset.
     - serious
     - The preamplifier drives the latch's inputs while it decides, and the
       hold gates are not in the design.
     - comparator bench (comparator_offset_budget)
   * - R87
     - The final step's two tight methods disagree by more than its margin.
     - serious
     - Open. The final step's margin is now 6.4 mV at ff_hot, and its
       bench sits within 0.42 mV of the Gear run at every counted decision
       there, but the tight trapezoidal run has not been made on the design.
     - code_step_methods in signoff/pending
   * - R88
     - The strong burst at reltol 1e-4 sets CI's floor above its own budget.
     - serious
     - At ff_hot the bench keeps reltol 1e-4 with its step pacers at 0.464
       of their frequency, which put every zero after the clip 5.7 to 5.9
       mV above the full-pace run (+12.35 against +6.62 mV, 0 errors) in 92
       against 176 minutes, so its zeros there are upper bounds. Reltol
       1e-3 sliced two zeros as ones at +38.7 mV, and Gear at 1e-3, reltol
       3e-4 and chgtol 1e-20 took 97 to 118 minutes (scratch copies of the
       bench on 1d53f43). CI stays over its budget (ci_time).
     - strong_burst_tolerance and ci_time in signoff/pending
   * - R89
     - Scratch and tight runs ran without the kit's ngspice settings.
     - serious
     - Every project run reads spice/ngspice/.spiceinit, this review's runs
       among them.
     - tests/test_ngspice_init.py
   * - R90
     - No row judges the listening level with the clock running.
     - serious
     - Open. ``make listen-clocked`` ran 4,000 clocks at every corner under
       the codes' trapezoidal steps. The clocked level sat within 0.22 mV of
       the clock-stopped one at tt and ss_cold, and fell to -8.5 mV against
       -0.18 mV at ff_hot, which is over V_TH/16 and not yet a term of e.
     - clocked_listening_level in signoff/pending, tests/test_listen_clocked.py
   * - R91
     - An uncascoded preamplifier passes the latch's kick to bb_out through
       its own gate-drain capacitance.
     - serious
     - The pair is cascoded, and the cascodes' gate follows the tail through a
       pfet follower. With casc on a diode into the tail the kick at bb_out
       was -1.77/+2.14 mV at ff_hot, and with the follower it is -0.42/+0.39
       mV (doc/failures.rst, Kick through the preamplifier's tail).
     - the kick readings of R85
   * - R92
     - A sourced tail of the bias block's pfet units leaves no input pair that
       fits.
     - serious
     - The pair is nfet_01v8 on ib_cmp, two of the ibias diode's nfet units in
       series sunk by the bias block, drawn in its mirror row.
     - ib_cmp rows in signoff/bias.toml, comparator_power
   * - R93
     - With the strong burst on a bound the long burst sets CI's floor.
     - serious
     - The long burst is listed before code_step_final. The strong burst
       keeps reltol 1e-4 at ff_hot until its bound is shown (R88).
     - ci_time in signoff/pending
   * - R94
     - The tail's 80 nA is not a current of whole units.
     - minor
     - The tail is one pair of ibias units, about 49 nA.
     - ib_cmp rows in signoff/bias.toml
   * - R95
     - code_step's rule has no solution while the tight methods disagree by
       more than 1 mV.
     - minor
     - Open, with R87.
     - code_step_methods in signoff/pending
   * - R96
     - The preamplifier's gate capacitance straight on bb_out breaks the reset
       loop's phase margin.
     - serious
     - The 250 kohm isolation resistors stay. Behind each, the preamplifier
       with its tail capacitor put 282 fF at ff_hot and 314 fF at ss_cold
       against the former comparator's 297 and 335 fF (AC at 100 kHz), and in
       a deck that drives in_bb directly the design's seven shorter units put
       222 fF at ff_hot against that version's 263 fF. ota_stability holds
       at every corner.
     - ota bench (ota_stability, ota_inner_margin)
