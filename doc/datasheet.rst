Oxwake wake-up receiver
=======================

Oxwake is a 915 MHz wake-up receiver for SKY130. It listens all the time at
about 10 uW (9.84 uW at tt, extracted core, in the run that the results name)
and turns an on-off-keyed 250 kb/s burst from a 50 ohm antenna
into sliced bits on ``data_out``. Its first gain stage is an integrated
centre-tapped balun, whose secondary is tuned by a 5-bit capacitor bank. At
start-up a calibration state machine sweeps the bank against a pilot carrier,
settles on the code that gives the most gain, and then gates its own clock.

Block diagram
-------------

::

   rf_in --50R--Cs--+--L1 ))|(( L2--+-- sec_p --+-- bank --+-- detector --- det_out --Cin-- (-)
                    Cp              ct         |  code    |   and replica -- det_ref --2 Hz--Cin'- (+)  OTA -- bb_out
                    |                +-- sec_n --+----------+                                       |
                   vss                                                           vth -- comparator -- data_out
   ibias -- bias, PTAT reference, ib_cmp, vref, POR -- rst_n -- FSM (clock gated after done) -- code, bb_rst, ct_hold, cal_done
   clk ---- comparator, FSM

The balun is a lumped transformer model outside the drawn core. The capacitor
bank and the envelope detector are drawn, and the OTA, the comparator and the
bias block are schematics. The FSM is synthesised and routed on
sky130_fd_sc_hd.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rf_in
     - input
     - single-ended RF port, 50 ohm, 902 to 928 MHz
   * - clk
     - input
     - 1 MHz clock for the comparator and the FSM
   * - ibias
     - input
     - 100 nA, sunk by the receiver
   * - vth
     - input
     - slicing threshold, vdd/2 + 39.0 mV
   * - data_out
     - output
     - sliced bit stream, one decision a clock (see Listening for the decisions that carry a bit)
   * - code[4:0]
     - output
     - tuning code, frozen after cal_done
   * - cal_done
     - output
     - asserted when the calibration has finished
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Supply ramp
     - 0 to vdd in 10 us, as the startup bench runs it (see Start-up)
   * - Temperature
     - 0 to 70 C
   * - Clock
     - 1 MHz, 2 ns edges
   * - Bias current
     - 100 nA
   * - Data
     - on-off keyed, 250 kb/s (4 us a bit)
   * - Pilot
     - unmodulated 915 MHz carrier at -43.0 dBm from power-up until 11.0 ms
   * - Input range
     - from the sensitivity to -15 dBm at the RF port. On transistors (extracted core) -15 dBm is shown with 0 errors at ss_cold and ff_hot for one burst, 1111 at -15 dBm (16 us of clip) then 010 at -35 dBm, at one clock phase, each bit starting 0.5 us before a clock edge as the strong-burst bench sends it, where the first zero after the clip is read 2.5 us after the clip ends. With each bit starting 0.3 us before a clock edge the same burst at ss_cold sliced 1111110, because bb_out fell through vth 1.7 to 1.8 us after the clip ended and the first zero after the clip still read one at its decision 2.3 us into the bit, with bb_out 23 mV under vth under the bench's tolerances and 28 mV at reltol 1e-4 (scratch copies of the strong-burst bench on 664c385). The bit after a burst that clips can therefore be lost at some clock phases. The model's bit error rate stays under 1e-3 over the whole range for 64-bit bursts at every corner, but its comparator decides from bb_out at each edge alone, so that rate leaves out the comparator's recovery. A strong packet of 64 us of clip at reltol 1e-4 (``make strong-packet``) has not been run

Start-up
--------

On a supply ramp from 0 to vdd in 10 us the POR holds the FSM in reset until
every bias node has settled, 442 to 453 us at the three corners (startup
bench, extracted core, run on 6f29090). The POR is a capacitor from vdd that a
1:10 copy of ``ibias`` drains, so it holds reset only while the supply rises
faster than the copy drains it. On a 100 us ramp it still released the FSM 387
to 396 us after the ramp ended. On ramps of about 1 ms and slower it fails. On
a 1 ms ramp it released the FSM 127 to 144 us before the ramp ended, at vdd of
1.41 V (ss_cold), 1.56 V (tt) and 1.70 V (ff_hot), before the supply had
reached its level. On a 3 ms ramp ``rst_n`` followed vdd from about 0.72 V on
at every corner and was never low while vdd was above 1 V, so the FSM is not
held in reset once its logic can run, and may start from whatever state it
powered up in.
These ramps ran on the whole receiver with the bench bias ramped with vdd
(extracted core and bias, scratch copies of the startup bench on 664c385).
Whether the calibration still lands on its code after the early release on a
1 ms ramp has not been run.

After the release the FSM runs the steps below. You must apply the pilot from
power-up until 11.0 ms and send data only after ``cal_done`` has risen.

.. list-table::
   :header-rows: 1

   * - Step
     - Clocks
     - code
     - bb_rst
     - ct_hold
   * - start
     - 256
     - 0
     - 1
     - 1
   * - park, each code k
     - 16
     - 0
     - 1
     - 1
   * - settle
     - 32
     - 0 for the first clock, then k
     - 0
     - 1
   * - count, 64 samples
     - 256
     - k
     - 0
     - 1
   * - final
     - 2,048
     - result
     - 1
     - 1, then 0 for the last 256
   * - done
     -
     - result
     - 0
     - 0

A code is above half count when more than 32 of its 64 samples are ones. The
result is the midpoint of the first and last codes above half count, a half
code rounded up, or the first code with the highest count if no code passes.
The sweep ends 9,984 clocks after reset is released and ``cal_done`` rises
2,048 clocks later, about 12.4 ms after power-up (12.83 ms in the model
bench with the POR at 800 us). The pilot therefore ends
inside the final step, and the last baseline reset is taken without it.

Listening
---------

After ``cal_done`` the receiver listens with no further reset. A DC path
across the OTA's feedback capacitor, a pfet on the summing node and an nfet on
``bb_out`` in series whose gates are held a fixed drive from vref by replicas
at a fixed current, holds ``bb_out`` at vref, and a copy of it ties the OTA's
(+) node to vref. It sets the baseband's high-pass corner, 150 to 165 Hz over
the corners with nominal devices, so a burst of 8 bits droops by about 2% and
a long stream of ones or zeros moves the baseline towards its mean. Each path
saturates near 1 pA in either direction, so an overload moves almost no
charge through it. A strong burst that clips the OTA pulls the summing node
below vref while ``bb_out`` rises above it, and both devices then keep their
fixed drive, so the path stays limited there too. The replica's output
reaches the (+) side through a 2 Hz filter, which ``bb_rst`` shorts during
the calibration, so the replica adds no noise in the band.

The comparator samples ``bb_out`` against ``vth`` at each rising clock edge.
A continuous-time preamplifier with a cascoded nfet pair takes both inputs
through 250 kohm and drives a StrongARM latch, and an SR latch holds the
decision on ``data_out`` until the next edge. Its tail current (about 49 nA)
comes from the bias block. The preamplifier's outputs are shorted from each
decision until the precharge, so each decision is built over the half clock
before its edge, and ``bb_out`` carries almost none of the latch's kick. The
cascodes' bias follows the tail, which shortens the preamplifier's recovery
after a burst that clips. After a supply ramp faster than about 100 us its
decisions are not valid for the first 40 to 80 us.

``data_out`` carries one decision a clock, but not every decision carries a
bit, because the decisions lag ``bb_out``. Read each bit at its decisions
nearest 2 and 3 us after its start plus the chain's delay (0.16 to 0.28 us at
-35 dBm), as the pattern bench reads it. The decisions early in a bit can still
read the bit before it. After a one at -35 dBm ``bb_out`` fell through ``vth``
0.7 to 1.1 us after the carrier ended, and the decision 1.3 us after the
carrier ended still read one at every corner, with ``bb_out`` 17 to 31 mV under
``vth``. The first decision of a one, 0.3 us into it, read zero with ``bb_out``
143 to 244 mV above ``vth``. These figures come from scratch copies of the
pattern bench on 664c385 with each bit starting 0.3 us before a clock edge
(extracted core and bias, schematic OTA and comparator). After a strong one the
decisions read one for longer, so the bit after a burst that clips can be lost
(see Input range).

The sensitivity is given for a wake-up burst of 64 bits from the listening
state, with no reset before it, as the receiver meets it long after
``cal_done``. A longer burst loses some of its margin, because the baseline
falls by about half the ones' duty times the step within the burst, and the
curve of sensitivity against burst length below shows by how much.

Results
-------

Every figure below comes from one sign-off run, ``.ci/run`` on a clean clone
of commit cd4d402 (``signoff run signoff/oxwake.toml``, with the drawn blocks'
own configurations). Its source is tagged extracted (the capacitor bank, the
detector and the bias block extracted from their layouts, the other blocks as
schematics),
schematic, or model (the real-number model of the chain, fed from block
simulations of the extracted core at the same corner). The corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, 0 C) and ff_hot (1.98 V, 70 C).

