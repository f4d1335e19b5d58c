Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are schematic
simulations at tt unless stated otherwise.

Detector bias ratio
-------------------

A 1:5 ratio between the bias diode and each side of the pair gave 2 x 570 to
600 nA instead of 2 x 500 nA. The cause is drain-induced barrier lowering,
because det_out rests at 1.3 V while the diode sits at 0.47 V. The ratio was
changed to 1:4 at l = 0.4 um, which gives 2 x 494 nA.

Centre-tap feed set by leakage
------------------------------

A diode-connected nfet_01v8 feed at zero gate drive measured about 2e14 ohm,
which is its leakage floor, so ct would have been set by junction leakage
rather than by the bias diode. An nfet_01v8_lvt device replaced it (268 Gohm
at tt).

Centre-tap feed masked by gmin
------------------------------

The feed first measured about 1e12 ohm, which is ngspice's default gmin of
1e-12 S. The option had been written inside the control block as
``option gmin=...``, where it had no effect. Every deck now sets
``.option gmin=1e-15`` in the netlist.

Centre-tap capacitance read high
--------------------------------

The first reading of Cct was 30 pF, because the bench's gate-return resistors
put both 10 pF coupling capacitors in parallel at 1 kHz. The capacitance is now
read at 1 MHz and the feed's resistance from the real part at 1 mHz.

Loop state lost in ngspice control blocks
-----------------------------------------

Values kept as vectors in a control loop were lost whenever an analysis opened
a new plot, and ``$&vec[i]`` came back empty. Loop state is now kept in
``set`` variables.

Bank stand-in without bit weights
---------------------------------

A development stand-in of the bank built its bit weights with the
``mult`` parameter of cap_mim_m3_1, which only scales mismatch, so every bit
had the same capacitance. Weights are made with separate instances.

Slow load deck
--------------

A load deck with all 32 codes spent 50 s in set-up and operating point, which
grew faster than the circuit. Running the codes in batches of four gives the
same figures in 12 s a corner.

Skin branch counted twice
-------------------------

The transformer model's skin-effect inductor added to the winding at low
frequency, so Z22 read 7% above L2 at 100 MHz. It is now subtracted from the
main inductors, and the coupling factors are raised to keep the mutual
inductances.

Q scaling diverged
------------------

Scaling the coils to a Q of 10 diverged, because met5's sheet resistance gives
a raw Q near 1 at 915 MHz. The scaling now starts from the series-loss estimate
and iterates on 1/Q.

Tuning range and return loss of the balun search
------------------------------------------------

The secondary's own resonance must move at least 30% either side of 915 MHz
(tuning_down and tuning_up). A binary bank whose gain peak sits at code 16
reaches at most 915 sqrt(16/31) = 657 MHz at code 31 (28% down) before any
fixed capacitance, so tuning_down cannot be met with this architecture. Four
rankings of the search were tried. Figures are the search's model over the
simulated bank and detector load, and the bank bench where it was run.

1. Shortfall of return loss and gain first. The chosen point's gain peak at
   code 16 came from the coupling alone, and its secondary never reached the
   band (code 31 at 1054 MHz). Points whose bank cannot move the resonance
   through 915 MHz at every corner were then ranked behind all others, which
   chose a point with 7.1% down-range at tt and 0.4% at ff_hot.
2. Return loss held at each corner's best code, and down-range ranked ahead of
   the 12 dB budget at codes 15 and 17. Down-range 21.5% at tt, 26.5% at
   ss_cold and 15.8% at ff_hot (model), 21.2% at tt on the bank bench. The rf
   bench then measured 6.6 dB of return loss at ss_cold and 7.6 dB at ff_hot,
   because the calibration settled one code below the best code, where return
   loss falls by 4 to 6 dB.
3. Return loss of 10 dB held one code either side of code 16. The chosen point
   had 1.1% down-range at ff_hot and still missed 10 dB at the neighbouring
   codes, so no grid point meets that budget.
4. Return loss held with 1 dB of margin at the code that the calibration's
   window midpoint gives at each corner (codes within 1.5 dB of the best).
   The point was 1:4, 2 primary turns, 8 um width, 380 um, and the rf bench
   gave 12.9 and 10.2 dB at codes 16 and 13 at tt and ss_cold, but 7.7 dB at
   ff_hot, where the calibration settled on code 19 and the model's best code
   is 20 (extracted core, signoff run on 831120b).

The return loss one code away from the calibrated code is 7 to 9 dB at every
corner, so the return-loss row holds only while the calibration lands on the
code that the search expects. The design review's R4 budget of 12 dB at codes
15 to 17 is not met.

Calibrated code one off at ff_hot
---------------------------------

A pilot 3 dB above half count takes in the codes within about 3 dB of the best
voltage gain, not 1.5 dB, because the baseband is square-law in the voltage
gain. The transistor calibrations took in codes 2.8 to 3.8 dB down, depending
on the corner, and ff_hot's window edge sits so close to a code that the
result moved between codes 19 and 20 when the pilot moved by 0.2 dB (rf
bench, 8.2 and 12.9 dB of return loss). A window fixed at 3.0 dB and then at
3.5 dB, each with a spread of 0.5 dB, still predicted code 20 alone at
ff_hot, where the transistors settled on 19. The search now takes every window
from 2.5 to 4.5 dB in steps of 0.05 dB as one that the calibration could use,
and holds the return loss at the lowest and the highest code that these
windows give. It chose a 1:3 transformer with 2 primary turns, 4 um width and
350 um, whose window midpoints stay on one code at tt and ff_hot. The rf bench
gives 12.3, 13.6 and 11.7 dB at codes 16, 13 and 21 at tt, ss_cold and ff_hot
(extracted core, one run a corner outside signoff), for 15.2 to 15.3 dB of
gain. The down-range fell to 6.9% at tt and 0.6% at ff_hot (model), and V_TH
and the pilot were fixed again from the model (42.1 mV, -42.1 dBm).

OTA gain too low
----------------

Without cascodes the OTA's open-loop gain was 140, so the closed loop gave only
19. Output cascodes biased from long diodes on the pair sources were added and
Cf was trimmed 4% low for the finite loop gain.

bb_out pinned high
------------------

An nfet reset switch leaked 0.6 fA out of the summing node, more than the
pseudo-resistor carries, and held bb_out at the rail. The switches and
pseudo-resistors are pfets in a well tied to vref, so their junctions on the
summing node sit at zero bias.

Reset loop unstable
-------------------

At unity feedback in reset, Cin sits behind the detector's 500 kohm and no
longer loads the loop, which crossed at 32 MHz with a phase margin of -22
degrees. A second switch adds 0.5 pF on the summing node during reset only.

Operating point rails bb_out
----------------------------

The operating-point solver leaves bb_out at a rail, because the pseudo-resistor
conducts less than gmin at the cold corner (the calibration's first baseband
gain at ss_cold read 0.03 V/V). Transients start with bb_rst high, the OTA's AC
bench carries a 1e21 H inductor across Cf, and the calibration takes the
baseband gain from a current step after a reset, with a second run without the
step to remove the drift that follows the reset.

False comparator decisions
--------------------------

Trapezoidal integration steps across a clock edge flipped the SR latch. Decks
with the comparator use Gear integration, and equal inverters now sit between
the StrongARM outputs and a NOR latch.

Mirror current errors
---------------------

The narrow-width threshold shift made the 16:1 OTA tail mirror draw 2.28 uA
and a cascode-bias copy 286 nA. Both were resized from simulated values.

Pattern errors from comparator kickback
---------------------------------------

The first transistor run of the pattern at tt sliced 10111011 for 10110010
(2 errors), and each zero after a one stayed above the threshold. The
StrongARM's input pair kicked its gate charge onto bb_out at every clock edge.
bb_out is the OTA's high-impedance output, so it moved by up to 0.3 V, and the
summing node carried the disturbance through Cin onto det_out. Each comparator
input now sits behind 250 kohm with a 46 fF hold capacitor, the same on both
inputs, which cut the excursion at bb_out from -185..+343 mV to about
-66..+100 mV and leaves bb_out within 15 mV of its rest at each decision
(schematic, tt, no carrier). Larger hold capacitors gave less kick but cut the
OTA's closed-loop bandwidth to 0.3 to 0.5 MHz.

OTA bandwidth with the comparator's input network
-------------------------------------------------

With the comparator's input network on bb_out, the OTA's closed-loop bandwidth
fell from 2.4 MHz to 0.94 MHz at tt, under the 1 MHz budget. The OTA's tail
was doubled to 3.1 uA (W = 22), which gives 1.54 MHz at tt and 1.70 MHz at
ss_cold (schematic, benches/ota.sp) for about 2.9 uW more listening power.

Calibration constants fixed before the baseband changed
-------------------------------------------------------

V_TH and the pilot level were first fixed from the model with the first-cut
OTA and comparator (51.7 mV and -42.2 dBm). After the OTA's tail current and
the comparator's input network changed, that pilot stood further above half
count, the calibration window widened and its midpoint fell one code below the
best code at tt and ss_cold. The constants were fixed again from the current
blocks (45.1 mV and -41.9 dBm, model at ss_cold).

Baseband amplitude model
------------------------

The first model of the baseband took the small-signal OTA gain with a hard
clip at the OTA's static swing. At -35 dBm it predicted 545 mV at tt where the
transistors gave 414 mV, because the OTA compresses well before its static
swing. The calibration now measures the baseband's large-signal transfer with
a staircase of currents out of det_out and interpolates it.

OTA recovery check at ff_hot
----------------------------

The OTA bench quit when bb_out did not return under rest + 30 mV within 10 us
of its 30 mV overdrive at ff_hot, which left the phase margin unmeasured. The
recovery figure is now printed apart (recovered = 0 or 1) and the loop-gain
figures stand. In the whole receiver at ff_hot, a 50 nA pull on det_out for
4 us (about 22 mV, 270 mV at bb_out) returns to within 3 mV of the earlier
rest level 1 us after it ends (schematic, a scratch transient). The bench's
own miss at ff_hot is not explained yet.

Pattern errors at ff_hot
------------------------

The pattern slices 10110111 for 10110010 at ff_hot (3 errors, schematic,
signoff run), with 0 errors at tt and ss_cold. Just before each decision,
bb_out in the zeros that follow a one sits 40 to 84 mV above vref and rises
by 7 to 9 mV/us for several microseconds, so the later zeros slice above
V_TH (45.1 mV). In the same transient the summing node is still 6 to 7 mV
from vref 480 ns after each falling clock edge, and det_out moves by about
5 mV between decisions, while ct moves by less than 20 uV. At ff_hot the OTA
also compresses to 0.27 V at -35 dBm, against 0.40 V at tt. A 50 nA pull on
det_out without a carrier returns to its rest level within 1 us at the same
corner. The cause is not settled yet. The suspects are the comparator's kick
at the faster corner and the recovery of the OTA's cascode bias after it
compresses. This failure is open and listed in signoff/pending.

Code changes moved the centre tap
---------------------------------

The first transient of the calibration's own timing (code_step, code 15 to
0 to 16, schematic, tt) left bb_out 658 mV from vref at the count's decisions,
with 9 of 64 decisions sliced as ones and no carrier. The bank pulled each off
arm to vdd and each on arm to vss, so the code change carried about 2 pC onto
the secondary and ct. With the bypass closed, the bias diode's 100 nA
recharged ct at only 6.5 mV/us, so ct was still 120 mV low when the count
began, and the baseline reset was taken with the detector off. Every arm now
returns to vss through its own resistor and only the switch gate carries the
code, so a code change leaves no net charge once the arms have settled
(0.4 us at tt). ct moves at most 10 uV 4 us after code 0 to 16 or 31, and 8 uV
after a 10 mV supply step (extracted, bank bench, every corner). The cost is
headroom, because an off switch now conducts once its arm swings about one
threshold below vss. The bank's Q holds to 0.3 V peak on each secondary end and
falls at 0.5 V (schematic, 915 MHz transient, tt).

Bank ratio after extraction
---------------------------

