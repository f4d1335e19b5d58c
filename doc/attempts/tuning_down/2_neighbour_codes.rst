Tuning down: 10 dB held one code either side of mid-code
========================================================

Analysis
--------

With the gain maximum at code 16 a binary bank reaches at most 28% down at
code 31 (915 sqrt(16/31) = 657 MHz) before fixed capacitance, and about 24% at
ff_hot, where the MIM density is 11% lower. The first attempt showed that
down-range bought at the cost of return loss loses the binding return-loss row
as soon as the calibration lands one code off. This attempt asked whether a
point exists that keeps 10 dB at every code the calibration could settle on
and still gives down-range.

Change
------

The balun search held 10 dB of return loss at codes 15, 16 and 17 at every
corner and then ranked down-range.

Result
------

The chosen point had 1.1% down-range at ff_hot in the search's model, and still
missed 10 dB at the neighbouring codes, so no point of the search's grid meets
that budget. The row stayed missed, with a figure far below the first
attempt's.
