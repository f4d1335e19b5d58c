Tuning down: down-range ranked ahead of the neighbouring codes
==============================================================

Analysis
--------

The bank is binary and linear in capacitance, and the balun search places the
gain maximum at code 16, where the secondary resonates near 915 MHz. Code 31
then holds at most 31/16 of that capacitance, so its resonance cannot fall
below 915 sqrt(16/31) = 657 MHz, 28% down, even with no fixed capacitance on
the secondary. The detector's input, the switches and the coil's own
capacitance add to every code and shrink that ratio further, and at ff_hot the
MIM density is 11% lower, which leaves about 24%. The 30% of the
specification's row is out of reach for this bank before any other rule of the
search is applied. What the search can still choose is how much down-range it
keeps against return loss.

Change
------

The balun search held return loss only at each corner's best code and ranked
down-range ahead of the 12 dB return-loss budget at codes 15 and 17.

Result
------

The chosen point gave 21.5% down at tt, 26.5% at ss_cold and 15.8% at ff_hot
in the search's model, and 21.2% at tt on the bank bench (schematic bank,
before the bank was drawn). The rf bench then measured 6.6 dB of return loss at
ss_cold and 7.6 dB at ff_hot (schematic), against the binding 10 dB, because
the calibration settled one code below the best code, where return loss falls
by 4 to 6 dB. The row stayed missed and a binding row was lost, so the ranking
was dropped.