The drawn bank adds about 95 fF at every code, about 6 fF of top-plate fringe
on each unit and the rest mostly the off switches' own source and drain metal.
C(31)/C(0) of the bank alone falls to 5.1, 5.5 and 4.6 at tt, ss_cold and
ff_hot (extracted, capbank bench), short of the budget of 6. With the
detector and the coil it is about 6.4 at tt (balun search load). Thinning the
switch metal saved only 8 fF and added series resistance, so it was left.

MIM units of the detector
-------------------------

LVS of the detector failed on its 35 um and 52 um MIM units, because the kit's
generator stops at 30 um. Cct is now six 30 um units (10.8 pF) and the replica
filter nine (16.2 pF, a pole at 5.0 kHz at tt, extracted).

Layout rule slips
-----------------

The first drawn bank broke capm.11 (3,060 errors) at a 9.0 um column pitch and
met1.2 at the switch gate bars, and the detector broke via.5a, m4.5ab and met1
spacing rules and the corners of its tap ring. Each was fixed in its script
(bank column pitch 9.6 um, 0.32 um metal squares at every via1, a MIM pitch of
31.85 um). LVS also read the bank's bias snakes as 296.85 um against 300 um,
because the bends lose 3.1 um, so the drawn segments are 33.68 um.

The first try at a tenth filter unit on vss cut the filter's metal3 sheet
between two units. It shorted vdd to vss through the unit's own bottom plate,
which reaches past the gap, and broke capm.11. The unit now stands on Cct's
sheet. Its top-plate route first ran 0.25 um above Cct's column bars and broke
m4.2, and it now runs 2.5 um above the bar.

Replica noise with flicker
--------------------------

The replica's noise at det_ref is 36 to 40% of the pair's own noise power at
det_out over 100 Hz to 100 MHz (extracted, detector bench), against a budget of
10%. Above 10 kHz it is 2 to 3%, so the 7.5 kHz filter works for white noise.
The pair's flicker noise dominates below about 70 kHz, and a quarter-size
replica of the same units carries four times its flicker noise per hertz.
Replicas of four times the area in a scratch deck broke the drift tracking
(17 to 50 mV between 0 and 70 C), so the unit replica was kept. The detector's
own noise at det_out is 0.45 mV rms over that band at tt, about twice the
sensitivity budget's 0.23 mV, which the model bench must carry. The replica
also draws 0.29 uA at ff_hot against a budget of 0.25 uA, because it follows
the PTAT bias with the pair.

Switch charge kicked the centre tap
-----------------------------------

With every arm at vss, code_step still left bb_out 53 to 59 mV below vref
through the count at codes 16 and 31 (extracted core, tt, no carrier). A
switch that turns on takes its channel charge from both of its arms and couples
its gate edge through the overlaps, so both arms of bit 4 jump by about 124 mV
for 0.4 us. The kick is common mode, so it reaches ct (25 mV), the detector
turns down by 330 mV at det_out, and the OTA clips at the very edge at which
the baseline reset ends. The clipped loop leaves its pseudo-resistors at a
large voltage, and the charge that they pass stays as a baseline error. Each
arm now carries a dummy switch of half the width with its source and drain on
the arm and its gate on the complementary drive, which returns the same charge.
In a trial at tt (schematic bank) the kick on ct fell to 0.19 mV and the
excursion at the count to 11 mV, most of which is the OTA's reset residue.

The dummies were first driven from the switch gate's own inverter input, so
the gate always trailed the dummy's gate by one inverter delay and ct still
spiked by 14 to 29 mV at every sizing tried. The gate's inverter is now fed by
an inverter of its own on the code line, so both gates are one stage from the
code and the spike is about 8 to 10 mV for 3 ns, with ct back within 0.33 mV
20 ns after the edge (extracted, every corner). The dummies load every off arm,
so code 0 rises from 112 to 268 fF (schematic, tt) and tuning_up falls from 95%
to 43 to 53% (extracted, bank bench).

Reference side forgot at the wrong rate
---------------------------------------

The OTA's (+) node was first given a pseudo-resistor of 26 times the feedback
string's width, so that it would forget at the loop's rate. Below the
high-pass corner the loop's gain from (+) to bb_out falls to one as well, so
the (+) node must see exactly the summing node's admittance, not a scaled
one. The scaled string gave 2.6 V/V from det_ref to bb_out at 0.01 Hz against
24 V/V from det_out, and its 10.92 um devices fell in another model bin and
broke the operating point at ss_cold. The (+) side is now a copy of the
feedback network, with Cf' returned to vss (benches/ota.sp: high-pass corners
of 7.6e-4 and 8.0e-4 Hz at tt on the two sides, schematic).

Reference reset residue
-----------------------

With one reset switch and a 1.6 um dummy on the (+) node against two switches
and a 1.6 um dummy on the summing node, the reset left bb_out 67 mV below vref
at tt and 121 mV at ff_hot, because charge on either node weighs the same at
bb_out. The (+) side now copies the second switch and its reset load, and both
dummies are 1.5 um. The residue with the clock stopped is +1.3, +4.9 and
-2.8 mV at tt, ff_hot and ss_cold (schematic, receiver without carrier).

Common-mode loop rang at 70 MHz
-------------------------------

The loop that the pfet tail closes through the reference-side drain had 8
degrees of phase margin at 78 MHz (ff_hot), which was the 70 MHz ringing seen
after each clock edge. 0.3 pF from that drain to vdd gives it 58.5 to 65.5
degrees at every corner (benches/ota.sp, inner_pm_deg, schematic).

Comparator kick at the clock edges
----------------------------------

The StrongARM's input pair forms its channel when the tail turns on and loses
it at precharge, so it took charge out of each input at every rising edge and
returned it at every falling one. bb_out moved by up to 160 mV at ff_hot, and
through the summing node and det_out it was still -27 mV off at the next
decision (-15 mV at tt). A device of the pair's size on each input, with its
source and drain on the buffered clock, forms its channel when the pair's
vanishes. The clock now moves bb_out by about 1 mV at the decisions at tt and
ff_hot (schematic, receiver without carrier) for 0.12 uW of clock power. With
this and the common-mode compensation, the pattern at ff_hot sliced 10110010
with no error and the zeros 0.5 to 5.3 mV above vref at the decisions
(extracted core, calibrated code 18, one run of the pattern deck).

OTA bench's own reference bounced
---------------------------------

The ota bench read a reset residue of -102 mV where the receiver read +3 mV,
because its vref came through 100 kohm with no filter capacitor and bounced at
the reset edge. Every copy in the bench now takes vref from the bias block and
its input from the detector.

Supply-step operating point
---------------------------

The first supply_step run reported 46 false ones and 178 mV at ss_cold without
any error. The operating point had failed at reltol=1e-4 and fallen back to a
transient one with the detector off. The deck now keeps the default reltol and
quits when det_out or bb_out sits away from its expected level after the
operating point.

Supply rejection
----------------

supply_step's AC gives 4.9 to 9.1 V/V from vdd or ib_det to bb_out against
1.5 V/V (schematic OTA, extracted core). Two attempts are recorded above (the
scaled pseudo-resistor, then the copied network). Three causes remain. Below
1 Hz the kit's pseudo-resistor string conducts about 1e-24 S end to end, less
than the diffusions on the summing node leak into the vref well, so the loop
has no DC feedback and each side's high-pass corner is set by leakage, and the
two corners differ by 6% in opposite directions at tt and ff_hot. ib_det moves
det_out and det_ref together with a large gain, so that difference gives about
9 V/V near 4 mHz at tt. Above 10 kHz det_ref follows vdd one to one, because
its filter capacitor is returned to vdd alone, while det_out follows at 0.9 and
falls further above 800 kHz, which gives up to 6 V/V and the 12 to 15 mV left
20 us after a 10 mV step.

A third attempt moved one and then two of the replica filter's nine MIM units
from vdd to vss in a copy of the extracted detector netlist (supply_step AC
alone, ff_hot). The worst gain over vdd fell from 6.3 to 5.0 and 4.1 V/V, at
500 to 630 kHz, where det_out has passed its own pole, while the gain over
ib_det stayed at 4.0 V/V near 0.4 Hz and the gain over vdd at 2.9 V/V at
1 uHz, both from the leakage floor. The same copy with one unit moved took
bb_out only 2.5 mV from rest 20 us after a 10 mV step at ff_hot, against
14.4 mV, and sliced no false one. The whole signoff run on a61b4aa had sliced
one at ff_hot, because V_TH had fallen to 42.1 mV and vref follows half the
step while vth is held. A unit cannot move from the filter's sheet to vss in
the drawn array, because MIM spacing to unrelated metal3 must be 1.34 um and
the units stand 1.85 um apart, so a tenth unit on vss now stands beside Cct
on Cct's sheet (layout/oxwake_detector.tcl, 32,599 um2). This leaves the row
missed at the leakage floor. What is left to try is a feedback element that
conducts more than the junction leakage at every corner.

Baseband offset
---------------

bb_out - vref after a baseline reset spread by 18.4 mV at 3 sigma over 30
samples at tt (schematic, baseband_offset, signoff run on 831120b), against
5 mV. The mismatch of the reset switches' charge between the two sides gave
6.0 mV sigma and the amplifier 1.6 mV. The (+) side's copied switches and the
trimmed dummies (Reference reset residue above) cancel the systematic charge
only. The attempts on the spread are recorded below, each at tt with the 30
samples of baseband_offset.

1. Reset switches and dummies halved to 0.75 and 0.8 um at the same length.
   Over the same samples the charge mismatch fell from 6.0 to 4.3 mV sigma
   and the offset to 13.2 mV at 3 sigma, with 90 degrees of phase margin in
   the reset loop (ota bench). Once the detector gained its tenth filter
   unit, the samples drawn for the OTA changed, and the signoff run on
   081357d gave 5.5 mV sigma and -16.4 and +18.1 mV at 3 sigma, so thirty
   samples set the 3-sigma figure only to within about a third.
2. Reset switches and dummies at the minimum width, 0.42 and 0.45 um. Over the
   samples of the run on 081357d the charge mismatch fell to 4.1 mV sigma and
   the offset to 13.8 mV at 3 sigma, with 96 degrees in the reset loop (ota
   bench, tt). The signoff run on c786acb gave the same figures and code_step
   within 4.8 mV at every corner. This is the design in use.
3. Both input pairs at twice the width and length, on top of attempt 1. The
   amplifier's offset halved to 0.86 mV sigma, but the charge mismatch stayed
   at 5.1 mV sigma (15.8 mV at 3 sigma), and the inner loop's phase margin
   fell to 25 degrees, so this was not kept.
4. Every switch and dummy on sum and plus as an nfet_01v8_lvt of 0.42 by
   0.15 um in the substrate. The injected charge fell to 0.62 mV sigma and
   the row gave -4.29 and +3.88 mV. At ff_hot the four nfet diffusions on
   each side drew 300 fA from the substrate (6 fA at tt), so each DC path
   carried 20 mV, and the listening offset spread by 2.51 mV sigma at
   ff_hot against 1.27 mV (listen bench, 30 samples). The reset load's
   capacitor, floating behind its off switch, also took the listening
   drift to 9.2 mV until a switch held it to vref. This was not kept.
