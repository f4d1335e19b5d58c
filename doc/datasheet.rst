Oxwake wake-up receiver
=======================

Oxwake is a 915 MHz wake-up receiver for SKY130. It listens all the time at
about 9 uW and turns an on-off-keyed 250 kb/s burst from a 50 ohm antenna
into sliced bits on ``data_out``. Its first gain stage is an integrated
centre-tapped balun, whose secondary is tuned by a 5-bit capacitor bank. At
start-up a calibration state machine sweeps the bank against a pilot carrier,
settles on the code that gives the most gain, and then gates its own clock.

Block diagram
-------------

::

   rf_in --50R--Cs--+--L1 ))|(( L2--+-- sec_p --+-- bank --+-- detector --- det_out --Cin-- (-)
                    Cp              ct         |  code    |   and replica -- det_ref --Cin'- (+)  OTA -- bb_out
                    |                +-- sec_n --+----------+                                       |
                   vss                                                           vth -- comparator -- data_out
   ibias -- bias, PTAT reference, vref, POR -- rst_n -- FSM (clock gated after done) -- code, bb_rst, ct_hold, cal_done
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
     - slicing threshold, vdd/2 + 41.2 mV
   * - data_out
     - output
     - sliced bit stream, one decision a clock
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
   * - Temperature
     - 0 to 70 C
   * - Clock
     - 1 MHz, 2 ns edges
   * - Bias current
     - 100 nA
   * - Data
     - on-off keyed, 250 kb/s (4 us a bit)
   * - Pilot
     - unmodulated 915 MHz carrier at -40.9 dBm from power-up until 11.0 ms

Start-up
--------

After power-up the POR holds the FSM in reset until every bias node has
settled, 424 to 436 us at the three corners (startup bench). The FSM then
runs the steps below. You must apply the pilot from power-up until 11.0 ms
and send data only after ``cal_done`` has risen.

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
2,048 clocks later, about 12.4 ms after power-up. The pilot therefore ends
inside the final step, and the last baseline reset is taken without it.

Results
-------

RESULTS_TABLE

Area
----

AREA_TABLE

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

   Bit error rate against input power at the calibrated code, with the
   threshold error at 3 sigma (model bench, chain model with noise from
   .noise).

.. figure:: datasheet_pattern.png

   Baseband and sliced data during the 8-bit pattern at -35 dBm at tt
   (extracted core, pattern bench).

.. figure:: layout_capbank.png

   Capacitor bank layout.

.. figure:: layout_detector.png

   Envelope detector layout.
