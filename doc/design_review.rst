Design review findings
======================

The plan was reviewed before design work by working concrete cases through it.
Each finding below gives the failing case, its severity, the change that
answers it and the test or run that covers it. Figures in the failing cases are
the review's hand estimates, not simulations.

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
     - cal_gain row and the model bench's pilot margin (the real-number
       model is not built yet, see signoff/pending)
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
     - sensitivity row (model, not built yet) and comparator_offset row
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
     - ota bench (phase margin, gain, swing) and pattern_corners
   * - R8
     - Pseudo-resistor leakage at ff_hot moves a 50 Hz high-pass corner to
       1 to 2.5 kHz, so the pilot droops during a count.
     - serious
     - High-pass corner of at most 50 Hz at ff_hot, and the droop is part of
       the model.
     - ota bench's highpass_hz at every corner, the model's calibration at
       ff_hot (not built yet)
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
     - .noise run in the model bench (not built yet)
   * - R11
     - After the sweep the last baseline was taken at the code-0 park with the
       pilot on, so bb_out sits below rest when the pilot ends.
     - minor
     - A final step holds the result code with bb_rst high for 2,048 clocks
       and the FSM registers data_out on the falling clock edge.
     - fsm bench (timing of every output against the step table), the model
       crossing done (not built yet)
   * - R12
     - A fixed fallback to code 16 loses about 4 dB where no code passes.
     - minor
     - With no code above half count the FSM takes the code with the highest
       count, the lowest on a tie.
     - fsm bench cases "no code above half count" and "counts of exactly 32
       only"