5. The same nfets in an isolated p-well on vref (a scratch run, without a
   model of the p-well's junction to the deep n-well). The row gave -3.81
   and +4.49 mV, but the listening spread at ff_hot rose to 1.73 mV sigma,
   each sample's offset 1.2 to 1.5 times that of the same sample without
   the change. The diffusions at zero bias on vref conduct toward vref
   beside the DC path's 20 pS at 70 C and so raise the amplifier's noise
   gain at DC. This was not kept.
6. Every switch and dummy as a standard-threshold pfet_01v8 of 0.42 by 0.15
   um, which by the kit's mismatch coefficients leaves about a third of the
   low-threshold pfet's charge spread. The injected charge fell to 1.16 mV
   sigma and the row gave -6.00 and +4.86 mV.
7. The switches of attempt 6 without the dummies. The dummies' own charge
   had nearly tripled the variance, while the reference side's copied
   switches cancel the systematic charge. The injected charge is 0.69 mV
   sigma, the amplifier's share 1.24 mV sigma, and the row gives -3.79 and
   +4.67 mV (met). The on-resistance of about 290 kohm at ss_cold leaves the
   reset loop 70.8 degrees (ota bench), and code_step at code 16 gives a
   worst bb_out of -0.97 mV at tt, against -1.9 mV before. This is the
   design in use.

The amplifier's own offset, stored by the reset, now sets most of the
spread.

Pattern run over its time limit
-------------------------------

On the extracted core the pattern transient did not finish within the bench's
90 minutes at any corner in a whole signoff run on 831120b, so
pattern_typical, pattern_corners and model_agreement gave no value. The deck
then used Gear integration at reltol 1e-4 with an 80 ps step. Gear damps the
balun's high-Q tank at that step. Over the first 3 us of carrier at tt
(balun of the search before last, extracted core), bb_out settled at the
levels below.

=========================  ==========  ==========
Method, reltol, step       bb_out      Time
=========================  ==========  ==========
Gear, 1e-4, 80 ps          385.0 mV    342 s
Gear, 1e-4, 40 ps          387.2 mV    385 s
Gear, 1e-3, 40 ps          375.5 mV    290 s
Trapezoidal, 1e-4, 80 ps   396.6 mV    252 s
Trapezoidal, 1e-3, 40 ps   396.7 mV    266 s
Trapezoidal, 1e-3, 60 ps   394.3 mV    182 s
Trapezoidal, 1e-3, 80 ps   388.3 mV    141 s
Trapezoidal, 1e-3, 120 ps  351.7 mV    99 s
=========================  ==========  ==========

The two trapezoidal runs at 40 ps and at reltol 1e-4 agree to 0.1 mV, so
they are taken as converged. The pattern deck now uses trapezoidal steps at
reltol 1e-3 and 80 ps, 2% under that level, in 40% of the former time. The
comparator's latch, which once flipped under trapezoidal steps, sliced every
bit right in these runs. The other receiver decks keep Gear at reltol 1e-4,
because code_step moved from -10.8 to -13.5 mV under the pattern's setting.
One run a corner outside signoff, on the current balun, took about 20
minutes each with eight runs on eight cores and sliced 10110010 at every
corner.

Baseline taken in the clock's kick and the bank's transient
-----------------------------------------------------------

With the comparator's kick cancelled and the bank's switch charge cancelled,
code_step still left bb_out 10.8 mV below vref through the count at codes 1,
16 and 31 and 11.5 mV after the final step (tt, schematic OTA, extracted
core), against 11 mV. With the code step and the reset's end both moved
250 ns after the clock edge it gave +1.2 mV. The FSM ends the reset 5 ns
after a rising clock edge, while the comparator's kick is still on bb_out and
sum. The first fix delayed the reset's end alone by an RC of 0.44 us in the
OTA, which gave +13.3 mV at tt and +17.9 mV at ff_hot, and +12.2 and +17.6 mV
with a stronger driver after the RC. With the code held and the same delay
the run gave -1.9 mV, so the reset, opening 300 ns after the code step, took
the bank's transient on ct as the baseline. The FSM now steps
the code one clock after the reset ends, and the OTA's reset opens 240 to
380 ns after the edge through that delay. code_step at code 16 gives -1.9,
-5.6 and +0.3 mV at tt, ss_cold and ff_hot (one run a corner outside
signoff).

Pilot fixed from the quasi-static chain
---------------------------------------

The first calibration model took each code's baseband as the steady step that
its carrier gives against no carrier. The FSM takes its baseline at the code-0
park with the pilot on, so the real step is that of code k less that of code
0. In the real-number model the pilot of -42.1 dBm then sat only 1.7 dB above
half count at ss_cold's best code, where the rule asks for 3 dB, and the
window at ss_cold held codes 10 to 15 (model, extracted core). The constants
were fixed again from the real-number model with ``make constants``: V_TH is
41.2 mV and the pilot -40.9 dBm, which gives 3.0 dB at that code.

Calibrated code one below the best at ss_cold
---------------------------------------------

With the pilot fixed again, the window at ss_cold runs from code 8 to code 17,
and (first + last) >> 1 gives code 12. Return loss is 9.7 dB there against
13.6 dB at the best code 13 (band deck of the model bench, extracted core),
because the gain falls more slowly below the best code than above it and
return loss holds 10 dB at code 13 alone. Two balun searches were tried first
and dropped. Windows from 2.0 to 4.5 dB with the same rule chose a 1:3
transformer of 380 um, whose return loss at ss_cold's code 13 is 9.95 dB in
the band deck. The same windows with a midpoint rounded up chose a 1:4
transformer of 300 um with 8.8 dB at ff_hot (search model). The FSM now
rounds a half-code midpoint up, (first + last + 1) >> 1, with the balun kept,
which lands on codes 17, 13 and 21 at tt, ss_cold and ff_hot with 12.1, 13.6
and 11.7 dB (model). Note that the search still ranks the balun with the
rounded-down rule.

Soft limit fitted only inside the staircase
-------------------------------------------

The model's soft limit is fitted to the baseband's staircase into the
amplifier's limit. With a feedback capacitor three times too large the
staircase of up to 120 nA never reached the limit, and the fit stopped the
model bench, which a planted fault must not do. Two steps of 200 nA and 300 nA
were added. The fit is then within 21 mV over the whole staircase at tt
against 7.8 mV before, and the model's baseband at -35 dBm moved from 367 to
357 mV at code 17.

Sensitivity limited by the noise on the zeros
---------------------------------------------

Attempt 1, the design as built. bb_out carries 12.8 mV rms at tt from 10 Hz to
100 MHz (.noise of the listening receiver, extracted core), against the 5.8 mV
that the budget's 0.23 mV at det_out would give. Two thirds of that power is
flicker noise of the detector pair and of its replica (41% of the power), and
the replica's share is four times its 10% budget. With the threshold error of
12.8 mV at 3 sigma (the comparator's 10 mV and 8.0 mV of the (+) node's kT/C),
V_TH of 41.2 mV sits 2.2 sigma above the zeros, and the bit error rate of the
zeros alone is 1.3e-2 at any input level (model bench at tt). Without the
threshold error the floor would be 6e-4. In the sign-off run on bf54165 the floor
is 1.3e-2 at tt and 4.6e-2 at ff_hot, and ss_cold, with 9.9 mV of noise, reaches
1e-3 at -41.76 dBm and levels off at 5.4e-4.

Attempts 2 and 3 were run through the model bench at tt on copies of the
design with the detector simulated as a schematic, where the unchanged
schematic gives the same 12.8 mV and 1.3e-2.

- Attempt 2. The pair, its bias diode and the replica at four times the gate
  area (W 10 um, L 0.8 um, the same W/L) brought bb_out to 9.3 mV rms and the
  replica's share to 23%, and the floor to 1.1e-3, still above 1e-3.
- Attempt 3. The same devices with 0.3 pF more on bb_out gave 7.9 mV rms and a
  floor of 1.5e-4, and sensitivities of -42.4 dBm at tt and -42.5 dBm at
  ss_cold. At ff_hot the noise is 8.6 mV and the floor 2.7e-3, so the row
  is still missed there. The larger gates also moved ss_cold's calibrated
  code from 13 to 12.

A run with sixteen times the gate area (W 20 um, L 1.6 um) gave 7.8 mV rms and
-42.8 dBm at tt, with the best code moved to 10. Each of these needs the
detector drawn again and the balun searched again on its new input
capacitance, so none is in the design yet, and the row stays in
signoff/pending.

Detector fit unstable at ss_cold
--------------------------------

The first fit of the detector sweep was a sixth-order polynomial of det_out(v)
over plus and minus 60 mV. At ss_cold the pair leaves the square-law region
well inside that range, and two sweeps that differed by under 1 mV gave k2 of
16.6 and 5.7. The second, in the sign-off run on 3ffc2f4, left no code above
half count, so the calibration fell back to code 0 and return loss and gain
failed at ss_cold. The fit now averages a spline of the sweep over a carrier
cycle at 16 amplitudes up to 60 mV differential and fits k2 and k4 to those
falls, which gives 16.58 and 16.56 for the same two sweeps.

Bit errors counted with the better sign
---------------------------------------

The check that counts bit errors with noise in the model took the sign of the
threshold error from a function that already returned the worse of both signs,
so both signs scored alike and the count ran with the first, which helps the
ones. At the sensitivity of a trial design it counted 2 errors where the
estimate gave 20. Each sign is now scored on its own, and the count runs with
the worse.

Coil scaled in one copy only
----------------------------

signoff's netlist holds the coil twice, once as its own cell and once beside
the balun, and the coil scaling first insisted on a single copy, so every
coil-scale run of the model bench stopped. Every copy is now scaled.

Model testbenches without a reset edge
--------------------------------------

Both model testbenches started with rst_n already low, so the FSM's
asynchronous reset saw no edge, and its outputs stayed unknown until the first
clock edge 500 ns later. The chain took the unknown bb_rst as listening during
that time. rst_n now falls at 0.1 ns, as the POR pulls it low.

Baseline with no DC path
------------------------

The feedback string of three back-to-back diode-connected pfet_01v8 pairs
conducted about 1e-24 S at tt, far below the 1e-14 S that the diffusions on
sum leak, so the listening loop had no DC feedback and nothing held bb_out
after the last reset. With the clock stopped and no carrier, bb_out - vref
reached +104 mV at ff_hot within 5 s and -449 mV at tt within 300 s
(schematic). Every bench had started its bits within 1.5 us of a reset, and
the AC and .noise decks shorted Cf at DC with a 1e30 H inductor, which hid it.
The string was replaced by an nfet and a pfet in series whose gates are held a
fixed drive from vref by replicas at 100 times the width, each fed about
50 pA from ib_ota. The path conducts about 13 pS at every corner (dc_path
bench, schematic), which puts the high-pass corner at 93 to 161 Hz, and the
aids are gone from every deck.

DC path bias outside the kit's bins
-----------------------------------

The first divider from ib_ota was an nfet_01v8 at W = 1 um and L = 40 um,
which no model bin covers, and then W = 0.42 um and L = 20 um, whose bin
fails its parameter check at ss (Pclm negative). It is W = 0.5 um and
L = 20 um.

DC path saturating unevenly
---------------------------

With the same current in both replicas the path passed 1.3 pA one way and
0.6 pA the other at 0.55 V (dc_path bench, tt), because each device's current
rises with its drain voltage once it saturates, the pfet's more. The nfet
replica now carries 68 pA and the pfet's 48 pA, which gives 0.56 and 0.83 pA.

Listening offset of the amplifier
---------------------------------

Once the baseline was held by the DC path, the amplifier's own offset showed
at bb_out. The listening bb_out rested 1.8 mV below vref at tt, because the
reference side's drains sit on xr, below out, and with 30 mismatch samples
the 3-sigma band was -6.7 to +3.0 mV against 5 mV (listen bench, tt). xps was
widened by 5% to put the mean at -0.1 mV, which left the band at -4.9 to
+4.7 mV, and a new device elsewhere in the netlist moved the seeded draws
enough to take it to -5.04 mV. Both input pairs were then doubled in width,
which gives a sigma of 1.16 mV and a band of -3.6 to +3.3 mV. The rest level
still moves with the corner, -1.8 mV at ss_cold and +2.3 mV at ff_hot, because
the drains of the two sides differ at every corner.

Listening rest level over the corners
-------------------------------------

The listening bb_out rested 2.62 mV above vref at ff_hot, -0.13 mV at tt and
-1.83 mV at ss_cold (listen bench, schematic OTA, extracted core). A scratch copy
of the listen deck with the DC paths' currents probed showed that 2.30 mV of the 2.62 mV at ff_hot was
the amplifier's own offset, and the rest the two DC paths' leakage, which
nearly cancel. The reference pair's drains sat on xr, the pfet tail's gate,
which moves from 0.56 V at ss_cold to 1.11 V at ff_hot, while the output
pair's drains are held by cascodes near vref. The nfet pairs' drain voltages
then differed by 0.44 V at ff_hot and the pfet pairs' by 0.73 V at ss_cold,
and the 5% wider xps that centred tt could not centre the other corners.

Cascodes on the reference drains, on the output cascodes' gates, put the
pairs' drains within 0.1 V of each other at every corner. At L = 0.5 the
pfet cascode took the inner margin to 43.0 degrees at ff_hot, so it is
drawn at L = 0.35, and the common-mode compensation grew from 0.3 to 0.4
pF. xps is now 1% wider than xpr (21.2 against 21 um). The table gives the
listen bench's results with the reset switches of Baseband offset below
(signoff sim, 30 samples, schematic OTA, extracted core).

=========  ===========  ==========  ===========  ==================
Corner     Rest before  Rest after  Sigma after  3-sigma band
=========  ===========  ==========  ===========  ==================
ff_hot     +2.62 mV     -0.03 mV    1.30 mV      -3.87 to +3.93 mV
tt         -0.13 mV     -0.86 mV    1.10 mV      -4.15 to +2.47 mV
ss_cold    -1.83 mV     -0.97 mV    1.10 mV      -4.26 to +2.36 mV
=========  ===========  ==========  ===========  ==================

At ff_hot the spread was 1.34 mV sigma before the change. The inner margin
is 50.1 degrees at ff_hot (51.2 before) and the outer margin at least 70.8
degrees, in the reset loop at ss_cold (ota bench). The pfet pair carries
about three quarters of the offset's variance by the kit's mismatch
coefficients, but a pfet pair of
L = 3 cut the inner margin to 36 degrees at ff_hot. With the pair's well on
vdd as well it gave 45.1 degrees, and 49.2 degrees with 0.5 pF of
compensation, for a spread of 1.16 mV sigma at ff_hot and a closed-loop
gain that rose from 24.5 to 25.7, so the pair keeps its size.

Middle node of the DC path
--------------------------

The node between the DC path's two devices has under 1 fF of its own between
two picoamp devices. A reset edge coupled through the overlaps threw it far
enough that one mismatch sample at ff_hot stopped on 'Timestep too small'
(listen bench). An 8 fF capacitor to vss holds it.

Replica noise at bb_out
-----------------------

With the noise counted from 0.01 Hz and no aid, bb_out carried 13.1 mV rms at
ff_hot, and 37% of that power was the replica's, whose flicker passes its
5 kHz filter (.noise of the listening receiver, extracted core). det_ref is
now taken to Cin' through a pfet pseudo-resistor of about 60 pS onto 4.8 pF,
a pole near 2 Hz, with the capacitance split between vdd and vss so that the
filtered node follows a supply move as det_out does. It is shorted while
bb_rst is high, so it settles at power-up and during the calibration, and it
opens with bb_rst, before the delayed reset of the two sides ends. The
replica's share fell to 0.03%, and bb_out's noise to 10.4 mV at ff_hot.

Filtered reference off the supply
---------------------------------

The first split of the filter capacitance assumed that Cin' loads the node as
a capacitor to ground, but the (+) node floats, so the filtered node followed
vdd at 0.945 against det_out's 0.891 at 1 kHz (tt). A 10 mV supply step then
held bb_out 15.2 mV off its rest 20 us later against the 15 mV row
(supply_step, tt). The capacitor to vss was enlarged to 15.5 um square,
which gives 0.891 at tt. det_out's own ratio moves with the corner (0.915 at
ss_cold, 0.882 at ff_hot), so about 0.5 V/V of mid-band supply gain remains
there.

