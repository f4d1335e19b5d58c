Tuning down: return loss held at the calibrated code
====================================================

Analysis
--------

A binary bank whose gain maximum sits at code 16 cannot tune code 31 below
915 sqrt(16/31) = 657 MHz, 28% down, and the fixed capacitance of the
detector, the switches and the coil lowers that bound at every corner (about
24% at ff_hot). The first two attempts showed that return loss has to hold at
the code that the calibration actually lands on, and that holding it at a
fixed band of codes leaves almost no down-range. This attempt holds return loss
where the calibration lands and keeps whatever down-range remains.

Change
------

The balun search held return loss with 1 dB of margin at the code that the
calibration's window midpoint gives at each corner (codes within 1.5 dB of the
best) and ranked down-range after it.

Result
------

On the schematic bank the search chose a 1:2 transformer with 5 primary turns
and 300 um outer diameter, with 15.5%, 20.9% and 9.5% down at tt, ss_cold and
ff_hot (search model). The bank bench gave 9.0% at ff_hot and 20.5% at
ss_cold (schematic bank).

With the drawn bank the same rule chose a 1:4 transformer with 2 primary
turns, 8 um width and 380 um outer diameter, with 14.4%, 19.5% and 8.7% down
(search model, header of its balun netlist on 831120b). The bank bench gave
8.6% at ff_hot to 19.4% at ss_cold (extracted bank, signoff run on 831120b),
and the rf bench 12.9, 10.2 and 7.7 dB of return loss at codes 16, 13 and 19
(extracted core, same run), so return loss missed 10 dB at ff_hot, where the
calibration settled one code below the model's best.

The search in use keeps this rule and holds return loss at the lowest and the
highest code that any calibration window from 2.5 to 4.5 dB could settle on. It
chose a 1:3 transformer with 2 primary turns, 4 um width and 350 um outer
diameter, which meets return loss at every corner and gives 0.3% at ff_hot,
6.6% at tt and 12.2% at ss_cold (extracted bank, bank bench, signoff run on
59ae05a). The tuning_down row stays out of reach with this design.