That run had the former comparator. With the preamplifier comparator V_TH is
39.0 mV (model). The comparator's offset is -2.75/+3.03 mV at 3 sigma of 30
samples at ff_hot and it draws 0.486 uW at tt (schematic). bb_out moves by at
most 0.42 mV at the clock edges, code_step reads 0.30 to 0.63 mV after codes
1, 16 and 31 and listen_uw is 9.64 uW (extracted core and bias, OTA and
comparator as schematics), and the sensitivity is -44.84, -44.59 and -43.45
dBm (model). Each comes from one ``signoff sim`` of its bench on commit
f754674, and the README's section With the preamplifier comparator lists
every figure of those runs.

.. list-table::
   :header-rows: 1
   :widths: 34 14 30 12 10

   * - Parameter
     - Limit
     - Figure
     - Source
     - Status
   * - Listening power, bench bias and FSM leakage included, 1.8 V, 27 C
     - at most 12 uW
     - 9.84 uW
     - extracted
     - met
   * - Return loss over 902 to 928 MHz at the calibrated code
     - at least 10 dB
     - 14.13 (tt), 10.26 (ss_cold), 11.01 dB (ff_hot)
     - extracted
     - met
   * - Gain from half the source EMF to the detector input at 915 MHz
     - at least 8 dB
     - 15.39 to 15.52 dB
     - extracted
     - met
   * - Bit errors, 8-bit pattern at -35 dBm from the listening state, each bit read at its decisions as Listening gives them
     - 0
     - 0 at every corner
     - extracted
     - met
   * - Calibrated code's gain under the best code's, coil at 0.9, 1.0 and 1.1
     - at most 1 dB
     - 0.10 dB at worst
     - model
     - met
   * - Sensitivity for a bit error rate of 1e-3 on 64-bit bursts from the listening state, threshold error at 3 sigma
     - at most -42 dBm
     - -44.81 (tt), -44.64 (ss_cold), -43.63 dBm (ff_hot)
     - model
     - met
   * - The same on 511 bits
     - (none)
     - -42.97 (tt), -42.75 (ss_cold), -41.78 dBm (ff_hot)
     - model
     - printed
   * - Highest bit error rate from the sensitivity level to -15 dBm
     - at most 1e-3
     - 7.1e-7 (tt), 8.2e-6 (ss_cold), 5.5e-8 (ff_hot)
     - model
     - met
   * - Baseband amplitude at -35 dBm, model against transistors, tt
     - at most 1.5 dB
     - 0.28 dB
     - model, extracted
     - met
   * - The same at every corner
     - at most 1 dB
     - 0.05 to 0.30 dB
     - model, extracted
     - met
   * - Listening drift over 30 s after a reset, clock stopped
     - at most 10 mV
     - 0.20 to 1.17 mV
     - extracted
     - met
   * - Listening offset, 3 sigma of 30 samples, tt
     - within 5 mV
     - -3.97 and +1.79 mV
     - schematic
     - met
   * - Baseband high-pass corner, nominal devices
     - 50 to 300 Hz
     - 155 (tt) to 164 Hz (ss_cold)
     - extracted
     - met
   * - The same, 3 sigma of 30 samples at ff_hot and ss_cold
     - 50 to 300 Hz
     - 108.7 to 240.5 Hz
     - schematic
     - met
   * - Charge through the DC path in an 8 us clip, sum down to 0.6 V below vref
     - at most 0.13 fC
     - 0.0075 to 0.0098 fC
     - schematic
     - met
   * - Secondary resonance at code 31 below 915 MHz
     - at least 30%
     - 6.3 to 17.4%
     - extracted
     - missed
   * - Secondary resonance at code 0 above 915 MHz
     - at least 30%
     - 56.7 to 67.4%
     - extracted
     - met
   * - OTA phase margin, listening and reset
     - at least 60 deg
     - 77.0 deg
     - schematic
     - met
   * - Power-up to reset release
     - at most 1000 us
     - 442 to 453 us
     - extracted
     - met
   * - Comparator offset, 3 sigma of 30 samples, tt
     - within 10 mV
     - -3.29 and +2.73 mV
     - schematic
     - met
   * - Baseband offset after a reset, 3 sigma of 30 samples, tt
     - within 5 mV
     - -3.28 and +2.67 mV
     - schematic
     - met
   * - Supply rejection at bb_out, 1 uHz to 10 MHz
     - at most 1.5 V/V
     - 4.24 to 4.68 V/V
     - extracted
     - missed
   * - FSM flow, violations and slack with a 5% derate
     - 0, at least 0 ns
     - 0, 16.95 ns setup, 0.225 ns hold
     - routed FSM
     - met