Sensitivity with the noise counted from 0.01 Hz
-----------------------------------------------

Once the DC path held the baseline, the model's .noise ran with no aid from
0.01 Hz, a hundred times below the high-pass corner, and the threshold error
took the listening offset. At -42 dBm the step was 84.8, 82.3 and 68.6 mV at
tt, ss_cold and ff_hot, the noise 12.2, 9.5 and 13.1 mV rms, and the threshold
error 11.2 mV, which gave -40.12, -40.58 and -38.67 dBm (model bench, extracted
core, before the replica filter). ff_hot has both the smallest step and the
most noise, so one threshold must clear its zeros and its ones, which needs
about 7.5 mV of noise there. The attempts below were run through the model
bench outside signoff on copies of the design.

- Attempt 1, in the design. The replica filter (its own note above) took the
  replica's share from 37% to 0.03% and the noise at ff_hot to 10.4 mV, and
  the sensitivity at ff_hot to -39.16 dBm with V_TH at 41.2 mV.
- Attempt 2, in the design. `make constants` fixed V_TH again from the three
  corners. No threshold clears both the zeros and the ones at -42 dBm (at best
  2.21 sigma), so V_TH is 45.9 mV, which keeps ff_hot's zeros 3.29 sigma
  clear, and the pilot is -40.3 dBm. This gives -40.27, -40.53 and -38.75 dBm,
  because the ones at ff_hot are judged on their third decision, before the
  baseband has settled on its plateau.
- Attempt 3, not in the design. 0.58 pF more on bb_out, to cut the noise
  bandwidth, took ff_hot's noise from 13.1 to 11.1 mV without the replica
  filter, but also the step to 67.5 mV, and gave -38.88 dBm with a floor of
  7.8e-4 at -30 dBm from the slower settling.

94% of what is left at ff_hot is the detector pair and its load. The pair's
gate area needs the detector drawn again and the balun searched again on its
input capacitance. The balun's gain would double in dB at bb_out, but the
search's grid reaches at most 16.2 dB at tt against today's 15.3 dB, with
less return loss at the neighbouring codes. The row stays in signoff/pending.

Supply rejection with the DC path
---------------------------------

The DC path took the rejection's low-frequency part away (0.50 V/V at 1 uHz
against 10.4 V/V near 0.4 Hz before), and what is left is the old peak above
100 kHz, where det_out rolls off through R_L and Cin while det_ref follows
vdd through its capacitors: 4.8 V/V at tt before the replica filter, and 5.1,
4.3 and 5.2 V/V at tt, ss_cold and ff_hot after it (supply_step). With the filter,
ib_det also reaches bb_out at up to 2.1 V/V at ff_hot, where the centre-tap
feed is fast enough that ct follows ib_det above the filter's 2 Hz. The row
stays in signoff/pending.

CI time
-------

The benches no longer stop on a wall-clock limit of their own, and each
code_step sequence is a bench with one ngspice, so no run starts more threads
than signoff gives it. The model bench keeps only what its rows need and
leaves the seeded calibrations and the counted errors to ``make
model-sweeps``. A clean-clone ``.ci/run`` of 78a50fb on the 8-core machine,
with nothing else running, still took 71 minutes of wall time and 470
CPU-minutes, 56 minutes of it in the receiver's spec stage, against the 30
minutes aimed at. The pattern transient (about 25 minutes a corner), the four
code_step sequences (each about 6 to 10 minutes with its calibration), the
start-up transient and the two supply steps together fill the 8 cores for
most of the stage. Shorter runs of those benches would judge less than their
rows ask, so none was cut.

Model above the transistors at ss_cold
--------------------------------------

With the pattern started from the listening state, model and transistors
agree within 0.02 dB at tt and 0.38 dB at ff_hot on the baseband step at
-35 dBm, but at ss_cold the model gives 389 mV against 336 mV, 1.27 dB, over
the 1 dB of the own row (pattern bench, extracted core, CI run on 78a50fb). It
was 1.48 dB before the DC path. The OTA swings 0.55 V at ss_cold, so its limit
does not set it, and no cause was found. The row stays in signoff/pending.

Model above the transistors at ss_cold, cause found
---------------------------------------------------

The chain model took the detector's conversion from a deck with the
centre-tap bypass closed, as during the sweep, and used it for the bits after
done too, where the bypass is open and ct rests on its feed. Opening the
bypass lowers ct by 1.6, 7.5 and 3.8 mV and the conversion by 0.25, 1.34 and
0.49 dB at tt, ss_cold and ff_hot (model bench, extracted core), which is the
1.27 dB of ss_cold. The model now measures the detector in both states, takes
the closed one for the calibration's counts and the open one for everything
after done. The loss is carried in the model, not removed in the design. A
centre-tap feed whose level at zero drive matched the bias diode's would
remove it.

Listening detector sweep scattered by the floating centre tap
-------------------------------------------------------------

The first DC sweep of the detector with the bypass open drove the gates about
v(ct) on the bench's own feed. ct then sits on 268 Gohm and the DC solution
converges it to a few microvolts only, so det_out scattered by 20 to 40 uV
from point to point, the sweep's asymmetry reached 42 uV against 0.00 uV with
the bypass closed, and the fit gave k4 = -30.7 /V^3 against +38.3 closed
(model, extracted core, tt). Tighter abstol and vntol did not help, and
reltol 1e-6 took 117 s and still left a broken point. The gates now follow a
fixed source at the listening receiver's own ct, taken from the small-signal
deck's operating point, which keeps the sweep symmetric within 0.01 uV (k2
15.67, k4 40.0 at tt). The receiver's ct is also the better level, because
the coil joins it to the bank's junctions: at ss_cold it is 0.34 mV from the
bench's.

Floating nodes drift with the default absolute tolerance
--------------------------------------------------------

With abstol at the kit's default of 1 pA, a transient let ct (268 Gohm, 10.8
pF) and with it bb_out climb under a carrier. The long-burst bench at tt
(code 17, 32 us at -42 dBm from the listening operating point, trapezoidal,
reltol 1e-3, a fixed 80 ps step, extracted core, plain deck) saw ct climb by
4.84 uV/us and the zeros stay at +38.8 mV, 0.86 V_TH, from 3 to 20 us after
the carrier, against 0.25 V_TH for the bench's own row. Short runs at ss_cold
(code 13, 4 us of carrier) showed that abstol alone sets it: ct moved by 6.5
uV/us at 1 pA, 0.03 uV/us at 1e-13 A and 0.018 uV/us at 1e-15 A, against the
0.12 uV/us that ct held by a source predicts, while vntol 1e-10 and chgtol
1e-20 with the default abstol gave 0.08 uV/us in 1.9 times the time. Every
transient through ct, sum or plus now sets abstol 1e-13, for about 4% more
Newton iterations.

At tt a first check disagreed: a free ct at a 45 ps pace climbed 0.71 uV/us,
while a held ct at an 80 ps ceiling drew 2.86 pA, which points to -0.27
uV/us, and the held current was still settling. The two runs were paced
differently, and the held source carries the tank's common-mode current of
some nA at the carrier, which reltol 1e-3 over abstol 1e-13 does not resolve
to a picoamp: over 8 us of -42 dBm (code 17, the long-burst bench's 60 ps
pace in both) the held current's mean moved between 6.9 and 13.3 pA from
window to window at 1e-13 A. Held at abstol 1e-14, it is steady and predicts
0.09 and 0.23 uV/us over 2.2 to 5.2 and 5.2 to 8.2 us, against 0.34 and 0.32
uV/us for a free ct at 1e-13 A and 0.11 and 0.08 uV/us at 1e-14 A. At ff_hot
(code 21) a ct held at abstol 1e-15, vntol 1e-10 and chgtol 1e-20 predicts
0.12 and 0.20 uV/us, against 0.12 and 0.16 uV/us free at 1e-13 A and 0.03
uV/us free at the held run's tolerances (scratch decks, extracted core); the
held mean still moves by about 2 pA from window to window there, 0.2
uV/us. abstol 1e-13 therefore keeps a free ct within 0.25
uV/us of a resolved held run at tt, 0.04 uV/us at ff_hot and 0.09 uV/us at
ss_cold, inside the 0.5 uV/us that the tolerances were chosen for, and the
transient decks keep it.

Tank amplitude set by the step
------------------------------

A trapezoidal step h makes the tank respond as if driven (wh)^2/12 above the
carrier. Against the AC's 14.39 mV at ss_cold the secondary carried 14.34,
14.30, 14.11 and 13.21 mV at 51, 60, 80 and 117 ps, and at tt, where the
calibrated tank sits off its peak, 60 ps cost 1.64% (plain decks, extracted
core, -42 dBm). The tank's own truncation error would allow 135 ps and 13.7%
of loss. A fixed 45 ps ceiling would hold the carrier-off half of a pattern to
the same step, so three idle 1 pF capacitors driven at 2.87 GHz while the
carrier is on (the step pacer, isolated from the receiver) ask for about 45
ps then and nothing while it is off. The secondary is then 0.74% under the AC
at tt and 0.91% at ff_hot. The pattern at tt took 360,678 accepted and 38,438
rejected points in 2437 s on a loaded machine, about 0.9 times the old fixed
80 ps.

DC path under a clip
--------------------

A strong burst clips the OTA, and the loop opens. sum then falls below vref
while bb_out rises above it. With the nfet on sum and the pfet on bb_out, the
device on sum took sum's fall as extra drive, and a copy of the path passed
1.5 nA at tt with sum 0.22 V below vref and bb_out 0.38 V above it. The pfet
now sits on sum and the nfet on bb_out, so under a clip both have their
sources on the middle node, which stays near vref at the fixed drive. The
path passes 0.80, 0.83 and 1.02 pA at worst over the clip's range at tt,
ff_hot and ss_cold, and moves 0.0069 to 0.0090 fC in an 8 us clip (dc_path,
schematic OTA).

Drives referenced to bb_out, abandoned
--------------------------------------

Three ways of holding the DC path limited by drives taken from bb_out failed
in scratch runs of the dc_path and listen decks (schematic OTA). With the lvt
pfet's well on vdd, its body effect raised the current to 180 to 600 pA while
bb_out was clipped. With the well on bb_out, the lvt replica's drive at
ff_hot fell to 0.1 mV and the path passed 86 pA. Coupling the nfet's gate to
sum pushed the replicas' restoring current into sum, and the listening drift
reached 68 mV at ff_hot with the gain at 20.2. Holding the nfet's gate to
vref instead trapped charge on the middle node, 3.5 fC still owed to sum 2 us
after an 8 us clip at tt.

High-pass corner over mismatch
------------------------------

The DC path's single w 0.42 l 4 devices spread f_hp to about 350 Hz at 3
sigma at ff_hot, over the 300 Hz of the own row. Four times the gate area in
the path alone still left ss_cold at 42.6 Hz at 3 sigma, because the gate
drives' mirrors carry the same mismatch. Mirrors of 2 x 2 series-parallel
units put 2 of 30 samples near 260 Hz at both corners. With the path and the
mirrors as two parallel w 0.42 l 8 devices each (four times the area, the
same W/L), f_hp is 86.5 to 237.3 Hz at ff_hot and 59.8 to 250.1 Hz at
ss_cold at 3 sigma of 30 samples (listen deck, schematic OTA).

Reset switch leak under a clip
------------------------------

The feedback side's reset switch sat in the vref well. When a -20 dBm burst
clipped the OTA 0.68 V above vref at ss_cold, its diffusion on bb_out
forward-biased into the well, and the switch passed 294 pA into sum (DC check
of the switch alone). The strong-burst bench then gave 2 errors, with the
zeros 305 mV low after the strong bits. In a well on bb_out the switch passes
1.1 pA, and the bench slices every bit right, the zeros 53 to 58 mV low after
the strong bits (strong_burst, ss_cold, schematic OTA, extracted core). The
remaining fall means that about 0.8 fC still reaches sum by another route
during the clip, which the dc_path bench, holding the path alone, does not see.

Comparator decisions with only the carrier paced
------------------------------------------------

With the step pacer on the carrier alone and a 10 ns ceiling elsewhere, the
pattern at ff_hot counted 1 error: at 34.5 and 36.5 us, after the pattern's
last one, the comparator sliced bb_out 44 mV under vth as a one, where bb_out
and vth were the same as at the edges before and after, which it sliced
right (pattern bench, extracted core, CI run on 0ec75dd). The comparator's
internal nodes hold charges under the default chgtol of 1e-14 C, so their
truncation error hardly limits the step after a clock edge. A 21 us run of
1100 at ff_hot sliced every decision right with and without a fix, so the
fault did not show in a short run. The pattern and strong-burst transients
now also pace the steps for 30 ns at every rising and falling clock edge,
which adds about 9% of time points (that short run, 197,527 against 180,414
accepted points). With it the pattern at ff_hot sliced every decision right
(signoff sim of the pattern bench on 571841e).

High-pass corner over mismatch in signoff's samples
---------------------------------------------------

With the DC path and its gate-drive mirrors at four times the gate area, a
sampler outside signoff put f_hp at 59.8 to 250.1 Hz at ss_cold at 3 sigma of
30 samples, but signoff's own 30 samples gave 27.6 to 310.1 Hz there (84 to
317 Hz, sigma 47 Hz, signoff sim of the listen bench), and 73.6 to 263.5 Hz
at ff_hot (from the samples' logs of the CI run on 0ec75dd).

Cause: the kit's mismatch divides each threshold's spread by the square root
of w, l and mult, and the netlist gave the multi-unit devices m alone. The
replicas of 100 units, the dividers' diodes of 147, 7 and 10 units and the
replica filter's 30-unit copy were each sampled with the spread of one unit,
and the pfet replica, a low-threshold device of w 0.42 l 4, has the largest
spread of the kit's devices there. A scratch run at tt shows it: the log of
an m = 100 nfet's current spread by 0.105 over 12 seeds, as one unit's did,
and by 0.0106 with mult = 100 beside m. Those devices now carry mult beside
m, which changes nothing in a run without mismatch. signoff sim of the
listen bench with 30 samples then gave 102.8 to 233.8 Hz at ss_cold, 117.0
to 219.5 Hz at ff_hot and 100.9 to 211.8 Hz at tt at 3 sigma, and the row
left signoff/pending. listen_offset at tt (-3.60 and +3.32 mV) and
baseband_offset at tt (-8.52 and +11.33 mV) hardly moved, because neither
depends on those devices.

CI time with the long transients
--------------------------------

A clean-clone ``.ci/run`` of 0ec75dd on the 8-core machine took 96 minutes
in the receiver's spec stage alone (5784 s), against 56 minutes on 78a50fb.
signoff starts the benches in the order of their rows, and the long-burst
transient (about 55 minutes) started 42 minutes into the stage, behind the
code_step sequences, with the strong burst (about 42 minutes) after it. Their
rows now come first among the own rows, so both start once the locked rows'
benches have their slots, about 25 minutes into the stage. That should bring
the stage near 80 minutes and the whole run under 100, which no whole run has
shown yet. The landing's CI of 1ad4e43 then passed in 5901 s, under 100 minutes but
with little to spare. The startup bench, whose three corners run before the
long transients start, ran gear at reltol 1e-4 with 30% of its steps
rejected; at reltol 1e-3 it takes half the points and gives the same
ready_us within 0.01 us at tt (433.71 us), 435.68 us at ss_cold and 423.85 us
at ff_hot (signoff sim), so the long transients start some minutes earlier.

The clean-clone ``.ci/run`` of 0cc71cc, with the startup bench at reltol
1e-3, then passed in 101.9 minutes (573 CPU-minutes), over the 100 minutes
that the project keeps it under. The long transients still started 24
minutes into the receiver's stage: the startup bench's three corners and the
comparator's 30 samples share the five slots that the three patterns leave,
and the comparator samples ended last. The long burst then ran 59 minutes
and ended last, the stage took 84.4 minutes, and the planted faults 9.4
minutes, because the feedback-units fault runs the model bench at nine
conditions two at a time. A coarser ceiling for the comparator bench (20 ns
in place of the 2 ns print step) would have ended its samples sooner, but it
moved the offset's 3 sigma from -6.0 and +5.5 mV to -12.1 and +8.5 mV
(signoff sim, 30 samples at tt), so the latch's decision needs the fine step
and the bench keeps it. Its input now ramps 15 mV either side of vth in place
of 25 mV, at the same 0.5 mV a clock, so each sample runs 130 us in place of
210 us; the 30 samples gave the same -6.0 and +5.45 mV (signoff sim at tt),
and a sample beyond the span finds no decision and fails the bench. The build now runs the flow beside the layouts, the
extraction and the balun search (``make -j4 all``, the flow's own sub-make
held to -j1), 5.6 minutes in a clean clone against 7.7 for a serial build,
with the same balun, extracted netlists and routed netlist. A clean-clone
``.ci/run`` of 116223b, which has both, reached the receiver's rows 7.7
minutes after it started (about 9 before), and its comparator samples took
48.8 s each against 63.5 s, but the long transients still started 27.2
minutes into the rows, later than the 24.3 of the run before, because the
rows ahead of them ran slower throughout that run. That run had not ended
when this was written, so no whole run has shown CI under 100 minutes. The
critical path stays the long burst's 59 minutes behind the locked rows'
benches.

The clean-clone ``.ci/run`` of 3152b25 passed in 90.9 minutes (570
CPU-minutes). Two benches of the locked rows, which run before the long
transients, simulated more than they measured. The comparator bench carried a
second comparator at a static 20 mV for the power alone; the comparator under
test now holds 20 mV for its first 12 us, the power is read there, and the
ramps follow. Each sample then ran in 0.4 minutes in CI, against about 1
minute. The offset's 3 sigma moved from -6.0 and +5.45 mV to -6.33 and +5.90 mV
(30 samples at tt), with one comparator in place of two on the bench's 1 kohm
clock driver; no run has separated the causes. The OTA bench ran its 50 us overload
transient with the eight copies of the loop-gain and AC decks in it. That
transient is now ``benches/ota_recovery.sp``, with its one copy, and it gave the
same recovery_us and OTA current at every corner (``signoff sim``). The loop-gain
deck's copy for the (+) side is now the whole OTA in place of its parts, since
signoff needs the deck to hold the cell; its gain and corner are unchanged and
the phase margins moved by at most 0.03 degree. The ota bench then took 0.4
minutes a corner in place of 5. In that run the long burst started 15.9
minutes into the receiver's rows (24.4 before), ran 61.1 minutes and ended
last. The rows took 77.1 minutes (84.4 before) and the planted faults 7.2
(9.4). The long burst is the critical path by itself now: about 533,000 steps
of 60 ps on the carrier at about 6.5 ms each, rejected steps included, and
three Newton iterations a step (scratch run below).
A scratch copy of its deck with 1.5 us of carrier at tt took 154 s with the
extracted bank and 84 s with the bank's schematic in its place, for the same
25,485 steps. The extraction gives each of the bank's 124 switch and dummy
fingers a device of its own, which is about 46% of every step of the benches
that simulate the extracted core.

A second clean-clone ``.ci/run``, of b4305c8 (a comment and a test after
3152b25) in a clone with nothing beside it, passed in 94.9 minutes (568
CPU-minutes) with the same 47 figures. The long burst started 12 minutes into
the rows but ran 65.4 minutes, the rows took 78.4 minutes and the planted
faults 11.1, so the same work varies by about 4 minutes between runs on this
machine, and CI keeps about 5 minutes under 100.

Pattern tolerances against a tight run
--------------------------------------

The pattern bench drives -35 dBm, and its transients run at abstol 1e-13 with
the kit's default vntol and chgtol. A strong carrier left a false baseline under
those tolerances (R47), so the pattern deck was run twice at ff_hot, where that
residue was largest, from the listening operating point at the model's code 21:
once as the bench runs it and once with abstol 1e-15, vntol 1e-10 and chgtol
1e-20 (scratch copies of the bench's deck outside signoff, extracted core with
the nfet_01v8 detector, V_TH = 45.5 mV). Both sliced 10110010 without error. At
the 16 judged decisions bb_out - vref differs by 0.12 to 0.53 mV between them,
the largest on the last zeros, and the step on the ones by 0.17 mV (213.56
against 213.38 mV). The tight run took 3,765 CPU-seconds against 2,124, so the
bench keeps its tolerances.

Comparator latch pulses with long latch devices
-----------------------------------------------

The first comparator sized for a smaller offset had its input pair at w 8,
l 3 and its latch at four times its area with l = 1. At ff_hot its offset's
3 sigma about the mean read -6.73 and +4.00 mV, and the hysteresis ran from
-10.5 to 0 mV (signoff sim of the comparator bench, 30 samples, schematic).
The decisions themselves, read half a clock after each edge in sample 18's
waveform, switched within 1 mV of balance. Within about 10 mV of balance
every rising clock edge set the SR latch for under 1 ns before the decision
reset it, and the bench took the first such pulse as the upward switching
point. At l = 1 the latch regenerates far more slowly for its capacitance,
so near balance both latch nodes fell to about 0.8 to 0.9 V, under the
isolating inverters' threshold, before one of them recovered (1.0 to 1.15 V
with the first latch at the same inputs).