The pattern and strong-burst benches pace the simulator's steps for 30 ns at
every clock edge as well as on the carrier: with the carrier paced alone, the
pattern at ff_hot in the CI run on 0ec75dd (extracted core) sliced bb_out 44
mV under the threshold as a one after its last one, a decision that the
simulator resolved wrongly.

The calibration settled on codes 16, 13 and 21 at tt, ss_cold and ff_hot, and
the pilot sat 3.40, 3.02 and 2.47 dB above half count at the best code (model,
CI run on aabf384). The
model takes the detector as it listens, with the centre-tap bypass open, for
everything after ``cal_done``. The detector's pair carries 2 x 819 nA at tt.
At -42 dBm the baseband step is 131.0, 125.1 and 92.6 mV, and the noise at
bb_out is 6.45, 5.96 and 6.20 mV rms from 0.01 Hz to 100 MHz (.noise with no
aid), with the comparator's noise added as an estimate, because ngspice has no
periodic noise analysis. Nearly all of it is the detector pair and its load.
The sensitivity's threshold error is the root sum of squares of the
comparator's 3.5 mV bound at ff_hot, raised by 1.28 for its 30 samples, and of
the listening offset (the corner's rest level plus the spread that the 4.0 mV
bound at ff_hot leaves), 6.01 to 6.26 mV, applied with the worse sign. V_TH
clears the zeros of tt and the ones of ff_hot by the same 4.94 sigma at
-43 dBm, 1 dB below the row, and ff_hot's ones set the sensitivity, 1.63 dB
inside the row. The curve stays under 1e-3 up to -15 dBm at every corner, with
the detector's fall held at its peak past the fitted quartic's.
Listening power is 9.84 uW at tt, under the design's 10 uW. The missed rows
and their attempts are recorded in ``doc/failures.rst`` and listed in
``signoff/pending``.

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Source
   * - Coil and its two capacitors (1:3, 2 turns, 4 um, 380 um outer)
     - 146,304 um2
     - balun search, model
   * - Capacitor bank
     - 23,718 um2 (118.0 x 201.0 um)
     - layout
   * - Envelope detector and replica
     - 34,613 um2 (228.3 x 151.6 um)
     - layout
   * - Bias block, vref divider and power-on reset
     - 40,884 um2 (215.3 x 189.9 um)
     - layout
   * - Drawn blocks, bank, detector and bias
     - 99,215 um2
     - layout
   * - FSM with its clock gate (312 cells, 3,705 um2 of cells)
     - 8,016 um2 (89.5 um square)
     - routed by the stock flow

The OTA and the comparator are not drawn yet, so their area is not given.

Curves
------

The curves below were drawn by ``doc/plot_datasheet.py`` (``make
datasheet-plots``) from the output of the sign-off run that the results table
names.

.. figure:: datasheet_rf.png

   Balun gain and return loss against frequency at the calibrated code, at
   each corner (extracted core, rf bench).

.. figure:: datasheet_counts.png

   Ones counted at each code during the calibration at each corner (model
   bench, chain model).

.. figure:: datasheet_ber.png

   Bit error rate against input power at the calibrated code on 64-bit
   bursts from the listening state, with the threshold error at 3 sigma
   (model bench, chain model with noise from .noise).

.. figure:: datasheet_bursts.png

   Sensitivity for a bit error rate of 1e-3 against the length of the burst
   from the listening state (model bench, chain model).

.. figure:: datasheet_pattern.png

   Baseband and sliced data during the 8-bit pattern at -35 dBm at tt
   (extracted core, pattern bench).

.. figure:: layout_capbank.png

   Capacitor bank layout.

.. figure:: layout_detector.png

   Envelope detector layout.

.. figure:: layout_bias.png

   Bias block layout, with the mirrors' unit rows, the PTAT string, the
   interleaved vref strings and the POR capacitor.