The latch now keeps l = 0.5 and takes its area in width, and the bench gives
a hysteresis of -0.5 to +1.0 mV at ff_hot. Near balance a single pulse can
still come one clock before the output switches, as it did with the first
latch, which moves that sample's upward switching point by one 0.5 mV step.

The first sizing also raised the comparator's power at ff_hot from 0.45 to
1.30 uW (sample 18 of the bench, both netlists), because the channel charge
of the pair and of the cancellation grows with their gate area and is drawn
from the supply at every clock. The pair is now 18 um2 a device, which gives
0.72 uW at tt and 1.03 to 1.07 uW at ff_hot.

False baseline after a -15 dBm burst
------------------------------------

With the strong bits at -15 dBm, the top of the input range, and the shared
transient tolerances (abstol 1e-13, the default vntol of 1 uV and chgtol of
1e-14 C), the strong-burst bench gave 2 errors at ss_cold. bb_out sat 52.4
and 53.2 mV above vref at the zeros after the strong bits, over V_TH, and the
weak ones read about 48 mV high. Every run clips bb_out near 683 mV and sum
about 652 mV below vref during the strong bits, and the tight run (abstol
1e-15, vntol 1e-10, chgtol 1e-20) puts the zeros back within 0.5 mV of vref,
so the offset is the simulator's charge error on the floating feedback
nodes, not the circuit's. Newton's voltage tolerance is what matters: vntol
1e-10 alone holds every judged decision within 0.21 mV of the tight run, at
about 1.5 times the CPU time of the shared tolerances, while the tight run
takes twice that time.

=========================================  ==========  =========  ======  =======
Tolerances                                 Zeros (mV)  Ones (mV)  Errors  CPU (s)
=========================================  ==========  =========  ======  =======
abstol 1e-13                               52.4, 53.2  392.1      2       2334
abstol 1e-13, vntol 1e-10                  0.53, 0.30  344.6      0       about 3450
abstol 1e-15, vntol 1e-10, chgtol 1e-20    0.44, 0.31  344.8      0       4655
=========================================  ==========  =========  ======  =======

The zeros are the first decisions of bits 5 and 7, and the one is the first
decision of bit 4. The first and third rows are scratch decks written with
the bench's functions (ss_cold, code 13, extracted core, one ngspice each on
a loaded machine). The second row is ``signoff sim`` of the bench at ss_cold,
whose 3897 s of CPU include about 450 s of calibration. Its baseband peak,
baseband low and sum low (704.01, -14.23 and -651.37 mV) are 0.76, 0.02 and
1.07 mV from the tight run's. The bench keeps the shared abstol and sets
vntol to 1e-10 in its own deck, so no other bench changes. With reltol 1e-3
the tight run still leaves the zeros 0.03 to 0.53 mV above vref after the
strong bits.

Detector pair's flicker
-----------------------

With the pair, the replica and the bias diode on nfet_01v8 at w 5, l 0.4,
about half of bb_out's noise power at ff_hot is the pair's flicker, and the
replica's flicker dominates det_ref (281 uV rms against 31 uV of white noise
at tt, extracted, benches/detector.sp). The three were moved to nfet_01v8_lvt
at the same sizes, with the detector redrawn (DRC and LVS clean, envelope pole
673 kHz or more) and the balun searched again (Cs 25.6 um in place of 26 um).
det_out's noise then sat 0.6% above its white part (6.7% before), det_ref's
fell to 75 uV rms, each side of the pair rose from 494 to 553 nA at tt, and
in the chain model at ff_hot the step at -42 dBm rose from 65.0 to 76.5 mV
while the noise at bb_out fell from 10.22 to 7.79 mV rms. With the larger
comparator, the OTA's reference cascodes, V_TH at 38.0 mV and the pilot at
-41.6 dBm, the model bench met sensitivity at every corner (-43.59, -43.30
and -42.52 dBm), and the CI run on 4b43f10 met every pattern, rf, model,
code_step, bank, ota and strong-burst row. But supply_excursion failed: bb_out
sat 17.1 mV from rest 20 us after a 10 mV supply step at ff_hot and 12.2 mV
at tt, against 15 mV (supply_step in that run, extracted core). The
detector went back to nfet_01v8 for one commit while the supply path was
found.

The cause is the OTA's quiet filter, not the detector's. det_ref reaches the
(+) side through a 2 Hz pseudo-resistor pole, so within tens of microseconds
of a supply step only the quiet node's capacitors decide how much of the step
the (+) side sees, and their split (three 27 um units on vdd, a 15.5 um unit
on vss) gave quiet 0.891 of it, nfet_01v8's det_out share. A probe of the
same bench with the lvt pair showed det_out taking 0.831, 0.845 and 0.869 of
the 10 mV step 20 us after it at ff_hot, tt and ss_cold, because the lvt
pair's output resistance is lower against R_L. That is why moving the
detector's own filter split changed nothing: nine of its units to vdd and one
and a half to vss gave 17.10 mV at ff_hot against 17.12 mV (``signoff sim``,
extracted core). The quiet filter's vss unit is now 19 um, which gives quiet
about 0.85 of a step, and supply_excursion is 7.14, 1.96 and 4.18 mV at
ff_hot, tt and ss_cold (``signoff sim`` of supply_step, extracted core), and
7.76, 1.99 and 4.15 mV with the wider OTA pair below. The detector is on
nfet_01v8_lvt again.

Power read on a 10 ns grid
--------------------------

The power bench averaged the supply current after ``linearize`` at 10 ns,
which misses most of the 1 to 2 ns pulses that the comparator and its clock
buffer draw at each clock edge. It read 9.09 uW at tt where the simulator's
own points give 9.37 uW, and with the larger comparator 9.12 uW against
9.78 uW. The bench now writes the simulator's own points and takes their
time-weighted mean, which gives 9.78 uW at tt with the larger comparator, and
gave 10.08 uW with the lvt detector (``signoff sim`` of the power bench).

Coarser step pacer for the strong burst
---------------------------------------

The strong-burst bench judges only bit errors, so its step pacer was tried at
half frequency (about 90 ps) to save CPU time, with vntol 1e-10, on a scratch
copy of its deck at ss_cold (code 13, -15 dBm, extracted core with the
nfet_01v8 detector). It took 1,362 CPU-seconds against about 3,450, but the
zeros after the strong bits sat 3.6 to 3.9 mV above vref against 0.03 to
0.44 mV in the tight run, and the weak ones read 4.4% low. The bench keeps the
45 ps pacer.

Strong burst's length in CI
---------------------------

At -15 dBm with vntol 1e-10 the strong-burst bench of 1011 and 1010 would
take about 76 minutes in CI (3,897 CPU-seconds in ``signoff sim`` on a loaded
machine, against 54 minutes in CI for the bench at -20 dBm with the shared
tolerances), and it starts about 16 minutes into the receiver's rows, so CI
would pass 100 minutes. The weak part is now one weak one and the zero after
it (1011 then 10). In the four runs at -15 dBm above, the second weak zero
sat within 0.8 mV of the first at its judged decisions and the second weak one
within 2 mV of the first, so the second pair showed nothing that the first did
not.

Model's bit error rate at the top of the input range
----------------------------------------------------

With V_TH at 38.0 mV and the lvt detector the model's curve at ff_hot rose
from 5.6e-4 at -16 dBm to 2.0e-3 at -15 dBm, and with the nfet_01v8 detector
and V_TH at 45.5 mV it reaches 3.3e-3 there (model bench, ``signoff sim``),
while tt and ss_cold stay below 1e-6. The likely cause is the baseband's tail
after a clipped one at the following zero's decisions, with the narrower
baseband below, but the model's margins bit by bit have not been read. The
ber_to_top row stays pending.

Baseband bandwidth after the reference cascodes
-----------------------------------------------

The reference-side cascodes and the tail's larger compensation capacitor
(0.4 pF) lowered the baseband's closed-loop bandwidth from 0.83 to 0.35 MHz
at ff_hot and from 1.09 to 0.47 MHz at ss_cold (0.41 MHz at tt), as the
model bench's small-signal deck and the ota bench's bandwidth_mhz give them,
against the 1 MHz that the plan asked for to keep the eye open after a one
(R6). No row holds the bandwidth. The narrower band lowers the noise at
bb_out, which helps the sensitivity, and no run has separated its share from
the larger comparator's. The pattern's
decisions come 2 and 3 us into each bit, far beyond the tail's few hundred
nanoseconds at -35 dBm. At -15 dBm a slower tail after a clipped one is the
likely cause of ff_hot's errors in the model (ber_to_top), but the model's
margins bit by bit have not been read. The bandwidth is not restored yet, and
no run has separated the cascodes' share from the capacitor's.

Listening offset with the lvt detector
--------------------------------------

With the detector on nfet_01v8_lvt the listen bench at ff_hot gave -4.48 and
+3.82 mV at 3 sigma of its 30 samples, outside listen_offset_budget's 4.0 mV,
where the nfet_01v8 detector had given -3.87 and +3.93 mV (``signoff sim``,
extracted core). The nominal rest level stayed at -0.03 mV. The detector
reaches bb_out only through Cin and Cin', so it should add no offset of its
own. The likely cause, not shown by a run, is that its devices take their own
mismatch draws and so move the other devices' samples, and the mean of 30
samples moves by about 0.25 mV at one standard error. A bound that the spread
met by 2% could not be expected to hold through such a change. The OTA's
pfet input pair (about three quarters of the offset's variance by the kit's
coefficients) is now half as wide again, W = 31.8 and 31.5, which gives -3.70
and +3.81 mV at ff_hot for 2% of the closed-loop gain and of the bandwidth
(0.343 against 0.350 MHz, ota bench). Twice the width gave -3.16 and +3.86 mV
and cost 4% of the bandwidth, so the spread is no longer the pfet pair's
alone.

Supply rejection, the quiet node's roll-off
-------------------------------------------

AC runs of the supply_step receiver at ff_hot showed det_out taking 0.832 of
a supply move up to about 100 kHz, 0.675 at 500 kHz and 0.52 to 0.56 from 2 to
10 MHz, while the quiet node, through its capacitors alone, took 0.850 at
every frequency, so bb_out peaked at 3.87 V/V near 400 kHz. Five of quiet's
six vdd units were returned to vdd through a high_po resistor (w 0.35, l 157,
the same segment width as R_L, so it tracks R_L over the corners) and one
stayed on vdd, which gave a shelf that follows det_out's roll-off. Putting all
six on the resistor left 1.64 V/V at best, with the best length moving from
corner to corner. The filter's capacitance was doubled, so the resistor was
half as long and added about 490 uV rms at bb_out (0.66% of its noise power at
ff_hot), and the pseudo-resistor's replica went from 30 to 15 units to keep
the 2 Hz pole. The supply path was then 0.95, 1.24 and 0.89 V/V at tt, ss_cold
and ff_hot, and the row was still missed at ff_hot, where ib_det reaches bb_out at
3.51 V/V: ct follows ib_det there with a pole near 2.4 Hz and det_out moves
12.3 times ct, flat up to the DC path's high-pass near 175 Hz. A faster quiet
filter would follow that path, but a pole near 800 Hz, the first to bring it
under 1.5 V/V (1.14 V/V), let the replica's noise raise bb_out's by 0.24 dB
(scratch AC decks and ``python3 -m oxwake.noise``, ff_hot). A slower centre-tap
feed at ff_hot is the next lever.

The change was then taken out again. With it the code-step bench at ff_hot
left bb_out 8.97 mV under vref at the counted decisions of code 1 and 9.33 mV
in the final step, a fraction of 0.246 and 0.256 of V_TH = 36.4 mV, against
code_step_fraction's 0.2417, where the same bench without it gave 7.40 mV
(``signoff sim`` of code_step_1 and code_step_final, extracted core). bb_out
sat about 9 mV under vref from the end of the reset and relaxed through the
DC path, so with the change the reset left about 1.6 mV more offset at
ff_hot. Which part of the change sets it has not been separated.

More detector current, paid by the OTA
--------------------------------------

The bias block's ib_det mirror was doubled in width, which gives 163 nA at tt
and 2 x 818 nA in the pair with R_L kept at 500 kohm, and the OTA's tail and
cascode bias were taken to 0.735 of their current, which kept listen_uw at
9.86 uW at tt (power bench). In the model at ff_hot S at -42 dBm rose from 76.3
to 93.7 mV and sigma from 6.08 to 6.21 mV, 1.60 dB more S over sigma, and the
sensitivity moved from -42.06 to -43.11 dBm (tt -44.30, ss_cold -43.92 dBm),
each with V_TH at 45.5 mV and the pilot at -39.9 dBm, before they were fixed
again for the lvt detector (model bench, ``signoff sim``). But the OTA's closed-loop bandwidth fell from 0.350 to
0.279 MHz at ff_hot, and ber_to_top rose to 1.95e-2 at ff_hot and 5.9e-3 at tt,
at the third decision of the zero after PRBS9's nine ones. With the former
OTA bandwidth the same detector gives 1.8e-6 at ff_hot in the model, so the
tail, not the detector, sets the top of the range, and the OTA cannot give up
current without more bandwidth per microampere. Keeping the OTA's current
would take listen_uw to about 11.35 uW. The change is not in the design. The
replica, a fixed quarter of the pair, would also carry 0.41 uA at tt against
the plan's 0.25 uA (0.28 uA today).

Pattern against a tight run, lvt detector
-----------------------------------------

With the lvt detector (V_TH 38.0 mV, before the wider OTA pair) the pattern
bench at ff_hot was run as it stands and as a copy with abstol 1e-15, vntol
1e-10 and chgtol 1e-20 (``signoff sim``, extracted core, code 21). Both sliced
10110010 without error, with baseband steps of 224.5 and 224.3 mV. The judged
decisions of the bench's run sat above the tight run's by 0.16 mV on the
first one, rising to 0.98 mV on the last zero, so the shared tolerances hold
within 1 mV over the pattern but drift with its length. The tight run took
about 84 minutes against 35.

Model's amplifier after a clipped one
-------------------------------------

The chain model's amplifier state was unbounded, so under a -15 dBm one it
reached about 40 V (24.5 times an envelope of 1.64 V) while only its output
was limited, and the same drive pulled the baseline down by about 178 mV at
the output for each strong bit. On transistors at ff_hot (strong_burst,
code 21, extracted core) bb_out clips 384 to 386 mV above vref with sum 600
mV below it, leaves the clip as soon as det_out recovers (343, 213, 87 and
35 mV at 0.2, 0.5, 1.0 and 1.5 us after the edge) and then decays at about
0.5 us. The zero after a strong one read 29.6 and -121.5 mV in the model and
4.09 and -0.08 mV on transistors with tight tolerances. A model whose state
is held to its drive or to a reach fitted by an overload deck on the block
(312.6 mV at ff_hot, 492.7 mV at tt, 629.7 mV at ss_cold), and whose baseline
sees no more of the envelope than that reach, agrees with the tight
transistor runs within 2.6 mV at ff_hot and 4.7 mV at ss_cold, leaves the
curve from -50 to -38 dBm unchanged and puts the error rate at -15 dBm at
ff_hot at 2.2e-11 (model bench on a branch with V_TH at 45.5 mV, 24 new tests
of its fit). It is now in the design, and on the receiver of the CI run on
0236f6c it gave ber_to_top 4.97e-7, 5.14e-5 and 9.54e-6 at tt, ss_cold and
ff_hot, with the sensitivity unchanged (model bench, ``signoff sim``).

The same runs showed that the strong-burst bench's tolerances (abstol 1e-13,
vntol 1e-10) do not hold at ff_hot. While the OTA clips, the (+) node creeps
by about +0.027 mV/us, which left bb_out's rest 14 mV high after the three
strong ones (8.44 and 4.26 mV at the zero after the first strong one, against
4.09 and -0.08 mV with reltol 1e-4, vntol 1e-11 and abstol 1e-14), and 36 mV
high after eight strong ones in a scratch run. The tight run holds the (+)
node within 0.003 mV, so the creep is the solver's. The bench runs at
ss_cold, where vntol 1e-10 holds within 0.21 mV of a tight run.

More detector current with the held amplifier model
---------------------------------------------------

With the chain model's amplifier state held to its fitted reach, the same
change as above (the ib_det mirror at W = 9.44 for 163 nA at tt and 2 x 819 nA
in the pair, R_L kept at 500 kohm, the OTA's tail at 2.2 uA) no longer breaks
ber_to_top. With V_TH at 37.3 mV the model bench gave ber_to_top 9.97e-6,
1.15e-4 and 8.93e-7 at tt, ss_cold and ff_hot and a sensitivity of -44.73,
-44.45 and -43.53 dBm, and listen_uw was 9.86 uW (``signoff sim``, extracted
core). So the earlier failure was the model's unbounded state, not the
baseband.

The narrower baseband failed elsewhere. The code-step bench at ff_hot left
11.20 mV at the counted decisions of the final step, over
code_step_excursion_final's 11 mV and 0.300 of V_TH against 0.2417. bb_out
sat 4.8 mV under vref after the reset, against 2.4 mV with the OTA's full
current in the CI run on 0236f6c, and the tail of the comparator's
falling-edge kick at the next decision grew from 5.2 to 6.5 mV. The
listening offset at ff_hot also moved 0.75 mV up, to +4.53 mV at 3 sigma,
outside listen_offset_budget, until xps was made 1.3% narrower than xpr.
The OTA keeps its 3.0 uA tail and its pair as before, and with the detector's
current listen_uw is 11.35 uW at tt, inside the specification's 12 uW but
over the design's 10 uW (listen_power_aim in signoff/pending). With the full
tail the code-step excursion at ff_hot is 7.81 mV.

Quiet filter's split with more detector current
-----------------------------------------------

With 2 x 819 nA in the pair det_out takes 0.752, 0.774 and 0.811 of a supply
move at ff_hot, tt and ss_cold, against 0.831 to 0.869 before, because the
pair's output resistance falls with its current against the same R_L (AC of
the supply_step receiver from 1 to 21 kHz, extracted core). The quiet node's
19 um unit on vss had been chosen for the former share. With the OTA's tail
at 2.2 uA, a 24 um unit left bb_out 13.24 mV from rest at ff_hot and 5.88 mV
at ss_cold after a 10 mV step, 24.8 um left 10.83 and 8.18 mV and 25.2 um
9.60 and 12.62 mV, so ss_cold rises faster than ff_hot falls and the unit is
24.8 um. With the full tail the step leaves 0.90, 8.29 and 9.17 mV at tt,
ss_cold and ff_hot (``signoff sim`` of supply_step). supply_rejection rose
from 3.96, 3.54 and 3.76 V/V to 4.70, 4.04 and 4.58 V/V, and stays pending.

Sensitivity's margin at ff_hot
------------------------------

The sensitivity row was met with 0.58 dB of margin at ff_hot against the
1 dB that the design aims at (CI run on 0236f6c). Three attempts are recorded
above: more pair current paid by the OTA (in the unbounded model, ber_to_top
failed), the same with the held model (the code-step excursion failed), and
the same with the OTA's full current, which is the design. ``make constants``
also placed V_TH where the zeros at tt and the ones at ff_hot cleared
-42 dBm by the same margin, so a larger step at ff_hot would raise V_TH and
spend part of the gain on the zeros. It now places V_TH at -43 dBm, the row
less the design's margin, which gives 37.8 mV with both 4.73 sigma clear.
In the CI run on 6f29090 the sensitivity is -44.64, -44.36 and -43.47 dBm at
tt, ss_cold and ff_hot, 1.47 dB inside the row at worst, with ber_to_top at
3.2e-6, 4.1e-5 and 1.3e-7 and the code-step excursion at ff_hot at 7.77 mV.

Half-current copies in the bias mirrors
---------------------------------------

Halving the ibias branch that feeds xpbdiode by sizing alone missed. xinmir at
w = 0.5 carried 59.0 nA and at l = 8 carried 62.1 nA instead of 50 nA, and
xpota at w = 2 sourced only 1.05 times the current of xpbdiode at w = 1
(schematic, a copy of benches/bias.sp at tt). The threshold in the kit's models
moves with W and L at these sizes, and in weak inversion a few tens of
millivolts changes the current by that much. The copies are now made of the
diodes' own units. xinmir is two w = 1, l = 4 units in series and xpota two
units in parallel, which gives 50.1 nA in the branch and 100.6, 98.2 and
103.3 nA of ib_ota at tt, ss_cold and ff_hot (schematic, benches/bias.sp).

Cascode bias at a third of its current
--------------------------------------

The OTA's cascode gates were biased by a 284 nA branch through xsn and xbn
and a 54 nA branch through xsp and xbp at tt, a tenth of the OTA's current.
With xsn at l = 2.2 for 82 nA and xbn kept as one w = 0.42, l = 8 diode, vcn
fell by 120 mV and left 0.09 V across the nfet pair at tt, where the pair
leaves saturation (listening operating point, schematic OTA). A longer xbn at
l = 25 would not run, because the kit's lvt models stop at l = 8, and xsn at
l = 0.5 carried 435 nA, more than at l = 0.7. xbn is now three l = 8 units in
series and xbp an l = 8 and an l = 2 unit, which put vcn within 55 mV and
vcp within 10 mV of their former levels at every corner with xsn at l = 1.5
(105 nA at tt) and xsp at l = 12 (21 nA). The reference side's nfet cascode
then has 0.09 V across it at ss_cold, against 0.13 V before.

Listening offset with the leaner OTA
------------------------------------

With the pairs at 2 x 1.26 uA, the replica at an eighth and the leaner bias
block, the listening offset at ff_hot was -3.25 and +4.26 mV at 3 sigma with
xps at 31.8 um, outside listen_offset_budget's 4 mV (listen bench, 30
samples, schematic OTA). xps at 31.5 um gave -3.58 and +3.93 mV, and at
31.3 um -3.81 and +3.72 mV, which is the design.

Detector fall folded over at the top of the input range
-------------------------------------------------------

With the leaner receiver the model bench gave a bit error rate of 0.607 at
-15 dBm at ff_hot and 3.9e-8 at -16 dBm, so ber_to_top failed (``signoff
run`` of the receiver's configuration, model). The listening detector's fit
gave k4 = -259 /V3 against -84 /V3 before, from sweeps that agree within
1.6 mV everywhere and within 0.1 mV of fall up to the fit's 60 mV of
amplitude. The fit covers small amplitudes only, where k4 is a correction of
a few percent and poorly set, and the quartic k2 a^2 + k4 a^4 peaks at
a = sqrt(k2 / (-2 k4)), 0.21 V there, and falls to zero at 0.30 V. The carrier
at -15 dBm gives about 0.32 V at the calibrated code, so the model's strong
ones had no step at all, while the transistors' fall keeps rising toward
det_out's floor (0.69 V of cycle-averaged fall at 0.24 V in the same sweep).
The chain model now holds the fall at its peak past it.

Strong burst at ff_hot against a tight run
------------------------------------------

The strong-burst bench's tolerances (abstol 1e-13, vntol 1e-10) are not yet
shown to hold at ff_hot. A tight run of the bench at ff_hot (reltol 1e-4,
abstol 1e-15, vntol 1e-11, chgtol 1e-20, on the design of 12d43e0) did not
finish within the bench's 120 minutes beside other runs, so it gave no
figure. A candidate with abstol 1e-15 and vntol 1e-10 sliced 101110 without
error at ff_hot in 53 minutes, with the zero after the first strong one at
+8.2 and +4.6 mV at its decisions and the last zero at +15.2 and +13.8 mV
(12d43e0), and +8.0, +3.8, +13.6 and +12.0 mV on the leaner receiver
(``signoff sim`` of a copy of the bench). Without the tight run neither
figure is known to be within 1 mV of the transistors' settled answer, so the
bench keeps its tolerances and runs at ss_cold, and strong_burst_tolerance
stays in signoff/pending.

Balun search's windows from the measured offsets
------------------------------------------------

The balun search took every window 2.5 to 4.5 dB deep as one that the
calibration could use. On a die at 3 sigma the comparator's offset (its
3.5 mV bound raised by 1.28) and the baseline reset's (4.7 mV), 6.49 mV in
root sum of squares, move half count by -0.69 and +0.81 dB at V_TH = 38.0 mV.
Taken over every corner and coil scale, the pilot's margins of 2.09 to 4.12 dB
(model bench, CI run on 450c3b9) give windows 1.30 to 5.05 dB deep, and with
them the search chose a 1:3 transformer of 380 um, with 10.36 dB of return
loss at ss_cold's calibrated codes and 11.45 dB at code 16 at tt (search
model, on the loads of that run). The network in the design would land on
code 20 at ff_hot, with 8.39 dB, for windows 1.45 to 1.50 and 2.05 to 2.20 dB
deep (search model, nominal coil). The search models the nominal coil alone,
so the margins at other coil scales do not belong to its gain curves. Each
corner now takes its own margin at the nominal coil, each held by a
pilot_margin row: windows of 2.90 to 4.55 dB at tt and 2.30 to 3.95 dB at
ss_cold and ff_hot. With them the search chose the network in the design, and
ff_hot is 0.1 dB of depth above the windows that land on code 20. The coil's
spread is seen only in the model bench's landings, which give 9.76 to 9.79 dB
at ff_hot with the coil at 0.9 and 1.1 of nominal and at ss_cold at 1.1 (CI
run on 450c3b9). The specification's return-loss row is judged at the nominal
coil.

Transients' tolerances against tighter runs, leaner receiver
------------------------------------------------------------

On the design of 450c3b9 the benches were run as copies with their options
changed (``signoff sim`` at one corner each, extracted core, up to nine
ngspice runs side by side on 8 cores), and the judged decisions, bb_out - vref
5 ns before each counted clock edge, were compared with the bench's run in
the CI run on 450c3b9.

The pattern at ff_hot (code 21) with the shared tolerances sliced 10110010,
but its zeros sat 0.44 to 1.43 mV above a run with abstol 1e-15, vntol 1e-10
and chgtol 1e-20, rising with the pattern's length, the largest on the last
zero. vntol 1e-10 alone holds every judged decision within 0.43 mV of that
run, with the step 0.09 mV apart, in 46 minutes of transient against 92. The
pattern's deck now sets vntol to 1e-10. In the CI run on 95ab2e8, with vntol
1e-10, the pattern's judged zeros at tt and ss_cold sat 1.4 to 5.7 mV below
those of the CI run on 450c3b9 with the shared tolerances, rising along the
pattern to 5.67 and 5.64 mV on the last zero, and the ones 0.1 to 1.8 mV
below, against 1.86 mV at ff_hot. So the shared tolerances were furthest off
at tt and ss_cold, where no tighter run had been made, and vntol 1e-10 is
shown against a tighter run at ff_hot alone.

The strong burst at ff_hot (code 21, vntol 1e-10 and abstol 1e-15) left its
last zero at +13.6 and +12.0 mV. With abstol 1e-13 and vntol 1e-11 it sliced
101110 without error, with the zero after the first strong one at +7.09 and
+2.77 mV and the last zero at +10.78 and +9.04 mV, and vntol 1e-12 moved no
judged decision by more than 0.47 mV (+10.32 and +8.57 mV at the last zero),
each in about 58 minutes of transient. The strong-burst deck now sets vntol to
1e-11.

The long burst at tt (code 17) does not hold with the shared tolerances. A
run with abstol 1e-15, vntol 1e-10 and chgtol 1e-20 put the zeros after the
carrier at -1.45 mV against the bench's +1.40 mV (tail_fraction -0.032
against 0.043), with the zeros before it within 0.005 mV and the carrier's
step 0.50 mV apart, and it moved ct by -1.65 uV over the 32 us of carrier
against +5.26 uV, so part of ct's climb under the carrier is still the
solver's. The run took about 152 minutes of transient beside the others,
against 53 minutes for the bench in CI, where the long burst already sets
CI's length, so the bench keeps its tolerances until a cheaper one is found
(long_burst_tolerance in signoff/pending, until the cheaper levers
below).

Runs with reltol 1e-4, vntol 1e-11, abstol 1e-15 and chgtol 1e-20 of the
pattern and the strong burst at ff_hot, of the strong burst at ss_cold and of
the long burst at tt, and one of the strong burst at ff_hot with reltol 1e-4
and vntol 1e-10, had not finished after about 160 minutes of transient. So no
bench is shown against a run at reltol 1e-4. At ss_cold, where CI runs the
strong burst, vntol 1e-11 moved the weak zero from +8.4 and +4.8 mV to +5.3 and
+1.7 mV (CI runs on 450c3b9 and 95ab2e8), and a scratch copy with vntol 1e-12
moved no judged decision by more than 0.41 mV from the CI run (+4.92 and
+1.26 mV at the weak zero).


Long burst's tolerances, cheaper levers
---------------------------------------

Three copies of the long-burst bench at tt (design of 450c3b9, extracted core,
``signoff sim`` beside six other ngspice runs) each changed one tolerance from
the shared abstol 1e-13, and were compared with the run with abstol 1e-15,
vntol 1e-10 and chgtol 1e-20 recorded above (zeros after the carrier -1.45
mV, ct moved by -1.65 uV over the carrier):

- vntol 1e-10: zeros after the carrier -1.94 mV (0.48 mV low), ct -2.65 uV.
- vntol 1e-11: -2.13 mV (0.67 mV low), ct -3.09 uV.
- abstol 1e-15: -1.37 mV (0.08 mV high), tail_max within 0.07 mV, ct
  -1.29 uV.

Each took 539,700 accepted steps, as the shared tolerances did, and about 64
minutes beside the other runs, against 59 minutes for the bench in CI. The
tight run took 911,231, and its carrier's step was 2.9 to 3.6 mV (2.3 to 2.9%)
above all three, from the carrier's first microseconds on. Its chgtol 1e-20
is the one setting that the three did not have, so the difference is read as
mostly the truncation error of the 60 ps pace (a 45 ps pace raised the step
by 2.0 mV, below), which the long burst accepts because
it judges the baseline after the carrier and not the step; with the shared
tolerances the same 3 mV deficit was hidden under ct's climb, which raised
the step by about 2.6 mV by the carrier's end. The long burst's deck now sets
abstol to 1e-15.

The pattern's vntol 1e-10 at tt and ss_cold
-------------------------------------------

Copies of the pattern bench at tt (code 17) and ss_cold (code 13) with abstol
1e-15, vntol 1e-10 and chgtol 1e-20 (design of 450c3b9, extracted core,
``signoff sim`` beside six other ngspice runs, 71 and 78 minutes against about
44 in CI) sliced 10110010 as the bench did. Against the bench's vntol 1e-10 in
the CI run on 95ab2e8, every judged decision was within 0.57 mV at tt and 0.49
mV at ss_cold, the ones 0.44 to 0.57 mV below the tight run and the zeros 0.05
to 0.39 mV below it, and the step 0.54 and 0.46 mV below (387.52 and 497.44
mV). The tight runs took 26% and 30% more accepted steps, which is the likely
cause of the higher ones, as in the long burst. So vntol 1e-10 holds within 1
mV of a tighter run at every corner. No run of the pattern at reltol 1e-4 was
made.

The strong burst's vntol 1e-11 against abstol 1e-15 and chgtol 1e-20
--------------------------------------------------------------------

Copies of the strong-burst bench (design of 450c3b9, extracted core,
``signoff sim``) were compared with its CI run on 95ab2e8 at ss_cold (vntol
1e-11, abstol 1e-13). One with abstol 1e-15, vntol 1e-11 and chgtol 1e-20
sliced 101110 as the bench did, but with 575,477 points against 376,189, and
its weak one sat 0.83 mV and its last zero 1.05 mV above the bench's (+6.37
and +2.72 mV against +5.33 and +1.67 mV), so the bench misses that run by
just over 1 mV. abstol 1e-15 alone moved no judged decision by more than 0.07
mV from the bench, in 376,216 points, so abstol is not the lever; chgtol's
finer steps are the difference that is left. At ff_hot, abstol 1e-15 with
vntol 1e-11 moved no judged decision by more than 0.19 mV from vntol 1e-11
alone (scratch runs). A chgtol of 1e-20 costs the strong burst about 1.5
times its points, about 25 more minutes on CI's critical path, which would
take CI past 100 minutes, so the bench keeps its tolerances and the miss is
listed (strong_burst_tolerance in signoff/pending).

The strong burst at reltol 1e-4
-------------------------------

A copy of the strong-burst bench at ss_cold with reltol 1e-4, abstol 1e-14
and vntol 1e-11, the tight run for a bench that clips the OTA, finished after
about 256 minutes beside other runs, with 1,163,552 points against the
bench's 376,189. It sliced 101110 as the bench did, with the ones within 0.08
mV, but the zero after the first strong one sat 1.03 mV and the last zero
3.08 mV below the bench's (+2.28 and -1.41 mV against +5.33 and +1.67 mV in
the CI runs on 95ab2e8 and c516f8a). So the residue that the bench leaves
after a clip is mostly the solver's, and it errs high, against the zeros'
margin; the bench's tolerances still miss a tight run by 3 mV there. A copy
of the long burst with the pattern's 45 ps pace and abstol 1e-15 raised the
carrier's step by 2.0 mV, to 0.9 mV below the run with chgtol 1e-20, and left
the zeros after the carrier 0.25 mV below that run.

ct's release and the first second of listening
-----------------------------------------------

The listen bench starts from the listening operating point, with ct already
where the feed holds it, so it cannot show what the release of ct at the end
of calibration does. Scratch copies of its nominal decks from the CI run on
95ab2e8 (extracted core) held ct_hold high from 0.5 to 30 us and ended the
reset at 286 us, 256 clocks after the release as the FSM does, and then ran
600 s of listening. ct fell by 1.0, 4.3 and 2.4 mV at tt, ss_cold and ff_hot,
settled by about 10, 300 and 1 s (at ss_cold it falls over more than a minute,
with a local time constant near 75 s between 30 and 100 s). At tt and ss_cold
bb_out - vref stayed within 0.37 mV of the operating point's level from 1 ms
on. At ff_hot it fell to -9.5 mV 2.1 ms after the reset's end, about V_TH/4,
and rose to +2.0 mV at 0.14 s, and was back within 0.32 mV by 1 s and 0.001 mV
by 10 s at every corner. The same copy at ff_hot with ct_hold held low and the
same long reset stayed between -0.09 and +0.41 mV from 1 ms on, so the
excursion is ct's release, not the reset. code_step_final judges only the 64
decisions after the final step, so no row sees it. It is not fixed: the lever
is ct's path at ff_hot, where the feed's 4.3 Gohm puts ct's pole at a few
hertz (release_settling in signoff/pending).
