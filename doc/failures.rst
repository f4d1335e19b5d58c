Design failures
===============

Each entry gives what failed, its cause, the fix and the run that showed it.
Figures are schematic simulations at tt unless stated otherwise. Runs that
compared a transient's method, tolerances or pacing are listed in Tolerance
studies at the end.

Detector bias ratio
-------------------

A 1:5 ratio between the bias diode and each side of the pair gave 2 x 570 to
600 nA instead of 2 x 500 nA, from drain-induced barrier lowering, because
det_out rests at 1.3 V while the diode sits at 0.47 V. The ratio is 1:4 at
l = 0.4 um, which gives 2 x 494 nA.

Centre-tap feed set by leakage
------------------------------

A diode-connected nfet_01v8 feed at zero gate drive measured about 2e14 ohm,
its leakage floor, so junction leakage would have set ct. An nfet_01v8_lvt
replaced it (268 Gohm at tt).

Centre-tap feed masked by gmin
------------------------------

The feed first measured about 1e12 ohm, ngspice's default gmin of 1e-12 S,
because ``option gmin=...`` inside the control block had no effect. Every
deck now sets ``.option gmin=1e-15`` in the netlist.

Centre-tap capacitance read high
--------------------------------

Cct first read 30 pF, because the bench's gate-return resistors put both
10 pF coupling capacitors in parallel at 1 kHz. The capacitance is now read
at 1 MHz and the feed's resistance from the real part at 1 mHz.

Loop state lost in ngspice control blocks
-----------------------------------------

Vectors kept in a control loop were lost whenever an analysis opened a new
plot, and ``$&vec[i]`` came back empty. Loop state is kept in ``set``
variables.

Bank stand-in without bit weights
---------------------------------

A development stand-in of the bank weighted its bits with the ``mult``
parameter of cap_mim_m3_1, which only scales mismatch, so every bit had the
same capacitance. Weights are made with separate instances.

Slow load deck
--------------

A load deck with all 32 codes spent 50 s in set-up and operating point. The
codes run in batches of four, which gives the same figures in 12 s a corner.

Skin branch counted twice
-------------------------

The transformer model's skin-effect inductor added to the winding at low
frequency, so Z22 read 7% above L2 at 100 MHz. It is subtracted from the main
inductors, and the coupling factors are raised to keep the mutual
inductances.

Q scaling diverged
------------------

Scaling the coils to a Q of 10 diverged, because met5's sheet resistance gives
a raw Q near 1 at 915 MHz. The scaling starts from the series-loss estimate
and iterates on 1/Q.

Tuning range and return loss of the balun search
------------------------------------------------

tuning_down asks the secondary's own resonance to move 30% below 915 MHz, but
a binary bank with its gain peak at code 16 reaches at most
915 sqrt(16/31) = 657 MHz at code 31 (28% down) before any fixed capacitance,
so the row cannot be met. Four rankings of the search were tried (search
model, bank and rf benches where stated). Ranking return loss and gain first
gave a point whose secondary never reached the band (code 31 at 1054 MHz),
and with points that cannot tune through 915 MHz ranked last, 7.1% of
down-range at tt and 0.4% at ff_hot. Return loss at each corner's best code,
with down-range ahead of the 12 dB budget at codes 15 and 17, gave 21.5, 26.5
and 15.8% at tt, ss_cold and ff_hot (21.2% on the bank bench at tt), but 6.6
and 7.6 dB of return loss at ss_cold and ff_hot on the rf bench, because the
calibration settled one code below the best. 10 dB held one code either side
of code 16 is met by no grid point. 1 dB of margin at the window midpoint's
code chose a 1:4, 2-turn, 8 um, 380 um point with 12.9 and 10.2 dB at tt and
ss_cold but 7.7 dB at ff_hot, where the calibration settled on code 19
against the model's 20 (extracted core, signoff run on 831120b). Return loss
one code from the calibrated code is 7 to 9 dB at every corner, so the row
holds only while the calibration lands where the search expects, and R4's
12 dB at codes 15 to 17 is not met.

Calibrated code one off at ff_hot
---------------------------------

A pilot 3 dB above half count takes in codes within about 3 dB of the best
voltage gain, not 1.5 dB, because the baseband is square-law in the gain. At
ff_hot 0.2 dB of pilot moved the result between codes 19 and 20 (8.2 and
12.9 dB of return loss, rf bench). The search now takes every window from 2.5
to 4.5 dB in 0.05 dB steps and holds the return loss at the lowest and highest
code they give. It chose a 1:3 transformer, 2 primary turns, 4 um, 350 um,
with 12.3, 13.6 and 11.7 dB at codes 16, 13 and 21 at tt, ss_cold and ff_hot
(extracted core, one run a corner outside signoff), and the down-range fell to
6.9% at tt and 0.6% at ff_hot (model).

OTA gain too low
----------------

Without cascodes the OTA's open-loop gain was 140, so the closed loop gave only
19. Output cascodes biased from long diodes on the pair sources were added and
Cf was trimmed 4% low for the finite loop gain.

bb_out pinned high
------------------

An nfet reset switch leaked 0.6 fA out of the summing node, more than the
pseudo-resistor carries, and held bb_out at the rail. The switches and
pseudo-resistors are pfets in a well tied to vref, so their junctions on sum
sit at zero bias.

Reset loop unstable
-------------------

At unity feedback in reset, Cin sits behind the detector's 500 kohm and no
longer loads the loop, which crossed at 32 MHz with -22 degrees of phase
margin. A second switch adds 0.5 pF on the summing node during reset only.

Operating point rails bb_out
----------------------------

The operating point leaves bb_out at a rail, because the pseudo-resistor
conducts less than gmin at the cold corner (the calibration's first baseband
gain at ss_cold read 0.03 V/V). Transients start with bb_rst high, the OTA's
AC bench puts a 1e21 H inductor across Cf, and the calibration takes the
baseband gain from a current step after a reset, less a run without the step.

False comparator decisions
--------------------------

Trapezoidal steps across a clock edge flipped the SR latch. Decks with the
comparator use Gear integration, and equal inverters sit between the
StrongARM outputs and a NOR latch.

Mirror current errors
---------------------

The narrow-width threshold shift made the 16:1 OTA tail mirror draw 2.28 uA
and a cascode-bias copy 286 nA. Both were resized from simulated values.

Pattern errors from comparator kickback
---------------------------------------

The first transistor run of the pattern at tt sliced 10111011 for 10110010,
with every zero after a one above the threshold. The StrongARM's input pair
kicked its gate charge onto bb_out, the OTA's high-impedance output, by up to
0.3 V at each clock edge, and sum carried it through Cin onto det_out. Each
comparator input now sits behind 250 kohm with a 46 fF hold capacitor, which
cut the excursion at bb_out from -185..+343 mV to about -66..+100 mV and
leaves bb_out within 15 mV of rest at each decision (tt, no carrier). Larger
hold capacitors cut the closed-loop bandwidth to 0.3 to 0.5 MHz.

OTA bandwidth with the comparator's input network
-------------------------------------------------

The comparator's input network on bb_out cut the OTA's closed-loop bandwidth
from 2.4 MHz to 0.94 MHz at tt, under the 1 MHz budget. The tail was doubled
to 3.1 uA (W = 22), which gives 1.54 MHz at tt and 1.70 MHz at ss_cold
(benches/ota.sp) for about 2.9 uW more listening power.

Calibration constants fixed before the baseband changed
-------------------------------------------------------

V_TH and the pilot were fixed with the first-cut OTA and comparator (51.7 mV,
-42.2 dBm). With the new tail and input network that pilot stood further
above half count, and the window's midpoint fell one code below the best at
tt and ss_cold. The constants were fixed again from the current blocks
(45.1 mV, -41.9 dBm, model at ss_cold).

Baseband amplitude model
------------------------

The first baseband model took the small-signal OTA gain with a hard clip at
the static swing, and predicted 545 mV at -35 dBm at tt where the transistors
gave 414 mV, because the OTA compresses well before its static swing. The
calibration measures the large-signal transfer with a staircase of currents
out of det_out and interpolates it.

OTA recovery check at ff_hot
----------------------------

The OTA bench quit when bb_out did not return under rest + 30 mV within 10 us
of its 30 mV overdrive at ff_hot, which left the phase margin unmeasured.
Recovery is now printed apart (recovered = 0 or 1). In the whole receiver at
ff_hot a 50 nA pull on det_out for 4 us (270 mV at bb_out) returns within
3 mV of rest 1 us after it ends (scratch transient). The bench's own miss is
not explained.

Pattern errors at ff_hot
------------------------

The pattern sliced 10110111 for 10110010 at ff_hot (signoff run), with no
error at tt and ss_cold. In the zeros after a one bb_out sat 40 to 84 mV above
vref and rose by 7 to 9 mV/us, so the later zeros sliced above V_TH
(45.1 mV). sum was still 6 to 7 mV from vref 480 ns after each falling clock
edge, while ct moved by under 20 uV. The suspects were the comparator's kick
and the OTA's cascode bias after compression. The pattern sliced right once
the common-mode loop was compensated and the kick cancelled (Common-mode loop
rang at 70 MHz, Comparator kick at the clock edges).

Code changes moved the centre tap
---------------------------------

The first code_step run (code 15 to 0 to 16, tt) left bb_out 658 mV from vref
at the count's decisions, with 9 of 64 sliced as ones without carrier. The
bank pulled each off arm to vdd and each on arm to vss, so a code change put
about 2 pC onto the secondary and ct, which the bias diode's 100 nA recharged
at only 6.5 mV/us. Every arm now returns to vss through its own resistor and
only the switch gate carries the code, so ct moves at most 10 uV 4 us after
code 0 to 16 or 31 (extracted, bank bench, every corner). An off switch
conducts once its arm swings a threshold below vss, so the bank's Q holds to
0.3 V peak on each secondary end (915 MHz transient, tt).

Bank ratio after extraction
---------------------------

The drawn bank adds about 95 fF at every code, about 6 fF of top-plate fringe
on each unit and the rest mostly the off switches' source and drain metal.
C(31)/C(0) of the bank alone falls to 5.1, 5.5 and 4.6 at tt, ss_cold and
ff_hot (extracted, capbank bench), short of the budget of 6, and is about 6.4
at tt with the detector and coil (balun search load). Thinner switch metal
saved only 8 fF and added series resistance, so it was left.

MIM units of the detector
-------------------------

LVS of the detector failed on its 35 um and 52 um MIM units, because the kit's
generator stops at 30 um. Cct is six 30 um units (10.8 pF) and the replica
filter nine (16.2 pF, a pole at 5.0 kHz at tt, extracted).

Layout rule slips
-----------------

The first bank broke capm.11 (3,060 errors) at a 9.0 um column pitch and
met1.2 at the switch gate bars, and the detector broke via.5a, m4.5ab, met1
spacing and its tap ring's corners. The scripts now use a 9.6 um bank pitch,
0.32 um metal squares at every via1 and a 31.85 um MIM pitch. LVS read the
bank's bias snakes as 296.85 um against 300 um, because the bends lose 3.1 um,
so the drawn segments are 33.68 um. A tenth filter unit on vss first cut the
filter's metal3 sheet, which shorted vdd to vss through its bottom plate, so
it stands on Cct's sheet, 2.5 um above Cct's column bars (0.25 um broke m4.2).

Replica noise with flicker
--------------------------

The replica's noise at det_ref is 36 to 40% of the pair's noise power at
det_out over 100 Hz to 100 MHz (extracted, detector bench), against a budget
of 10%, because the pair's flicker dominates below about 70 kHz and a
quarter-size replica of the same units carries four times its flicker per
hertz (2 to 3% above 10 kHz). Replicas of four times the area (scratch deck)
broke the drift tracking (17 to 50 mV between 0 and 70 C), so the unit
replica was kept. The detector's noise at det_out is 0.45 mV rms at tt, twice
the sensitivity budget's 0.23 mV, and the replica draws 0.29 uA at ff_hot
against 0.25 uA.

Switch charge kicked the centre tap
-----------------------------------

With every arm at vss, code_step still left bb_out 53 to 59 mV below vref
through the count at codes 16 and 31 (extracted core, tt), because a switch
turning on takes channel charge from both arms and kicked ct by 25 mV. Each
arm carries a dummy switch of half the width on the complementary drive.
Dummies driven from the gate inverter's input trailed the gate and left ct
spiking by 14 to 29 mV, so the gate's inverter has an inverter of its own on
the code line, and ct spikes by 8 to 10 mV for 3 ns and is back within 0.33 mV
20 ns after the edge (extracted, every corner). The dummies load every off
arm, so code 0 rises from 112 to 268 fF and tuning_up falls from 95% to 43 to
53% (extracted, bank bench).

Reference side forgot at the wrong rate
---------------------------------------

The (+) node first had a pseudo-resistor 26 times the feedback string's width.
Below the high-pass corner the gain from (+) to bb_out also falls to one, so
(+) must see the summing node's admittance exactly, and the scaled string gave
2.6 V/V from det_ref to bb_out at 0.01 Hz against 24 V/V from det_out. Its
10.92 um devices also fell in another model bin and broke the operating point
at ss_cold. The (+) side copies the feedback network, with Cf' to vss
(high-pass corners of 7.6e-4 and 8.0e-4 Hz at tt, benches/ota.sp).

Reference reset residue
-----------------------

With one reset switch and a 1.6 um dummy on (+) against two switches and a
1.6 um dummy on sum, the reset left bb_out 67 mV below vref at tt and 121 mV
at ff_hot. The (+) side copies the second switch and its reset load, and both
dummies are 1.5 um, which leaves +1.3, +4.9 and -2.8 mV at tt, ff_hot and
ss_cold with the clock stopped (receiver without carrier).

Common-mode loop rang at 70 MHz
-------------------------------

The loop that the pfet tail closes through the reference-side drain had 8
degrees of phase margin at 78 MHz (ff_hot), the 70 MHz ringing seen after each
clock edge. 0.3 pF from that drain to vdd gives 58.5 to 65.5 degrees at every
corner (benches/ota.sp, inner_pm_deg).

Comparator kick at the clock edges
----------------------------------

The StrongARM's pair forms its channel when the tail turns on and loses it at
precharge, so it took charge from each input at every rising edge and returned
it at every falling one. bb_out moved by up to 160 mV at ff_hot and was still
-27 mV off at the next decision (-15 mV at tt). A device of the pair's size
on each input, with source and drain on the buffered clock, forms its channel
when the pair's vanishes. The clock now moves bb_out by about 1 mV at the
decisions at tt and ff_hot (receiver without carrier) for 0.12 uW, and the
pattern at ff_hot sliced 10110010 with its zeros 0.5 to 5.3 mV above vref
(extracted core, code 18, one run of the pattern deck).

OTA bench's own reference bounced
---------------------------------

The ota bench read a reset residue of -102 mV where the receiver read +3 mV,
because its vref came through 100 kohm without a filter capacitor and bounced
at the reset edge. Every copy in the bench takes vref from the bias block and
its input from the detector.

Supply-step operating point
---------------------------

The first supply_step run reported 46 false ones and 178 mV at ss_cold
without any error, because the operating point had failed at reltol=1e-4 and
fallen back to a transient one with the detector off. The deck keeps the
default reltol and quits when det_out or bb_out sits away from its expected
level after the operating point.

Supply rejection
----------------

supply_step's AC gave 4.9 to 9.1 V/V from vdd or ib_det to bb_out against
1.5 V/V (extracted core), and the signoff run on a61b4aa sliced a false one at
ff_hot after a supply step. Below 1 Hz leakage set each side's high-pass
corner, because the pseudo-resistor string conducts only about 1e-24 S, and
above 10 kHz det_ref followed vdd one to one while det_out followed at 0.9 and
less. Moving one and two of the replica filter's nine units to vss cut the
gain over vdd at ff_hot from 6.3 to 5.0 and 4.1 V/V (copy of the extracted
detector) but left 4.0 V/V over ib_det near 0.4 Hz. No unit can move in the
drawn array, so a tenth unit on vss stands on Cct's sheet, and the floor was
left to the DC path (Baseline with no DC path).

Baseband offset
---------------

bb_out - vref after a baseline reset spread by 18.4 mV at 3 sigma over 30
samples at tt (baseband_offset, signoff run on 831120b) against 5 mV, from the
reset switches' charge mismatch (6.0 mV sigma) and the amplifier (1.6 mV).
Halved switches and dummies gave 13.2 mV, then -16.4 and +18.1 mV on redrawn
samples (signoff run on 081357d), and minimum width 13.8 mV (signoff run on
c786acb). Input pairs at twice W and L left the charge at 5.1 mV sigma.
nfet_01v8_lvt switches gave -4.29 and +3.88 mV but spread the listening offset
at ff_hot to 2.51 mV sigma against 1.27 mV (1.73 mV in a p-well on vref).
pfet_01v8 switches of 0.42 by 0.15 um without dummies give -3.79 and +4.67 mV
(met), with 70.8 degrees in the reset loop at ss_cold.

Pattern run over its time limit
-------------------------------

On the extracted core the pattern did not finish within its bench's 90
minutes at any corner in the signoff run on 831120b, so pattern_typical,
pattern_corners and model_agreement gave no value. The deck ran Gear at
reltol 1e-4 with an 80 ps step, and Gear damps the balun's high-Q tank at that
step. The deck now runs trapezoidal steps at reltol 1e-3 and 80 ps, 2% under
the converged level in 40% of the time, and the comparator sliced every bit
right under them. The other receiver decks kept Gear at reltol 1e-4 for
code_step's sake (Tolerance studies). One run a corner outside signoff, on the
next balun, sliced 10110010 at every corner in about 20 minutes each.

Baseline taken in the clock's kick and the bank's transient
-----------------------------------------------------------

code_step left bb_out 10.8 mV below vref through the count at codes 1, 16 and
31 and 11.5 mV after the final step (tt, extracted core), against 11 mV. The
FSM ended the reset 5 ns after a rising clock edge, inside the comparator's
kick, and a 0.44 us RC on the reset's end gave +13.3 mV at tt but -1.9 mV with
the code held, so the reset took the bank's transient on ct as the baseline.
The FSM now steps the code one clock after the reset ends, and the OTA's reset
opens 240 to 380 ns after the edge through the delay, which gives -1.9, -5.6
and +0.3 mV at code 16 at tt, ss_cold and ff_hot (one run a corner outside
signoff).

Pilot fixed from the quasi-static chain
---------------------------------------

The first calibration model took each code's steady step against no carrier,
but the FSM takes its baseline at the code-0 park with the pilot on, so the
real step is that of code k less that of code 0. The pilot of -42.1 dBm then
sat only 1.7 dB above half count at ss_cold's best code against the rule's
3 dB, and ss_cold's window held codes 10 to 15 (model, extracted core).
``make constants`` fixed V_TH at 41.2 mV and the pilot at -40.9 dBm from the
real-number model, which gives 3.0 dB at that code.

Calibrated code one below the best at ss_cold
---------------------------------------------

ss_cold's window then ran from code 8 to 17, and (first + last) >> 1 gave code
12, with 9.7 dB of return loss against 13.6 dB at the best code 13 (band deck
of the model bench, extracted core), because the gain falls more slowly below
the best code than above it. Two searches were dropped: windows of 2.0 to
4.5 dB chose a 380 um 1:3 transformer with 9.95 dB at ss_cold's code 13, and
the same with the midpoint rounded up a 300 um 1:4 with 8.8 dB at ff_hot
(search model). The FSM now rounds up, (first + last + 1) >> 1, with the balun
kept, which lands on codes 17, 13 and 21 with 12.1, 13.6 and 11.7 dB (model).
The search still ranks the balun with the rounded-down rule.

Soft limit fitted only inside the staircase
-------------------------------------------

With a feedback capacitor three times too large, the staircase of up to
120 nA never reached the amplifier's limit and the soft-limit fit stopped the
model bench, which a planted fault must not do. Steps of 200 nA and 300 nA
were added, and the fit is within 21 mV over the staircase at tt against
7.8 mV before. The model's baseband at -35 dBm moved from 367 to 357 mV at
code 17.

Sensitivity limited by the noise on the zeros
---------------------------------------------

bb_out carried 12.8 mV rms at tt from 10 Hz to 100 MHz (.noise, extracted
core), against the 5.8 mV that the budget's 0.23 mV at det_out gives, two
thirds of it the pair's and the replica's flicker. V_TH of 41.2 mV sat 2.2
sigma above the zeros, for a floor of 1.3e-2 at tt and 4.6e-2 at ff_hot
(sign-off run on bf54165). On schematic copies of the detector, four times the
gate area (W 10, L 0.8) gave 9.3 mV and a floor of 1.1e-3, and with 0.3 pF
more on bb_out 7.9 mV and -42.4 dBm at tt but 2.7e-3 at ff_hot (model bench).
Each needs the detector drawn and the balun searched again, so none went in,
and the row stayed in signoff/pending.

Detector fit unstable at ss_cold
--------------------------------

A sixth-order polynomial of det_out(v) over plus and minus 60 mV gave k2 of
16.6 and 5.7 for two sweeps under 1 mV apart at ss_cold, where the pair leaves
square law inside that range. The second, in the sign-off run on 3ffc2f4, left
no code above half count, so the calibration fell back to code 0 and return
loss and gain failed there. The fit averages a spline of the sweep over a
carrier cycle at 16 amplitudes up to 60 mV and fits k2 and k4 to those falls,
which gives 16.58 and 16.56.

Bit errors counted with the better sign
---------------------------------------

The noisy error count took the threshold error's sign from a function that
already returned the worse of both, so it ran with the first sign, which
helps the ones, and counted 2 errors where the estimate gave 20. Each sign is
scored on its own and the count runs with the worse.

Coil scaled in one copy only
----------------------------

signoff's netlist holds the coil twice, as its own cell and beside the balun,
and the coil scaling insisted on one copy, so every coil-scale run of the
model bench stopped. Every copy is scaled.

Model testbenches without a reset edge
--------------------------------------

Both model testbenches started with rst_n already low, so the FSM's
asynchronous reset saw no edge and its outputs stayed unknown for 500 ns,
which the chain took as listening. rst_n now falls at 0.1 ns, as the POR
pulls it.

Baseline with no DC path
------------------------

The feedback string of three back-to-back pfet_01v8 diode pairs conducted
about 1e-24 S at tt, far below the 1e-14 S that sum's diffusions leak, so with
the clock stopped bb_out - vref reached +104 mV at ff_hot within 5 s and
-449 mV at tt within 300 s. Every bench had started its bits within 1.5 us of
a reset, and the AC and .noise decks shorted Cf at DC with a 1e30 H inductor,
which hid it. The string is an nfet and a pfet in series whose gates a fixed
drive from vref holds through replicas of 100 times the width, each fed about
50 pA from ib_ota. It conducts about 13 pS at every corner (dc_path bench), a
high-pass corner of 93 to 161 Hz, and the aids are gone from every deck.

DC path bias outside the kit's bins
-----------------------------------

The divider from ib_ota was first an nfet_01v8 at W = 1 um and L = 40 um, which
no model bin covers, then W = 0.42 um and L = 20 um, whose bin fails its
parameter check at ss (Pclm negative). It is W = 0.5 um and L = 20 um.

DC path saturating unevenly
---------------------------

With the same current in both replicas the path passed 1.3 pA one way and
0.6 pA the other at 0.55 V (dc_path bench, tt), because the pfet's current
rises faster with its drain voltage once it saturates. The nfet replica
carries 68 pA and the pfet's 48 pA, which gives 0.56 and 0.83 pA.

Listening offset of the amplifier
---------------------------------

With the DC path in place the listening bb_out rested 1.8 mV below vref at tt,
because the reference side's drains sit on xr, below out, and 30 samples gave
-6.7 to +3.0 mV at 3 sigma against 5 mV (listen bench). xps 5% wider centred
the mean at -0.1 mV (-4.9 to +4.7 mV, later -5.04 mV after another device
moved the seeded draws), and both input pairs at twice the width give 1.16 mV
sigma and -3.6 to +3.3 mV. The rest level still moves to -1.8 mV at ss_cold
and +2.3 mV at ff_hot.

Listening rest level over the corners
-------------------------------------

The listening bb_out rested +2.62, -0.13 and -1.83 mV from vref at ff_hot, tt
and ss_cold (listen bench, extracted core), 2.30 mV of ff_hot's in the
amplifier (scratch copy of the listen deck). The reference pair's drains sat
on xr, which moves from 0.56 V at ss_cold to 1.11 V at ff_hot, while the
output pair's are held near vref, so the drains differed by up to 0.73 V
(pfet, ss_cold). Cascodes on the reference drains, on the output cascodes'
gates, put the drains within 0.1 V at every corner. The pfet cascode is at
L = 0.35, the compensation 0.4 pF and xps 21.2 um against xpr's 21 um, for
50.1 degrees of inner margin at ff_hot. The listen bench gives (signoff sim,
30 samples, extracted core, reset switches of Baseband offset):

=========  ===========  ==========  ===========  ==================
Corner     Rest before  Rest after  Sigma after  3-sigma band
=========  ===========  ==========  ===========  ==================
ff_hot     +2.62 mV     -0.03 mV    1.30 mV      -3.87 to +3.93 mV
tt         -0.13 mV     -0.86 mV    1.10 mV      -4.15 to +2.47 mV
ss_cold    -1.83 mV     -0.97 mV    1.10 mV      -4.26 to +2.36 mV
=========  ===========  ==========  ===========  ==================

Middle node of the DC path
--------------------------

The node between the DC path's two devices has under 1 fF between two
picoamp devices, so a reset edge threw it far enough that one mismatch sample
at ff_hot stopped on 'Timestep too small' (listen bench). An 8 fF capacitor to
vss holds it.

Replica noise at bb_out
-----------------------

With the noise counted from 0.01 Hz, bb_out carried 13.1 mV rms at ff_hot,
37% of it the replica's flicker through its 5 kHz filter (.noise, extracted
core). det_ref now reaches Cin' through a pfet pseudo-resistor of about 60 pS
onto 4.8 pF, a pole near 2 Hz, split between vdd and vss to follow a supply
move as det_out does, and shorted while bb_rst is high so that it settles at
power-up and in calibration. The replica's share fell to 0.03% and bb_out's
noise to 10.4 mV at ff_hot.

Filtered reference off the supply
---------------------------------

The first split assumed that Cin' loads the filtered node like a capacitor to
ground, but the (+) node floats, so the node followed vdd at 0.945 against
det_out's 0.891 at 1 kHz (tt), and a 10 mV supply step left bb_out 15.2 mV
off rest 20 us later against the 15 mV row (supply_step, tt). The capacitor
to vss is 15.5 um square, which gives 0.891 at tt. det_out's ratio moves with
the corner (0.915 at ss_cold, 0.882 at ff_hot), so about 0.5 V/V of mid-band
supply gain remains.

Sensitivity with the noise counted from 0.01 Hz
-----------------------------------------------

With the noise from 0.01 Hz and the listening offset in the threshold error,
the step at -42 dBm was 84.8, 82.3 and 68.6 mV at tt, ss_cold and ff_hot and
the noise 12.2, 9.5 and 13.1 mV rms, for -40.12, -40.58 and -38.67 dBm (model
bench, extracted core). ff_hot needs about 7.5 mV of noise for one threshold
to clear its zeros and ones. The replica filter took ff_hot to 10.4 mV, and
``make constants`` put V_TH at 45.9 mV and the pilot at -40.3 dBm, for -40.27,
-40.53 and -38.75 dBm. 0.58 pF more on bb_out gave 11.1 mV but a 67.5 mV step
and -38.88 dBm, and was not kept. 94% of what is left at ff_hot is the
detector pair and its load, so the row stayed in signoff/pending.

Supply rejection with the DC path
---------------------------------

The DC path removed the low-frequency part (0.50 V/V at 1 uHz against
10.4 V/V near 0.4 Hz), and what is left is the peak above 100 kHz, where
det_out rolls off through R_L and Cin while det_ref follows vdd through its
capacitors: 5.1, 4.3 and 5.2 V/V at tt, ss_cold and ff_hot with the replica
filter (supply_step). ib_det also reaches bb_out at up to 2.1 V/V at ff_hot,
where ct follows ib_det above the filter's 2 Hz. The row stays in
signoff/pending.

CI time
-------

A clean-clone ``.ci/run`` of 78a50fb took 71 minutes and 470 CPU-minutes, 56
of them in the receiver's spec stage, against the 30 minutes aimed at, with
nothing else running. The benches no longer stop on a wall-clock limit of
their own, each code_step sequence is a bench with one ngspice, and the model
bench leaves the seeded calibrations and counted errors to ``make
model-sweeps``. The pattern (about 25 minutes a corner), the four code_step
sequences, start-up and the supply steps fill the 8 cores, and shorter runs
would judge less than their rows ask, so none was cut.

Model above the transistors at ss_cold
--------------------------------------

With the pattern from the listening state, model and transistors agreed within
0.02 dB at tt and 0.38 dB at ff_hot on the baseband step at -35 dBm, but at
ss_cold the model gave 389 mV against 336 mV, 1.27 dB, over the own row's
1 dB (CI run on 78a50fb). No cause was found at first (next note).

Model above the transistors at ss_cold, cause found
---------------------------------------------------

The chain model took the detector's conversion with the centre-tap bypass
closed, as in the sweep, also for the bits after done, where it is open.
Opening it lowers ct by 1.6, 7.5 and 3.8 mV and the conversion by 0.25, 1.34
and 0.49 dB at tt, ss_cold and ff_hot (model bench, extracted core), the
1.27 dB of ss_cold. The model measures the detector in both states, the
closed one for the counts and the open one after done. The loss stays in the
design, and a feed whose zero-drive level matched the bias diode's would
remove it.

Listening detector sweep scattered by the floating centre tap
-------------------------------------------------------------

The first DC sweep with the bypass open drove the gates about v(ct) on the
bench's own 268 Gohm feed, which the DC solution converges to a few
microvolts only, so det_out scattered by 20 to 40 uV, the sweep's asymmetry
reached 42 uV and k4 came out -30.7 /V^3 against +38.3 closed (model,
extracted core, tt). Tighter abstol and vntol did not help, and reltol 1e-6
took 117 s and still left a broken point. The gates follow a fixed source at
the listening receiver's own ct from the small-signal deck's operating point,
which keeps the sweep symmetric within 0.01 uV (k2 15.67, k4 40.0 at tt), and
that ct sits within 0.34 mV of the bench's at ss_cold.

Floating nodes drift with the default absolute tolerance
--------------------------------------------------------

With abstol at the default of 1 pA, ct (268 Gohm, 10.8 pF) and bb_out climbed
under a carrier, and the long-burst bench's zeros sat 0.86 V_TH above vref
after the carrier at tt, against 0.25 V_TH for its row. abstol alone sets the
drift. Every transient through ct, sum or plus sets abstol 1e-13, which keeps
a free ct within 0.25 uV/us of a resolved held run at tt, 0.04 uV/us at ff_hot
and 0.09 uV/us at ss_cold, inside the 0.5 uV/us aimed at (Tolerance studies).

Tank amplitude set by the step
------------------------------

A trapezoidal step h makes the tank respond as if driven (wh)^2/12 above the
carrier, so the secondary's transient amplitude read low, by 1.64% at tt at a
60 ps step. A fixed 45 ps ceiling would hold the carrier-off half of a pattern
to the same step, so three idle 1 pF capacitors outside the receiver, driven
at 2.87 GHz while the carrier is on (the step pacer), ask for about 45 ps then
and nothing while it is off (Tolerance studies).

DC path under a clip
--------------------

A strong burst clips the OTA, sum falls below vref and bb_out rises above it.
With the nfet on sum and the pfet on bb_out, the device on sum took sum's fall
as extra drive, and a copy of the path passed 1.5 nA at tt with sum 0.22 V
below vref and bb_out 0.38 V above it. The pfet sits on sum and the nfet on
bb_out, so under a clip both sources are on the middle node, which stays near
vref. The path passes 0.80, 0.83 and 1.02 pA at worst over the clip's range at
tt, ff_hot and ss_cold, and 0.0069 to 0.0090 fC in an 8 us clip (dc_path).

Drives referenced to bb_out, abandoned
--------------------------------------

Three ways of taking the DC path's drives from bb_out failed (scratch runs of
the dc_path and listen decks). With the lvt pfet's well on vdd, body effect
raised the clipped current to 180 to 600 pA. With the well on bb_out, the lvt
replica's drive at ff_hot fell to 0.1 mV and the path passed 86 pA. The nfet's
gate coupled to sum pushed the replicas' current into sum (68 mV of listening
drift at ff_hot), and held to vref it trapped 3.5 fC on the middle node, still
owed to sum 2 us after an 8 us clip at tt.

High-pass corner over mismatch
------------------------------

The DC path's single w 0.42 l 4 devices spread f_hp to about 350 Hz at 3 sigma
at ff_hot, over the own row's 300 Hz. Four times the area in the path alone
left ss_cold at 42.6 Hz, because the drives' mirrors carry the same mismatch,
and mirrors of 2 x 2 units put 2 of 30 samples near 260 Hz. With the path and
mirrors as two parallel w 0.42 l 8 devices each, f_hp is 86.5 to 237.3 Hz at
ff_hot and 59.8 to 250.1 Hz at ss_cold at 3 sigma of 30 samples (listen deck).

Reset switch leak under a clip
------------------------------

The feedback side's reset switch sat in the vref well, so when a -20 dBm burst
clipped bb_out 0.68 V above vref at ss_cold its diffusion forward-biased and
passed 294 pA into sum (DC check of the switch). The strong-burst bench gave 2
errors, with the zeros 305 mV low after the strong bits. In a well on bb_out
the switch passes 1.1 pA and the bench slices every bit right, the zeros 53 to
58 mV low (strong_burst, ss_cold, extracted core), so about 0.8 fC still
reaches sum during the clip by a route that the dc_path bench does not see.

Comparator decisions with only the carrier paced
------------------------------------------------

With the step pacer on the carrier alone, the pattern at ff_hot sliced bb_out
44 mV under vth as a one at 34.5 and 36.5 us, after its last one (CI run on
0ec75dd). The comparator's internal charges sit under the default chgtol of
1e-14 C, so their truncation error hardly limits the step after a clock edge.
The pattern and strong-burst transients also pace the steps for 30 ns at every
clock edge (the edge pacer), for about 9% more points, and the pattern at
ff_hot then sliced right (Tolerance studies).

High-pass corner over mismatch in signoff's samples
---------------------------------------------------

signoff's 30 samples gave f_hp of 27.6 to 310.1 Hz at ss_cold at 3 sigma
(signoff sim of the listen bench) and 73.6 to 263.5 Hz at ff_hot (CI run on
0ec75dd). The kit's mismatch divides each threshold's spread by the square
root of w, l and mult, and the netlist gave its multi-unit devices m alone, so
the replicas of 100 units, the dividers' diodes and the filter's 30-unit copy
drew one unit's spread (an m = 100 nfet's log current spread by 0.105 over 12
seeds, 0.0106 with mult = 100). With mult beside m the listen bench gives
102.8 to 233.8, 117.0 to 219.5 and 100.9 to 211.8 Hz at ss_cold, ff_hot and tt
(signoff sim, 30 samples).

CI time with the long transients
--------------------------------

The clean-clone ``.ci/run`` of 0ec75dd took 96 minutes in the receiver's spec
stage alone, against 56 on 78a50fb, because signoff starts benches in row
order and the long burst started 42 minutes in, so the long transients' rows
now come first. Later runs passed in 5901 s on 1ad4e43, 101.9 minutes on
0cc71cc, 90.9 on 3152b25 and 94.9 on b4305c8. Along the way the startup bench
moved to reltol 1e-3, the comparator bench's ramp narrowed to 15 mV either
side of vth and it read power from its first 12 us (-6.33 and +5.90 mV at tt
against -6.0 and +5.45 mV), and the OTA's overload transient moved to
``benches/ota_recovery.sp``. The long burst (61 to 65 minutes) is the critical
path by itself, 46% of it in the extracted bank's 124 switch and dummy
devices.

Pattern tolerances against a tight run
--------------------------------------

A strong carrier had left a false baseline under the shared tolerances (R47),
so the pattern bench at -35 dBm (abstol 1e-13) was checked at ff_hot, where
that residue was largest, against a tight run. The two sliced alike and
differed by at most 0.53 mV, so the bench kept its tolerances (Tolerance
studies).

Comparator latch pulses with long latch devices
-----------------------------------------------

The first comparator sized for less offset had its pair at w 8, l 3 and its
latch at four times its area with l = 1. At ff_hot it read -6.73 and +4.00 mV
at 3 sigma and a hysteresis of -10.5 to 0 mV (signoff sim, 30 samples),
because within about 10 mV of balance each rising edge set the SR latch for
under 1 ns. At l = 1 the latch regenerates so slowly that both its nodes fell
under the isolating inverters' threshold, and the bench took the first pulse
as the switching point. The latch keeps l = 0.5 and takes its area in width,
for a hysteresis of -0.5 to +1.0 mV at ff_hot, and the pair is 18 um2 a
device, 0.72 uW at tt and 1.03 to 1.07 uW at ff_hot (1.30 uW at first).

False baseline after a -15 dBm burst
------------------------------------

With its strong bits at -15 dBm and the shared tolerances (abstol 1e-13), the
strong-burst bench gave 2 errors at ss_cold, the zeros after the strong bits
52.4 and 53.2 mV above vref. bb_out clips near 683 mV and sum about 652 mV
below vref, and a tight run puts the zeros within 0.5 mV of vref, so the
offset is the simulator's charge error on the floating feedback nodes. The
bench sets vntol 1e-10 in its own deck, so no other bench changes (Tolerance
studies).

Detector pair's flicker
-----------------------

With the pair, replica and bias diode on nfet_01v8 at w 5, l 0.4, about half
of bb_out's noise power at ff_hot was the pair's flicker
(benches/detector.sp). On nfet_01v8_lvt, redrawn and with the balun searched
again, bb_out's noise at ff_hot fell from 10.22 to 7.79 mV rms and the model
bench met sensitivity at every corner, but supply_excursion failed in the CI
run on 4b43f10 (17.1 mV at ff_hot against 15 mV). The OTA's quiet filter set
the (+) side's share at 0.891 while the lvt pair's det_out took 0.831 to
0.869. quiet's vss unit is now 19 um, about 0.85 of a step, for 7.14, 1.96 and
4.18 mV at ff_hot, tt and ss_cold (``signoff sim`` of supply_step, extracted
core).

Power read on a 10 ns grid
--------------------------

The power bench averaged the supply current after ``linearize`` at 10 ns,
which misses most of the comparator's and clock buffer's 1 to 2 ns pulses. It
read 9.09 uW at tt against 9.37 uW on the simulator's own points, and 9.12
against 9.78 uW with the larger comparator. The bench takes the time-weighted
mean of the simulator's points, 9.78 uW, and 10.08 uW with the lvt detector
(``signoff sim`` of the power bench).

Coarser step pacer for the strong burst
---------------------------------------

The strong-burst bench judges bit errors only, so its step pacer was tried at
half frequency to save CPU time. The zeros after the strong bits moved several
millivolts from the tight run and the weak ones read 4.4% low, so the bench
keeps the 45 ps pacer (Tolerance studies).

Strong burst's length in CI
---------------------------

At -15 dBm with vntol 1e-10 the strong burst of 1011 and 1010 would take about
76 minutes in CI (3,897 CPU-seconds in ``signoff sim`` on a loaded machine,
against 54 minutes in CI at -20 dBm with the shared tolerances), starting
about 16 minutes into the rows, so CI would pass 100 minutes. The weak part is
one weak one and its zero (1011 then 10), because in the four runs at -15 dBm
the second weak zero sat within 0.8 mV of the first and the second weak one
within 2 mV.

Model's bit error rate at the top of the input range
----------------------------------------------------

With V_TH at 38.0 mV and the lvt detector the model's curve at ff_hot rose
from 5.6e-4 at -16 dBm to 2.0e-3 at -15 dBm, and with nfet_01v8 at V_TH
45.5 mV to 3.3e-3 (model bench, ``signoff sim``), while tt and ss_cold stayed
below 1e-6. The likely cause, the baseband's tail after a clipped one, was
not read bit by bit, and ber_to_top stayed pending (Model's amplifier after a
clipped one).

Baseband bandwidth after the reference cascodes
-----------------------------------------------

The reference-side cascodes and the tail's 0.4 pF lowered the closed-loop
bandwidth from 0.83 to 0.35 MHz at ff_hot and from 1.09 to 0.47 MHz at ss_cold
(0.41 MHz at tt, model bench and ota bench), against the plan's 1 MHz (R6).
No row holds it. The pattern decides 2 and 3 us into each bit, far beyond the
tail at -35 dBm, and the narrower band lowers the noise. No run has separated
the cascodes' share from the capacitor's, and the bandwidth is not restored.

Listening offset with the lvt detector
--------------------------------------

With the lvt detector the listen bench at ff_hot gave -4.48 and +3.82 mV at 3
sigma, outside listen_offset_budget's 4.0 mV, against -3.87 and +3.93 mV
before (``signoff sim``, extracted core), with the rest level at -0.03 mV. The
likely cause, not shown by a run, is that the detector's own draws move the
OTA's samples. The OTA's pfet pair is half as wide again (W = 31.8 and 31.5),
which gives -3.70 and +3.81 mV for 2% of gain and bandwidth (0.343 against
0.350 MHz, ota bench). Twice the width gave -3.16 and +3.86 mV for 4%.

Supply rejection, the quiet node's roll-off
-------------------------------------------

At ff_hot det_out took 0.832 of a supply move up to about 100 kHz and 0.52 to
0.56 from 2 to 10 MHz, while quiet took 0.850 everywhere, so bb_out peaked at
3.87 V/V near 400 kHz (AC of the supply_step receiver). Five of quiet's six
vdd units behind a high_po resistor brought the supply path to 0.95, 1.24 and
0.89 V/V at tt, ss_cold and ff_hot, but ib_det still reached bb_out at
3.51 V/V at ff_hot through ct, and a quiet pole near 800 Hz gave 1.14 V/V with
0.24 dB more noise (scratch AC decks, ``python3 -m oxwake.noise``). The change
was taken out, because code_step at ff_hot left 0.246 and 0.256 of
V_TH = 36.4 mV at code 1 and the final step, against code_step_fraction's
0.2417 (``signoff sim`` of code_step_1 and code_step_final).

More detector current, paid by the OTA
--------------------------------------

The ib_det mirror doubled in width gave 163 nA at tt and 2 x 818 nA in the
pair with R_L kept, and the OTA's tail and cascode bias at 0.735 of their
current kept listen_uw at 9.86 uW. At ff_hot S at -42 dBm rose from 76.3 to
93.7 mV, and the sensitivity moved from -42.06 to -43.11 dBm (model bench, V_TH
45.5 mV). But the closed-loop bandwidth fell from 0.350 to 0.279 MHz at ff_hot,
and ber_to_top rose to 1.95e-2 at ff_hot and 5.9e-3 at tt, at the zero after
PRBS9's nine ones, where the former bandwidth gives 1.8e-6. The change was not
kept, and with the OTA's full current listen_uw would be about 11.35 uW.

Pattern against a tight run, lvt detector
-----------------------------------------

With the lvt detector the pattern at ff_hot was checked again against a tight
run. Both sliced 10110010, and the bench's decisions sat above the tight run's
by up to 0.98 mV, rising along the pattern, so the shared tolerances held
within 1 mV but drift with length (Tolerance studies).

Model's amplifier after a clipped one
-------------------------------------

The chain model's amplifier state was unbounded, so each -15 dBm bit pulled
the baseline down by about 178 mV. The zero after a strong one read 29.6 and
-121.5 mV in the model against 4.09 and -0.08 mV on transistors (strong_burst,
ff_hot, code 21, extracted core, tight tolerances). The state is held to its
drive or to a reach fitted on an overload deck of the block (312.6, 492.7 and
629.7 mV at ff_hot, tt and ss_cold), within 2.6 and 4.7 mV of the tight runs
at ff_hot and ss_cold, and on the receiver of the CI run on 0236f6c ber_to_top
is 4.97e-7, 5.14e-5 and 9.54e-6 at tt, ss_cold and ff_hot. The same runs
showed the strong-burst bench's tolerances failing at ff_hot, so it ran at
ss_cold alone (Tolerance studies).

More detector current with the held amplifier model
---------------------------------------------------

With the state held, the same detector change (ib_det mirror at W = 9.44,
2 x 819 nA, the OTA's tail at 2.2 uA) no longer broke ber_to_top (9.97e-6,
1.15e-4 and 8.93e-7 at tt, ss_cold and ff_hot, ``signoff sim``), so the
earlier failure was the model's. But code_step at ff_hot left 11.20 mV in the
final step, over its 11 mV and 0.300 of V_TH against 0.2417, with bb_out
4.8 mV under vref after the reset against 2.4 mV in the CI run on 0236f6c. The
OTA keeps its 3.0 uA tail, so listen_uw is 11.35 uW at tt, inside the
specification's 12 uW but over the design's 10 uW, and code_step at ff_hot is
7.81 mV.

Quiet filter's split with more detector current
-----------------------------------------------

At 2 x 819 nA det_out takes 0.752, 0.774 and 0.811 of a supply move at ff_hot,
tt and ss_cold, against 0.831 to 0.869 before, so quiet's 19 um vss unit no
longer matched. With the tail at 2.2 uA a 24 um unit left 13.24 and 5.88 mV at
ff_hot and ss_cold after a 10 mV step, 24.8 um 10.83 and 8.18 mV and 25.2 um
9.60 and 12.62 mV, so the unit is 24.8 um. With the full tail the step leaves
0.90, 8.29 and 9.17 mV at tt, ss_cold and ff_hot (``signoff sim`` of
supply_step), and supply_rejection rose from 3.96, 3.54 and 3.76 V/V to 4.70,
4.04 and 4.58 V/V.

Sensitivity's margin at ff_hot
------------------------------

The sensitivity row was met with 0.58 dB of margin at ff_hot against the
design's 1 dB (CI run on 0236f6c). ``make constants`` had placed V_TH where the
zeros at tt and the ones at ff_hot cleared -42 dBm by the same margin, so a
larger step at ff_hot also raised V_TH. It now places V_TH at -43 dBm, the row
less the design's margin, 37.8 mV with both 4.73 sigma clear, and the CI run
on 6f29090 gave -44.64, -44.36 and -43.47 dBm, ber_to_top 3.2e-6, 4.1e-5 and
1.3e-7 and code_step at ff_hot 7.77 mV.

Half-current copies in the bias mirrors
---------------------------------------

Halving the ibias branch into xpbdiode by sizing missed: xinmir at w = 0.5
carried 59.0 nA and at l = 8 62.1 nA instead of 50 nA, and xpota at w = 2
sourced 1.05 times xpbdiode's current at w = 1 (copy of benches/bias.sp, tt),
because the threshold moves with W and L at these sizes and weak inversion
multiplies it. The copies are made of the diodes' own units, xinmir two
w = 1, l = 4 units in series and xpota two in parallel, which gives 50.1 nA
and 100.6, 98.2 and 103.3 nA of ib_ota at tt, ss_cold and ff_hot
(benches/bias.sp).

Cascode bias at a third of its current
--------------------------------------

The cascode gates were biased by 284 nA through xsn and xbn and 54 nA through
xsp and xbp at tt. xsn at l = 2.2 for 82 nA with xbn kept dropped vcn by
120 mV and left 0.09 V across the nfet pair at tt, out of saturation. xbn at
l = 25 would not run (the lvt models stop at l = 8), and xsn at l = 0.5
carried 435 nA. xbn is three l = 8 units in series and xbp an l = 8 and an
l = 2 unit, with xsn at l = 1.5 (105 nA) and xsp at l = 12 (21 nA), which put
vcn within 55 mV and vcp within 10 mV of their former levels at every corner.
The reference side's nfet cascode has 0.09 V across it at ss_cold, against
0.13 V before.

Listening offset with the leaner OTA
------------------------------------

With the pairs at 2 x 1.26 uA, the replica at an eighth and the leaner bias
block, the listening offset at ff_hot was -3.25 and +4.26 mV at 3 sigma with
xps at 31.8 um, outside listen_offset_budget's 4 mV (listen bench, 30
samples). xps at 31.5 um gave -3.58 and +3.93 mV, and at 31.3 um -3.81 and
+3.72 mV, which is the design.

Detector fall folded over at the top of the input range
-------------------------------------------------------

With the leaner receiver the model's bit error rate at ff_hot was 0.607 at
-15 dBm and 3.9e-8 at -16 dBm, so ber_to_top failed (``signoff run``, model).
The fit gave k4 = -259 /V3 against -84 /V3 before, poorly set because it
covers small amplitudes only, and k2 a^2 + k4 a^4 peaks at
a = sqrt(k2 / (-2 k4)), 0.21 V, and reaches zero at 0.30 V, while -15 dBm
gives about 0.32 V, so the model's strong ones had no step. The transistors'
fall keeps rising toward det_out's floor (0.69 V at 0.24 V in the same sweep).
The chain model holds the fall at its peak past it.

Strong burst at ff_hot against a tight run
------------------------------------------

The strong-burst bench's tolerances were not shown to hold at ff_hot, because
its tight run there did not finish within the bench's 120 minutes beside other
runs, and a cheaper candidate is not known to be within 1 mV of the settled
answer either. The bench kept its tolerances and ss_cold, and
strong_burst_tolerance stayed in signoff/pending (Tolerance studies).

Balun search's windows from the measured offsets
------------------------------------------------

The comparator's and the reset's offsets move half count by -0.69 and +0.81 dB
at V_TH = 38.0 mV. Over every corner and coil scale the pilot's margins of
2.09 to 4.12 dB (CI run on 450c3b9) gave windows 1.30 to 5.05 dB deep, and the
search chose a 380 um 1:3 transformer, while the design's network lands on
code 20 at ff_hot with 8.39 dB for windows 1.45 to 1.50 and 2.05 to 2.20 dB
deep (search model). Each corner now takes its margin at the nominal coil, the
only one the search models (a pilot_margin row), for windows of 2.90 to
4.55 dB at tt and 2.30 to 3.95 dB at ss_cold and ff_hot, and the search chose
the design's network, with ff_hot 0.1 dB of depth above the windows that land
on code 20. Its landings give 9.76 to 9.79 dB at ff_hot with the coil at 0.9
and 1.1 and at ss_cold at 1.1 (model bench, CI run on 450c3b9), and the
specification's return-loss row is judged at the nominal coil.

Transients' tolerances against tighter runs, leaner receiver
------------------------------------------------------------

On the design of 450c3b9 the pattern at ff_hot left its zeros up to 1.43 mV
above a tight run, the strong burst at ff_hot with vntol 1e-10 left its last
zero about 3 mV above vntol 1e-11, and the long burst at tt left its zeros
after the carrier 2.85 mV above a tight run, with ct climbing 5.26 uV under
the carrier. The pattern's deck sets vntol 1e-10 and the strong-burst deck
vntol 1e-11, and the long burst kept its tolerances until the next note. No
run at reltol 1e-4 finished (Tolerance studies).

Long burst's tolerances, cheaper levers
---------------------------------------

Of vntol 1e-10, vntol 1e-11 and abstol 1e-15 alone, only abstol 1e-15 holds
the long burst's zeros after the carrier at tt within 0.08 mV of the tight
run, in the same number of steps, so the deck sets abstol 1e-15. The tight
run's carrier step is 2.9 to 3.6 mV (2.3 to 2.9%) higher, mostly from the
60 ps pace, which the bench accepts because it judges the baseline after the
carrier (long_burst_step in signoff/pending, Tolerance studies).

The pattern's vntol 1e-10 at tt and ss_cold
-------------------------------------------

vntol 1e-10 had been shown against a tight run at ff_hot only, while the CI
run on 95ab2e8 moved the pattern's zeros at tt and ss_cold by up to 5.7 mV
from the shared tolerances. Tight runs at tt and ss_cold hold every judged
decision within 0.57 and 0.49 mV, so vntol 1e-10 holds within 1 mV at every
corner. No run at reltol 1e-4 was made (Tolerance studies).

The strong burst's vntol 1e-11 against abstol 1e-15 and chgtol 1e-20
--------------------------------------------------------------------

At ss_cold a run with abstol 1e-15, vntol 1e-11 and chgtol 1e-20 put the
strong burst's last zero 1.05 mV above the bench's, from chgtol's finer steps,
since abstol 1e-15 alone moved nothing by more than 0.07 mV. chgtol 1e-20
costs about 1.5 times the points, about 25 minutes more on CI's critical path,
which would take CI past 100 minutes, so the bench kept its tolerances and the
miss is listed (strong_burst_tolerance in signoff/pending, Tolerance studies).

The strong burst at reltol 1e-4
-------------------------------

At ss_cold a run at reltol 1e-4, the tight run for a bench that clips the
OTA, put the strong burst's last zero 3.08 mV below the bench's, so the
residue after a clip is mostly the solver's and errs high, and the bench
misses a tight run there by 3 mV (strong_burst_tolerance in signoff/pending,
Tolerance studies).

ct's release and the first second of listening
-----------------------------------------------

The listen bench starts with ct where the feed holds it, so it cannot show the
release of ct at the end of calibration. Scratch copies of its nominal decks
(CI run on 95ab2e8, extracted core) held ct_hold high from 0.5 to 30 us, ended
the reset 256 clocks later as the FSM does, and listened for 600 s. ct fell by
1.0, 4.3 and 2.4 mV at tt, ss_cold and ff_hot and settled by about 10, 300 and
1 s (a local time constant near 75 s at ss_cold). bb_out - vref stayed within
0.37 mV of the operating point's level from 1 ms on at tt and ss_cold, but at
ff_hot fell to -9.5 mV 2.1 ms after the reset's end, about V_TH/4, and rose to
+2.0 mV at 0.14 s, and every corner was back within 0.32 mV by 1 s and
0.001 mV by 10 s. With ct_hold held low the same run stayed between -0.09 and
+0.41 mV, so the excursion is ct's release. No row sees it (code_step_final
judges 64 decisions). It is not fixed, and the lever is ct's path at ff_hot,
where the feed's 4.3 Gohm puts ct's pole at a few hertz (release_settling in
signoff/pending).

KLU in the listening deck
-------------------------

With ``.option klu`` the listen bench's transient left its own operating point
from about 56 us on, and its drift grew with the step ceiling: 7.0 mV at 1 us,
32.5 mV at 10 us and 469 mV at the bench's 1 s at tt, against 1.17 and 1.25 mV
with the sparse solver, whose operating point agrees with KLU's to 0.1 uV. All
30 samples at tt then missed listen_drift. The cause is not found. The listen
deck keeps the sparse solver, and a test names it as the one transient deck
without KLU (signoff sim at tt on a02963a, Tolerance studies).

Long burst at a 90 ps pace
--------------------------

A pace of 90 ps in place of 60 ps (the pacer at 1.43 GHz) took the long burst
at tt from 539,700 to 360,860 accepted points, but moved the zeros after the
carrier to -1.76 mV and the tail's highest decision to -1.53 mV, 0.41 and
0.43 mV below the 60 ps run with KLU and 0.31 mV below the tight run's zeros.
That is within 0.5 mV but leaves almost none of the band, and the long burst
already fits CI's time on this machine, so the pace stays at 60 ps (signoff
sim of a copy on a02963a, Tolerance studies).

Strong burst at ff_hot against reltol 1e-4
------------------------------------------

1111 at -15 dBm then 010 at -35 dBm at ff_hot (code 21) sliced without error
both under the bench's tolerances and at reltol 1e-4, abstol 1e-14, vntol
1e-11 and KLU. The zeros after the clip read +16.96, +13.02, +14.21 and
+12.54 mV under the bench's tolerances and +5.06, +0.66, +2.01 and +0.10 mV
at reltol 1e-4, so the bench errs high by 11.9 to 12.4 mV, the ones agree
within 0.15 mV and the weak one reads 1.8 mV high. The bench's zero levels are
upper bounds there, and a reltol of 1e-4 would cost the bench about 3.1 times
its CPU time (signoff sim of copies on a02963a, Tolerance studies).

code_step read by its method
----------------------------

The code_step benches ran Gear at reltol 1e-4 and abstol 1e-13, which put the
worst counted decision after the final step at ff_hot (code 21) at 8.71 mV.
A run with trapezoidal steps at reltol 1e-4, abstol 1e-15, vntol 1e-10, the
edge pacer and KLU put it at 9.072 mV, 0.11 mV under code_step_fraction_final's
9.185 mV, and runs with chgtol 1e-20 under a 2 ns ceiling agree with it (9.122
mV trapezoidal, 9.064 mV Gear). Trapezoidal steps at reltol 1e-3 read 9.43 mV
whatever abstol, vntol and ceiling (2 to 10 ns) were tried, over the row. The
cause is the baseline's recovery after the reset, which the DC path drives with
about 0.1 pA: under the default chgtol of 1e-14 C the solver's charge error on
the amplifier's floating nodes sets the drift over the count, down by about
1 mV in the cheap runs and flat in the tight ones. After codes 1, 16 and 31,
where ct is held, trapezoidal steps at reltol 1e-3 hold the worst decision
within 0.25 to 0.34 mV of the tight run and every decision within 0.49 mV, so
those benches take them. The final step's margin leaves a band of 0.028 mV,
which only Gear at reltol 1e-4 with abstol 1e-15, vntol 1e-10, chgtol 1e-20 and
a 2 ns ceiling holds (0.008 mV), so code_step_final runs that at every corner
(signoff sim of copies on a02963a and b058406, Tolerance studies). The row
holds with 0.11 mV to spare, less than the 0.26 mV by which the tight runs
themselves differ at single decisions early in the count, where the run with
the pacer starts 0.25 mV higher and still falls at the count's end. What sets it is the reset's residue at done and
ct's release 256 clocks before it (release_settling in signoff/pending).

The quiet shelf and the reset
-----------------------------

With two of quiet's three vdd units behind 157 um of res_high_po, code_step_1
read 8.225 mV at ff_hot against 8.034 mV without the shelf. With the short
across the replica filter's path replaced by an ideal switch it read 8.008 mV,
and the ideal switch alone 8.046 mV (signoff sim of copies on 323c3c8, code
21). quiet jumps by 90 to 140 uV when the short and then the (+) side's reset
switch open, and behind the shelf part of that charge moves onto the returned
units over about half a microsecond, after the two sides' reset has opened, so
the (+) node follows it.

Centre-tap feed at a quarter of its width
-----------------------------------------

A feed of w = 1 in place of w = 4 took ib_det's path to bb_out at ff_hot from
4.2 to 0.98 V/V (AC of copies of the supply_step receiver on 323c3c8). But at
ss_cold ct then sat 19 mV under ib_det in the operating point, against 4.3 mV,
and det_out rose from 1.000 to 1.186 V, about a fifth less current in the pair,
because the feed at zero drive in the cold passes less than the simulator's
1e-15 S at each junction on ct draws. The feed keeps its width.

Supply path with a faster quiet pole
------------------------------------

Two of quiet's vdd units returned through 270 um of res_high_po shape its
supply share like det_out's, and a replica filter pole near 1 kHz (the pseudo-
resistor 38 times a single replica unit's width, 0.85 to 2.3 kHz over the
corners) lets quiet follow det_ref, and with it ct, through the high-pass band.
With the comparator's kick cancellation trimmed to 0.95 of the pair,
supply_rejection was 0.87, 1.21 and 1.45 V/V at tt, ss_cold and ff_hot, 1.27
V/V of it from ib_det at ff_hot, and code_step_1 2.26, 2.35 and 0.89 mV
(signoff sim of copies on 323c3c8, extracted core). On the receiver with the
drawn bias and the split OTA it was 1.29 V/V at ff_hot. The pole adds about 6%
to bb_out's noise at every corner, from the replica's flicker above the high-
pass corner, and costs 0.16 dB of sensitivity at ff_hot (model bench), and a 10
mV supply step leaves 10.7 mV at ff_hot against 9.1 mV. With the cancellation
at the pair's width it raised code_step_1 at ff_hot from 7.62 to 8.42 mV, which
would take the final step over its row, and the trim moves the comparator's
offset at ff_hot to -3.62 and +3.67 mV at 3 sigma, over its 3.5 mV budget
(comparator bench, 30 samples). The change is therefore not in the design until
the comparator has margin on its budget (comparator_offset_margin in
signoff/pending). Shelves of 200, 300 and 450 um gave 1.71, 3.20 and 4.78 V/V
at the worst corner.

Kick cancellation at the pair's width
-------------------------------------

With the cancellation devices at the pair's width each falling clock edge kicks
bb_out by about -27 mV and each rising one by +12 mV, both with the sign of an
over-cancelled pair, and the OTA's 0.47 us recovery leaves about -8.6 mV of the
falling kick at each decision, which sets code_step (8.03 mV at code_step_1 at
ff_hot). At 0.94, 0.95, 0.96 and 0.97 of the width, with a pair of w = 10,
code_step_1 read 3.38, 0.76, 2.00 and 5.29 mV at ff_hot, and at 0.8 the pair's
own kick left 39.5 mV and 47 ones. At 0.95 of w = 6 it reads 1.14, 1.75 and
0.89 mV at tt, ss_cold and ff_hot (signoff sim, schematic comparator). code_step_final at ff_hot read 2.14 mV under the bench's method and 2.25 mV
with trapezoidal steps at reltol 1e-3. The trim is not in the design, because it moves the comparator's
offset over its budget (above).

Comparator pair for offset margin
---------------------------------

A pair of w = 10 at l = 3 gave -2.91 and +2.85 mV at 3 sigma at ff_hot and w =
12 -2.49 and +2.35 mV (comparator bench, 30 samples), against -3.49 and +3.29
mV at w = 6. With the cancellation at 0.95 of the pair's width, listen_uw rose
to 10.16 and 10.34 uW at tt against the design's 10 uW (power bench), because
the cancellation's and the pair's channel charge are drawn from the supply at
every clock. The pair keeps w = 6 (Comparator tail into a reservoir).

Drawn comparator
----------------

The comparator was drawn with the trimmed cancellation. Its first cut read a
mean offset of about -8 mV at tt, because p1 and p2, and o1 and o2, crossed the
axis at different heights (extracted totals 12.00 against 12.66 fF and 21.81
against 22.16 fF). Drawn as its own mirror image, with each pair crossing on
the axis, the pairs' totals agree within 0.06% and the mean sits within 0.2 mV
of the schematic's over 60 samples. But the extracted comparator's 30 samples,
drawn anew for its device count, read -4.18/+3.81, -3.74/+3.37 and -4.94/+4.59
mV at tt, ss_cold and ff_hot, and its wire capacitance takes listen_uw to 10.28
uW, so it is not in the design (comparator_drawn in signoff/pending). The
trimmed schematic itself read -3.95 and +3.58 mV at tt on seeds 31 to 60.

The reservoir comparator was drawn in the same rows, DRC and LVS clean in
18,590 um2. Its extracted wiring put 26 fF on o1 and o2, 20 fF on p1, p2 and
the tail and 58 fF on clki, against the schematic's 1 fF estimates, and the
low latch node then stopped at 0.73 V at tt, at the isolating inverters'
0.72 V threshold, so data_out never rose in a clocked copy of the comparator
bench. A 16 to 18 um reservoir made it decide but drew about 1.0 uW at tt.
A compact drawing with the latch beside the pair and the pair and
cancellation in common-centroid cross-quads, 8,401 um2, put 13 fF on o1, o2,
p1 and p2 and 25 fF on clki. It decides at every clock, its own configuration
passes with -2.52/+2.10, -2.23/+1.88 and -2.78/+2.36 mV at tt, ss_cold and
ff_hot (extracted, 30 samples), and listen_uw is 9.73 uW. But code_step_1 at
ff_hot read 18.5 mV against its 11 mV row, with bb_out 18.8 mV under vref
before the decisions, against 3.9 mV with the schematic comparator on the
same tree. Moving the hold nodes' coupling onto vss left 17.9 mV, so the
kick cancellation's balance on the extracted devices is the suspect, not yet
shown. Neither drawing is in the design.

OTA arrays kept in units
------------------------

Wide devices lose the narrow-width threshold shift of the 0.42 um units, by an
amount that moves with the corner: a wide pfet_01v8 at l = 4 needs 155 mV more
drive than the units at the same current density, and a wide lvt device needs
1.10 times the units' width at ss_cold and 3.5 times at ff_hot (DC check of
each array alone). With all six arrays set again on wide devices the high-pass
corner moved by -33% at ss_cold and +43% at ff_hot (ota bench). xpdiode and
xrn, whose errors cancel, are now four devices each and xpnd one. xrp and xrep
are now built of fewer units of the same width (DC path's pfet replica on
eight units), and xndiode keeps its 10 units.

Bias copies of one unit
-----------------------

The one w = 21 pfet that copied ib_det from the core's w = 2 pfets gave 4.76,
4.50 and 5.14 times the branch at tt, ss_cold and ff_hot, because narrow pfets
conduct more per micron by an amount that moves with the corner. Five units of
the core pfet copy the branch alone, so ib_det is 163.7, 132.4 and 213.2 nA at
tt, ss_cold and ff_hot against 162.9, 128.2 and 222.3 nA, with the wider PTAT
pair that spreads the branch the most of the sizes tried (171.1, 142.7 and
216.1 nA with the former pair, benches/bias.sp, schematic). At ff_hot 4% less
current in the pair costs 0.16 dB of sensitivity (model bench), and the balun
search now loads the detector with the new currents.

Listening offset with the wider nfet pair
-----------------------------------------

With the replica filter's pole near 1 kHz the nfet pair at twice its width gave
-2.82 and +2.88 mV at 3 sigma at ff_hot, against -3.53 and +3.37 mV at its
former width (listen bench, 30 samples, copies of the receiver with the drawn
bias and the split OTA). Without that pole, as in the design, the wider pair
gives -3.50 and +3.03 mV (CI run on 7fc6c37), 12% under the 4.0 mV bound, so
the listening offset's budget keeps less than the 25% of margin that a fresh
draw needs (listen_offset_margin in signoff/pending).

Pilot margins and the balun network
-----------------------------------

The drawn bias block's ib_det, 4% lower at ff_hot and 3% higher at ss_cold than
the former copy's, and the split OTA's arrays and wider nfet pair lowered the
pilot's margin over half count from 3.67 and 3.04 dB to 3.47 and 2.55 dB at tt
and ff_hot, outside their pilot_margin rows (model bench, copies of the
receiver). The OTA's arrays and cascode alone gave 2.96 dB at ff_hot. With the
margins re-fixed, the balun search's windows at tt and ff_hot were shallower,
and even windows of 3.5 to 3.6 and 2.9 to 3.0 dB left the 350 um network for
one of 380 um. With that network `make constants` put V_TH at 38.8 mV and the
pilot at -43.0 dBm, the margins came to 3.40, 3.01 and 2.45 dB, and the search
chose the same network again. The search's judging window moved from 3.5 to 3.0
dB, because ff_hot's windows now end at 3.3 dB, and with it the search chose
the same network.

Strong burst after the narrower reference cascode
-------------------------------------------------

In the CI run on 7fc6c37 the zeros after 1111 at -15 dBm at ff_hot read
+38.4/+35.6 and +37.0/+35.8 mV, 0.4 mV under V_TH = 38.8 mV, against +17.0 mV
at most in the CI run on 50b7b26, and without an error. Copies of the bench at
ff_hot put the rise on the reference side's nfet cascode: xcnr at W = 3 with
xps at 31.75 um alone gave 42.4 mV and two errors, the DC path's new arrays
alone 16.9 mV, the drawn bias alone 16.8 mV and the 380 um balun with its
constants alone 18.3 mV, and the split OTA with both OTA changes 42.4 mV and
two errors (signoff sim of copies, code 21). A run of the landed design at
reltol 1e-4, abstol 1e-14, vntol 1e-11 and KLU (4,227 s of transient) sliced
without error, with those zeros at +8.0/+4.0 and +5.7/+3.9 mV, so the bench's
tolerances now err high by 30 to 32 mV after the clip, against about 12 mV
before, and the circuit's own residue is about 3 to 5 mV above the 1011 and
1111 runs at reltol 1e-4 before the change. The errors row holds on an upper
bound that the solver alone could push over V_TH (strong_burst_tolerance in
signoff/pending).

Comparator tail into a reservoir
--------------------------------

A pair large enough for the offset's margin took listen_uw over 10 uW (above),
because at the end of each 500 ns evaluation the pair sat in triode with its
whole channel formed, and both that charge and the cancellation's were drawn
from vdd at every clock. The tail now discharges into a 13 um MIM reservoir
that is emptied at every precharge, so the pair turns itself off once the
reservoir has risen near its gates less a threshold. With the pair at w = 12
the comparator draws about 0.40 uW at tt against 0.72 uW, listen_uw is 9.53 uW,
and the offset's 3 sigma is -2.32/+2.20, -2.14/+1.96 and -2.36/+2.33 mV at tt,
ss_cold and ff_hot (comparator bench, 30 samples, schematic). Little of the
pair's channel is left when it turns off, so the cancellation shrank to 0.22
of the pair's width, and code_step_1 reads 1.91, 0.37 and 1.08 mV at tt,
ss_cold and ff_hot and code_step_final 3.60 mV at ff_hot, against 7.47 and
9.19 mV (signoff sim of copies on 2f2269d). At 10 um the reservoir left the
low latch node at 0.52 to 0.59 V, where the isolating inverters' crowbar
current raised the comparator's power by 60%, and the inverters are at l = 0.5
for the same reason. The change is not in the design, because with it the
pilot's margins moved out of their windows and the balun search no longer
settles (Pilot margins and the balun search's two networks).

Comparator bench's solver flips with the reservoir
--------------------------------------------------

Near balance the reservoir lets the latch nodes fall slowly, and Gear steps of
about 1 ns flipped the SR latch in the solver while both of its inputs were
low. data_out pulsed for about 14 ns before the decision, which read as
negative hysteresis of up to 5 mV in about half of the samples at ff_hot. With
chgtol 1e-16 and trtol 1 the comparator bench left every sample with 0.5 to
1.0 mV of hysteresis, and either option alone left such samples at tt or
ff_hot. The bench then takes about 15 s a sample against 8 s.

Model's baseband levels and the reservoir's kick
------------------------------------------------

With the reservoir comparator the pilot's margin over half count fell from
3.40, 3.01 and 2.45 dB to 2.84, 2.75 and 1.60 dB at tt, ss_cold and ff_hot
(model bench, copies on 2f2269d with the comparator, the OTA's pfet pair and
arrays, before the constants were fixed again). The front deck read each level
of bb_out as its mean over one clock period, and the reservoir comparator's
falling-edge kick of about -38 mV at ff_hot leaves that mean about 3.5 mV
under bb_out's level before the rising edges, where the comparator decides.
Read over the 20 ns before the rising edges, bb_out gave margins of 3.24,
3.05 and 2.08 dB with the constants fixed again (V_TH 39.9 mV, pilot -42.8
dBm), so the kick's mean explains about 0.25 dB of ff_hot's fall. That reading
is not in the design either. It was run only with the reservoir comparator,
and it changes what the model takes from every design.

Pilot margins and the balun search's two networks
-------------------------------------------------

With the reservoir comparator and the OTA's wider pfet pair the search, given
the margins that the model then printed, chose the 350 um network over the
380 um one. With the 350 um network `make constants` put V_TH at 37.9 mV and
the pilot at -42.5 dBm, the margins came to 3.33, 2.99 and 2.26 dB, and with
those windows the search chose the 380 um network again, whatever judging
window between 2.6 and 3.0 dB was tried (model bench and `make balun`, copies
on 2f2269d). The two networks differ by less than the search can tell once the
windows move by a few tenths of a decibel, so every change that moves the
margins can flip the balun. The comparator and the pfet pair wait on a search
that keeps its network within a stated margin of the other.

Supply shelf against the strong burst
-------------------------------------

With the reservoir comparator the quiet shelf and the replica pole near 1 kHz
(Supply path with a faster quiet pole) gave supply_rejection 0.86, 1.14 and
1.31 V/V at tt, ss_cold and ff_hot and code_step_1 2.24 mV at ff_hot. But the
strong burst at ff_hot then sliced two zeros as ones after the clip, with the
zeros up to 42.7 mV above vref, and the shelf on the former comparator 48.6
mV, against 31.1 mV and no error for the reservoir comparator alone (signoff
sim of copies on 2f2269d, bench tolerances, code 20). With the pole near 1 kHz
quiet follows det_ref's move under the clip through the high-pass band, which
the pole near 2 Hz holds off. No run at reltol 1e-4 was made, so the share of
the solver's error in those levels is not known. The shelf is not in the
design, and this is the fourth recorded attempt on supply_rejection.

Listening offset's shares
-------------------------

With mismatch on one group of devices at a time (the listen bench's operating
point at ff_hot, 60 samples each, the kit's models without their mismatch
switch on the other groups) the OTA's pfet pair gave 0.91 mV of the offset's
sigma, the nfet pair 0.58 mV, the input networks and DC path 0.18 mV and every
other group under 0.15 mV, of 1.19 mV with every device. The lvt pfet has
twice the lvt nfet's threshold spread at equal area in the kit. Over 200 seeds
the design on 2f2269d gave a sigma of 1.26 mV, about 3.8 mV at 3 sigma, so the
CI run's -3.50/+3.03 mV came from a lucky draw. The pfet pair at 1.7 times its
area at L = 2.95 gave -2.77/+2.53 mV at ff_hot (listen bench, 30 samples). At L = 2.35 and the same area the closed-loop gain fell 3% at
ff_hot, W = 1.5 times at L = 2 cost 7 degrees of inner margin at tt, and the
nfet pair at W = 24 left xcnr 0.111 V at ss_cold. The replica filter's pole
plays no part in the operating point's offset, so the smaller offset that
Listening offset with the wider nfet pair credits to it came from the draw.
Over 200 seeds the wider pfet pair gave a sigma of 1.079 mV, -3.27/+3.20 mV at
3 sigma. It is not in the design, because it moved the pilot's margin at
ff_hot to 2.34 dB, out of its window (model bench), and with the reservoir
comparator the balun search no longer settles (above).

ota bench's unwrapped phase
---------------------------

The ota bench took each margin as 180 degrees plus the loop's unwrapped phase,
which at ff_hot put the reset loop's inner margin at 409.5 degrees, a turn
high, so ota_inner_margin read the listening loop's 64.0 degrees in place of
49.5 (CI run on 7fc6c37). A wider pfet pair took the real figure to 44.2
degrees, under the row, which the bench would not have shown. Every margin is
now folded into (-180, 180] before the smaller is taken.

DC path's pfet replica on eight units
-------------------------------------

xrp's 100 units of 0.42/4 are eight units of 0.42/6, fed by a stack of eight
0.42/14 nfets in place of two parallel 0.42/8, so the DC path holds no array
of 30 or more. Shorter units tracked the former drive by 4 to 12 mV over the
corners, and a wide device was 2.7, 24 and 43 mV off at ss_cold, tt and ff_hot
(DC check of the bias cell beside the units). The high-pass corner reads
151.9, 161.0 and 155.0 Hz against 150.7, 158.2 and 155.9 Hz (ota bench). With
dc_p's filter on vref dc_p took 24, 28 and 12 ms to settle within 2 mV after a
10 us supply ramp, so the filter returns to vss, where it takes 3.7 and 2.6 ms
at tt and ss_cold. xrep's 30 units are a replica of six beside a stack of five
in the path, with the pole at 1.86, 1.41 and 2.51 Hz. The receiver's
transients on the schematic OTA took 8 to 11% more CPU at tt with the stacks
(scratch runs on a loaded machine). Together the two changes moved the pilot's
margin at tt from 3.40 to 3.44 dB, so its window is 3.4 to 3.5 dB, with which
`make constants` keeps V_TH at 38.8 mV and the pilot at -43.0 dBm and the
search keeps the 380 um network.

Model's levels before the decisions
-----------------------------------

The front deck read each level of bb_out as its mean over a clock period. With
the former comparator bb_out jumps about +23 mV at each rising edge and decays
slowly, and its -24 mV falling kick is gone by the next rising edge, so at
ff_hot the mean sat 1.56 mV above bb_out before the rising edges (scratch run
of the front deck on 895ee34), the opposite sign to the reservoir's. Read over
the 20 ns before the last rising edge of its period, the rest level at tt moved
from -0.08 to -1.34 mV, the pilot's margin from 3.44 to 3.30 dB and the
calibrated code from 16 to 17 (model bench on ff7878f). The reading is not in
the design, because V_TH and the pilot were fixed again with it only together
with the reservoir comparator, which is set aside (model_levels in
signoff/pending).

The reading is now in the design with the former comparator. ``make
constants`` with it fixed V_TH at 39.2 mV (39.19, from 38.8) and the pilot at
-42.9 dBm (from -43.0), with tt's zeros and ff_hot's ones each 5.11 sigma
clear and ss_cold's best code reaching half count at -45.90 dBm. The model
then calibrates to codes 17, 13 and 20 at tt, ss_cold and ff_hot (21 before at
ff_hot), with pilot margins of 3.357, 3.003 and 2.411 dB, each inside its
pilot_margin row's band, 1.545 dB at ff_hot with the coil at 0.9, and
sensitivities of -44.81, -44.64 and -43.63 dBm (signoff sim of the model bench
at each corner on 8c98537). ``make balun`` kept the network byte for byte.
At ff_hot the strong-burst bench's tolerances then sliced a zero as a one
(below, Strong burst with the levels before the edges).

Strong burst with the levels before the edges
---------------------------------------------

With V_TH at 39.2 mV and ff_hot calibrating to code 20, the strong-burst bench
at ff_hot (reltol 1e-3, abstol 1e-13, vntol 1e-11, KLU) sliced the first zero
after 1111 at -15 dBm as a one, with the zeros after the clip at most
+39.46 mV, against +38.39 mV at code 21 with V_TH at 38.8 mV before (signoff
sim on 8c98537). A run of the former design's deck at reltol 1e-4 had put
those zeros 30 to 32 mV lower, so the miss is the solver's. The bench now runs
ff_hot at reltol 1e-4, about three times its time there, and the node that
carries the error is searched for below (strong_burst_tolerance in
signoff/pending).

CI time with the strong burst at reltol 1e-4
--------------------------------------------

The clean-clone ``.ci/run`` on 0857ad2 passed in 93.6 minutes of wall time,
over the budget of 90 and the 75 minutes aimed at, with the spec group at
524.2 run-minutes against 360. The strong burst at ff_hot at reltol 1e-4 took
71.6 minutes from 11.7 minutes into the group and set the critical path, and
code_step_final's tight Gear run took 54.5 to 58.7 minutes a corner, started
17.5 to 19.3 minutes into the group behind the specification's rows' benches
(README, CI time). Both stay until the strong burst's error and
code_step_final's margin are bought in the circuit (ci_time in
signoff/pending).

Strong burst's solver error, node by node
-----------------------------------------

The strong-burst deck at ff_hot (code 20, V_TH 39.2 mV) was run at the
bench's tolerances and at reltol 1e-4 with every node of the OTA, its input
networks, the DC path's bias and the comparator saved, and the two compared
on a 10 ns grid (scratch copies of the bench's deck on 8c98537, 1,290 and
4,039 s of transient). Under the clip, 3 to 19 us, every one of those nodes
agrees within 2.3 mV, and none floats away: the summing node differs by
0.40 mV at 10 us and 0.55 mV at 18.9 us, growing with the time clipped, the
(+) node by at most 0.43 mV, each DC path's middle node by under 0.3 mV. After the
release bb_out of the bench's run climbs above the tight run's, by 6.0 mV at
19.5 us, 26.2 mV at 20.5 us and 33.1 mV at 22.9 us, and stays 33 mV above it
to the end, while sum and plus stay within 0.6 and 0.1 mV. So the error is
charge that the solver leaves on the summing node while the OTA clips, about
0.4 fC, which the recovering loop moves across Cf. The pfet pair's drain dp
follows it by 5.6 mV and the DC path's middle node on sum's side by -2 mV.
The same deck with the step pacer held on for 2 us after the release gave
bb_out within 0.02 mV of the bench's run (960 s), so the steps after the
release do not set it, and Gear steps at reltol 1e-3 left bb_out 10.6 mV
above the tight run after the clip (1,581 s), a third of the trapezoidal
error but not within 1 mV, and trapezoidal steps at reltol 1e-3 with trtol 1
in place of ngspice's 7 left it 7.2 to 7.4 mV above (2,394 s), and with
reltol 5e-4 as well 2.0 mV (4,454 s, no cheaper than reltol 1e-4). So the
truncation error's bound sets most of it, and it is taken under the clip,
where the pacer already holds the steps short. No node gets a defined state from this, because
the node that carries the error is the summing node itself, whose charge the
design keeps by construction. The bench runs ff_hot at reltol 1e-4, where CI
put the zeros after the clip at +8.18 mV at most with 0 errors in 71.6
minutes (CI run on 0857ad2).

Listening offset's pfet pair with the former comparator
-------------------------------------------------------

The pfet pair at 1.5 times its area with xcc at 0.66 pF (d670bc7's core) was
tried again with the former comparator, the ota bench broken at the input
gate and the levels before the edges. ``make constants`` fixed V_TH at
38.6 mV and the pilot at -43.0 dBm, the model's pilot margins were 3.27, 2.95
and 2.40 dB and its sensitivities -44.89, -44.72 and -43.66 dBm, and the ota
bench read 106.3, 112.3 and 109.1 degrees for the listening loop, 77.7, 75.7
and 74.7 for the reset loop and 47.1 degrees of inner margin at ff_hot. But
at ff_hot (code 21) code_step_1, code_step_16 and code_step_31 read 7.88,
7.88 and 7.83 mV against 7.47 mV at most in the CI run on aed4080,
code_step_final 9.747 mV, 0.2525 of V_TH against code_step_fraction_final's
0.2417 (9.33 mV at 38.6 mV), and the strong-burst bench at reltol 1e-3 sliced two zeros after the clip as ones, at
up to +46.8 mV (V_TH at 38.8 mV in that run), while ss_cold kept 0 errors at
+22.7 mV (signoff sim of each bench on the pair's tree). The cause of the
larger code steps is not shown; the pair's added gate capacitance on sum,
which lowers the listening loop's crossover from 256 to 233 kHz at ff_hot, is
one candidate. It stays out of the design (listen_offset_margin in
signoff/pending).

Meas windows past a run's end
-----------------------------

A ``meas tran ... avg`` whose window starts after the transient's end printed 0
without an error, so a front deck that ended early would have handed the model
a rest level of zero. A guard that stops the deck when its transient ends
before its last level was built with the reading before the edges, with a test
that runs the deck's own lines in ngspice, and is set aside with it.

Listening offset's pfet pair and the inner loop
-----------------------------------------------

The OTA's pfet pair at 1.69 times its area and the same W/L (W = 41.3, L = 2.6)
cut the inner margin from 49.9 to 36.9 degrees at tt and from 49.5 to 36.7
degrees at ff_hot, with the closed-loop gain 1.2% down at ff_hot (ota bench).
The pair's well is tied to sp, so its gate capacitance loads sp, the
common-mode loop's second pole. xcc at 0.55 pF won back 6 degrees. A pair 1.5
times as wide at L = 2 left xcp 0.107 V at ff_hot and cost 5% of gain there,
because the smaller source-gate drop lowers sp and vcp. The nfet pair at W = 24,
L = 6 cost 8% of gain at ff_hot, because its gate capacitance lands on sum and
plus. The pfet pair at 1.5 times its area with xcc at 0.66 pF gave a sigma of
0.963 mV over 200 seeds at ff_hot, -2.90/+2.88 mV at 3 sigma, and 47.1 degrees
of inner margin at ff_hot (schematic, signoff sim of the listen and ota benches
on d670bc7). It is not in the design, because it moves the pilot's margins,
which were fixed again only with the reservoir comparator (below).

Double tail on the reservoir
----------------------------

A latch with its own pfet tail on clkb, reset low by nfets on p1 and p2, drew
3.71 uW at tt (scratch copy of the comparator bench). The reservoir stops p1
and p2 near the pair's gates less a threshold, 0.48 V at tt and about 0.6 V at
ff_hot, so the reset nfet of the high output stayed on for the rest of the
evaluation. The reservoir is sized for the drawn loads instead: at 14.5 um it
decides at every clock at ss_cold with 26 fF on o1 and o2 (decision 312 ns
after the edge, the low latch node at 0.32 to 0.53 V at every falling edge),
and 125 ns with the 13 fF of the compact drawing (scratch copies of the
comparator bench, schematic).

Reservoir size and the kick
---------------------------

With the pair and its cancellation built of 2.5/3 units at one in six, the
reservoir's size sets how much of the pair's channel is left at the falling
edge, and with it the sign of the kick. code_step_1's mean decision level was
-4.6, +0.3 and +5.9 mV at ff_hot with 14, 14.5 and 15 um reservoirs, and -0.6,
+2.3 and +4.1 mV at ss_cold (signoff sim of copies on 895ee34, schematic
comparator). The cancellation with its source and drain on the reservoir in
place of clki saved 80 nW but put code_step_1 at ff_hot at 32.5 mV. At 14.5 um code_step_1 read 1.32, 2.30 and 2.56 mV
at ff_hot, tt and ss_cold under the bench's method.

Comparator noise deck and the reservoir
---------------------------------------

The model's comparator noise deck copies the input stage from the elements on
the hold nodes and the tail, and stopped on the reservoir comparator's tail switch,
which reaches the reservoir. Holding the reservoir at its mean level over the
integration phase (0.27 V at tt), as the deck holds the drains, gave 0.20 mV
rms at tt. The change is set aside with that comparator.

Comparator bench's hysteresis at the ramp's resolution
------------------------------------------------------

The comparator bench reads both switching points from the source EMFs on a
ramp of 0.5 mV a clock, so its hysteresis figure reads 0.5 or 1.0 mV plus twice
the hold node's lag behind the ramp, about 0.035 mV through 250 kohm. Six of
the 30 samples at ff_hot read 1.026 to 1.028 mV (signoff sim on 5190dd2), with
no memory in the comparator. The bench keeps its reading, because the offset
row is read from the same switching points.

Planted feedback fault on a moved comment
-----------------------------------------

The feedback-capacitor fault's patch kept the context of the input networks
from before the DC path cell's reason moved above its instance, so it no longer
applied to the tree, and the fault would have failed to plant in the next
sign-off run. Its context is taken from the present file, and
tests/test_faults.py applies every configuration's fault patches with
``git apply --check``.

code_step's methods on the reservoir comparator
-----------------------------------------------

With the reservoir comparator the decisions of every code step climb nearly
linearly over the count, and the method sets the slope. After code 1 at ff_hot
(code 20) the worst decision read +1.70 mV with trapezoidal steps at reltol
1e-3, +1.52 mV with abstol 1e-15 and vntol 1e-10 added, +5.63 mV at reltol
5e-4, +12.96 mV at reltol 1e-3 with the edge pacer, and +2.41 mV in the tight
run (reltol 1e-4, abstol 1e-15, vntol 1e-10, the edge pacer). After codes 16
and 31 the bench's method read +1.71 and +1.78 mV against +2.34 and +5.86 mV
in the tight runs (scratch runs of the bench on b352a09's circuits, V_TH at 38.8
mV on the vth pin). Both of the comparator's kicks pull bb_out down (-11 mV at
the rising edge, -39 mV at the falling one), so the DC path, which holds
bb_out's mean over a period at vref, lifts the level before the rising edges,
and the solver's error in the kicks' area sets how fast. No cheaper method is
shown within 0.5 mV on that comparator, and the tight runs stay under the rows
(5.86 mV against 9.50 mV at V_TH 39.3 mV) but over the V_TH/8 that it was
aimed at after code 31. The final step at ff_hot read -1.755 mV under
trapezoidal steps at reltol 1e-3 against -3.376 mV in its own tight run. A copy of the final step with a count of
4,000 clocks shows where the listening decisions settle with the clock
running: within about 1 ms at -2.5 mV at ff_hot, -2.0 mV after 4 ms, and at
+4.70 mV at ss_cold, under the bench's method (scratch runs on f4f19fc's circuits). No row judges that level.

Strong burst at ff_hot on the reservoir comparator
--------------------------------------------------

With the reservoir comparator and V_TH at 39.3 mV the strong-burst bench at
ff_hot (code 20) sliced the first zero after 1111 at -15 dBm as a one, at
+39.34 mV, with the next zeros at +33.2, +36.9 and +35.0 mV. The same deck at
reltol 1e-4 sliced every bit right, with those zeros at +14.7, +11.0, +13.0
and +10.8 mV, so the bench's error after the clip is 23 to 25 mV and the
circuit's own level sits 24.6 mV under V_TH (scratch runs of the bench on
9138153, 1,609 s against 4,746 s of wall time under load). With that comparator the bench would
need reltol 1e-4 at ff_hot. At ss_cold its tolerances put the zeros at +28.7,
+12.7, +14.9 and +10.2 mV against +23.2, +7.0, +9.1 and +4.2 mV at reltol
1e-4, 5.5 to 6.0 mV higher, so there its zeros stay upper bounds. The node
that carries the error is not found yet.

Reservoir comparator and the listening loop's phase margin
----------------------------------------------------------

The ota bench loads the OTA with the comparator, clock held low. With the
reservoir comparator the listening loop's phase margin at ff_hot fell from
95.1 to 50.1 degrees, its crossover rising from 1.57 to 1.75 MHz, against
ota_stability's 60 degrees (ota bench in a clean-clone CI run on f4f19fc, and
49.7 degrees in signoff sim on 5190dd2 with the former pfet pair). The likely cause, not shown, is that in
precharge the reservoir comparator's hold node carries less capacitance than
the former comparator's full-width cancellation, so bb_out is loaded less at
the crossover. The comparator, the larger pfet pair, the levels before the
edges and the constants fixed with them are set aside, and the design keeps
the former comparator (comparator_offset_margin in signoff/pending).

Listening loop's phase margin read at the output
------------------------------------------------

The likely cause above was wrong: the figure came from where the bench broke
the loop. The ota bench injected at the amplifier's output, where the core's
output impedance and its load are comparable. There the listening loop's
return ratio at ff_hot stayed within 2 dB of unity from 30 kHz to 1.8 MHz and
crossed it three times: at 32 kHz (phase -132 degrees), 0.56 MHz (-195) and
1.76 MHz (-130) with the reservoir comparator, and at about 45 kHz, 0.56 MHz
and 1.73 MHz (-86) with the former one. The bench read the phase at the last
crossing, which sits where the loop broken at the output peaks near 1 MHz,
and a comparator's input load moved it from 94 to 50 degrees. The closed loop
shows neither: a 0.5 nA step into det_out at ff_hot moved bb_out by 4.0 mV
with a time constant of about 0.5 us and no overshoot, and bb_out's
closed-loop impedance falls smoothly from 1.5 Mohm with no peak (scratch
transient and AC of the bench's closed loop, reservoir comparator). Broken at
the (-) input gate the return ratio crosses unity once, at 250 kHz with the
reservoir comparator and 260 kHz with the former one, as that settling gives,
with 110.5 and 111.4 degrees. The bench now breaks both outer loops at that
gate. With the former comparator the listening loop reads 109.8, 117.5 and
111.2 degrees at tt, ss_cold and ff_hot, crossing at 0.39, 0.51 and 0.26 MHz,
against 110.0, 123.1 and 94.5 degrees at 0.19, 0.43 and 1.71 MHz at the
output, and the reset loop 82.0, 77.0 and 77.3 degrees against 81.9, 76.4 and
77.1 (signoff sim of the ota bench, each break point, at each corner).

Comparator inputs behind hold gates
-----------------------------------

A transmission gate of minimum devices between each isolating resistor and
its hold capacitor, open while clk or a copy of clki delayed by two inverters
is high, and a pfet that holds the tail at vdd while clk is low, keep the
pair's gate charge off bb_out: it leaves and comes back while the hold node
is cut off, and the tail's precharge brings the node back within 0.6 mV by
3 ns after the falling edge (without it the node was still 13 mV short 100 ns
later; scratch copy of the comparator bench at tt, without the kit's ngspice
settings of the note below). With the pair at w = 6,
8.3 um hold capacitors, 250 kohm and no kick cancellation, code_step_1 read
0.71 mV at ff_hot and 0.08 mV at tt against 7.45 and 5.30 mV, bb_out moving
by -0.7 to +1.4 mV over a clock at ff_hot (signoff sim, former OTA, V_TH at
39.2 mV), and 0.41 uW at tt. It is not in the design, because the hold node
floats while the pair decides: the channel's charge pulls both gates down,
by about 0.2 V at w = 6 with 8.3 um capacitors and 0.11 to 0.15 V at w = 12
with 20.4 um, and the held difference to about 0.76 and 0.85 of itself
(the same scratch copies at tt and ff_hot), so the offset grows. 30 samples at ff_hot (scratch copies of the comparator bench
with the kit's ngspice settings, which give the former comparator CI's
-3.49/+3.29 mV) read -3.69/+3.92 mV at w = 6, -3.78/+3.85 mV at w = 9 with
14 um and 150 kohm, -3.28/+3.11 mV at w = 12 with 20.4 um and 100 kohm
(0.70 uW), and -5.58/+4.26 mV at w = 12 with 8.3 um, where data_out pulsed
near balance; the former cancellation at w = 7 behind the gates gave
-3.35/+3.11 mV at 0.88 uW and, with the tail's precharge, -3.49/+3.37 mV at
0.90 uW; a tail of l = 0.3 or 0.5, w = 0.42, 1.68 or 3.36, and isolating
inverters skewed to a lower threshold, each at w = 6, read between -4.2 and
-9.0 mV with data_out pulsing near balance. The 20.4 um capacitors behind
100 kohm load the OTA: the model's baseband fit at ff_hot fell from 0.51 to
0.12 MHz and ber_to_top rose to 0.124 against 5.8e-8 at w = 6 (model bench,
signoff sim, V_TH fixed again at 41.6 mV with the OTA's pfet pair at 1.5
times its area, which gave listen_offset_budget -2.70/+2.82 mV). With the
gates closing three l = 1 gates after clki and a 0.42 um tail precharge,
code_step_1's decisions at ff_hot climbed from 0.8 to 5.2 mV over the count;
two l = 0.5 gates and a 0.84 um precharge kept them within 0.72 mV at ff_hot,
0.65 mV at tt and 0.15 mV at ss_cold (scratch runs of the bench's deck with
its method).

Project runs without the kit's ngspice settings
-----------------------------------------------

signoff starts ngspice with a start-up file that sets ngbehavior=hsa,
numdgt=10, norefvalue, ng_nomodcheck and one thread for the kit, and
oxwake.ngspice ran every other deck without it: ``make constants``, the
balun search's load decks and every scratch run through the project's
modules, the tight runs of the notes above among them. The comparator
bench's first sample at ff_hot read -1.5 mV without it against CI's
-0.25 mV, and its 30 samples -3.91/+4.28 mV against -3.49/+3.29 mV, so where
a note compares a bench in CI or signoff sim with a scratch run, the two
differ in the kit's settings as well as in their tolerances. The project's
runs now take signoff's settings from spice/ngspice/.spiceinit, and a run
fails without it. ``make constants`` then gives V_TH at 39.28 mV (39.3)
against 39.2 mV with the same pilot, and the balun search keeps its network,
its header's gain at ff_hot moving from 15.51 to 15.52 dB. The first
clean-clone CI run with the settings failed in its tests, because
tests/cases/search_loads.json still held loads recorded without them and the
kept network's netlist no longer matched the committed one byte for byte; the
case was generated again from the search's new runs.
Under those settings code_step_final at ff_hot read 7.872 mV with
trapezoidal steps at reltol 1e-4, abstol 1e-15, vntol 1e-10 and the edge
pacer, and 8.591 mV at reltol 1e-3, against 9.096 mV under the bench's Gear
run in the CI run on cd4d402 (scratch runs on 86df25a's circuits), so the
two tight methods disagree by 1.22 mV and the bench reads the higher figure;
no method is shown within a quarter of the row's margin of both. The strong
burst at ss_cold at reltol 1e-4 under the settings put the zeros after the
clip at +14.39 mV against the bench's +18.74 mV in that CI run, 0 errors in
both, so the bench's zeros there stay upper bounds.

Preamplifier's tail capacitor against the pattern
-------------------------------------------------

A cascoded preamplifier before the StrongARM latch (branch preamp, 668fc1f)
kept bb_out within -1.27/+1.32 mV at the clock edges at ff_hot, but a
clean-clone CI run on 615da45, stopped after its pattern runs, sliced the
pattern at tt and ss_cold as 11111011. After a one its 0.4 pF tail capacitor
held the pair's sources up, the outputs' common mode rose near vdd for about
1 us and the latch kept deciding ones. Without the capacitor, as in the
design, the pattern sliced without error at every corner (stopped CI run on
3433bef).

Strong burst under Gear on the preamplifier
-------------------------------------------

With the preamplifier's tail capacitor removed (3433bef, V_TH at 39.1 mV) the
strong burst at ff_hot under Gear at reltol 1e-3 sliced 1111010 as 1111110:
data_out fell 2.3 us after bb_out crossed vth, with bb_out at +15.8 mV at the
first zero's decisions. Its deck at reltol 1e-4 sliced it without error, the
zeros after the clip at +5.2 to +5.7 mV (6,503 CPU-seconds under load), so
Gear is no bound there and ff_hot keeps reltol 1e-4 (scratch runs on 3433bef).

Preamplifier's load against its pole and offset
-----------------------------------------------

At 25 nA a side the pair has about 0.6 uS, so a gain of 4 at 1 MHz leaves
about 25 fF on each output, and loads that small carry the pfet's 5.9 mV um
of mismatch almost one to one to the input. Two pfet sources of w 7.5, l 16 a
side copying xref, a pfet diode of w 1.5, l 4, cascodes of w 4, l 0.5 biased
by a pfet copy into an nfet diode of w 0.42, l 16 on the tail, and a latch of
w 2, l 2 inputs with w 3 and w 2.52 cross-coupled devices gave a gain of 9 to
10 with the pole at 0.19 to 0.23 MHz (comparator bench, schematic).

Comparator offset with the preamplifier
---------------------------------------

A latch input pair of w 4, l 2 read -3.67/+3.51 mV at ff_hot over 30 samples,
and one twice as wide 1.68 mV of sigma, because its gate capacitance lowers
the gain built in a half clock. w 2, l 2 with three-quarter cross-coupled
devices and 0.4 pF on the tail read -3.11/+2.89 mV, and 200 seeds -3.42/+3.40
mV. Without the tail capacitor 30 samples read -3.31/+3.49 mV and 200 seeds
-3.65/+3.75 mV, a sigma of 1.23 mV (signoff sim of the comparator bench).

Comparator offset split, and a sizing for 200 seeds
---------------------------------------------------

At ff_hot the precharge lifts pre_p and pre_n by about 0.57 V, so the gain
diodes are off before each decision. Of the 1.51 mV2 measured, the latch's
input pair carries 0.60 mV2 and the preamplifier's pair 0.34 mV2 (one gate
shifted at a time, scratch decks). A latch pair of w 1.5, diodes of w 0.42
and narrower replica units gave -2.86/+2.95 mV over 200 seeds at ff_hot
against 2.8 mV, with casc still on a diode into the tail, so it is not in
the design (scratch copies on 74fa52e's comparator, branch h-cmp3).

Preamplifier without an equalizer
---------------------------------

Without a switch across pre_p and pre_n, the latch's kick at each rising edge
decayed through the preamplifier's 0.5 us time constant and the decision before
it set the next one, so the comparator bench read 1.5 to 2.5 mV of hysteresis
over the corners, where the ramp's resolution alone reads 0.5 or 1.0 mV. A slow inverter on
clkb as the switch's gate drew 0.628 uW at tt, and a gate from s, r and clkb in
two NOR gates 0.526 uW. The switch is driven by s and r (signoff sim of the
comparator bench, schematic).

Preamplifier's operating point at ss_cold
-----------------------------------------

With its current sources, diode and cascode bias at l = 20, the receiver's
operating point at ss_cold diverged to nan in every node at 30 of the balun
deck's 32 codes, gmin and source stepping failing and the transient operating
point with them (scratch copy of the calibration's band deck). The same deck
with those devices at l = 16 solves every code. A cascode on the replica units
gave the preamplifier a second operating point with every branch off, so the
replica units feed xref directly.

Kick through the preamplifier's tail
------------------------------------

The latch's common-mode kick on pre_p and pre_n reaches bb_out through casc,
which the cascode bias ties to the tail. Without a tail capacitor bb_out moved
by -1.77 mV at the rising edges and +2.14 mV at the falling ones in code_step_1
at ff_hot, and by -0.32/+0.32 mV at ss_cold (scratch copies read on the
simulator's time points). 0.4 pF on the tail gave -1.27/+1.32 mV, and 0.1 pF
from casc to vss a third of the kick in a step deck, but each slows recovery.

Preamplifier's recovery after a one
-----------------------------------

Without the tail capacitor a step deck (vth - 39 mV to vth + 470 mV in 0.3 us
and back) decides right 1.2 us after a ramp up ends and 2.2 us after a ramp down
at every corner, because the tail slews at about 0.26 V/us on ib_cmp and the
off side's cascode source rises to 1.8 V while its channel forms. 0.1 to 0.5 pF
from casc to vss pinned the rising side in triode for 2.5 us or more, and twice
the tail current gave 1.2 us both ways, about 0.58 uW (scratch step deck, tt).

Preamplifier's recovery after the strong burst
----------------------------------------------

With the tail capacitor gone but casc still on a diode into the tail (74fa52e,
V_TH 39.1 mV, code 13) the strong burst at ss_cold sliced 1111010 as 1111110.
After 16 us of clip the tail had followed in_bb about 0.65 V up, so data_out
fell 2 us after bb_out crossed vth, with bb_out 31.5 mV under vth at the first
zero's second decision (signoff sim), and so did its deck at reltol 1e-4. A
pfet follower for casc, drain clamps and seven units of w 2.86, l 4 a side,
now in the design, decide right from the second edge after +700 mV steps.

Preamplifier's pfet equalizers
------------------------------

With the follower, nfet equalizers alone left 0.26 V between pre_p and pre_n
at ss_cold and a one's difference at ff_hot, and 2 of 6 seeds at ff_hot
decided wrong after +700 mV steps. A pfet beside each on the falling latch
node fixed that, but its charge costs about 0.3 mV of offset and 1 mV of
hysteresis at ff_hot (30 samples -3.36/+3.16 against -3.09/+2.82 mV,
hysteresis 1.5 against 0.5 mV, scratch runs on branch h-cmp2).

ota bench's shared threshold
----------------------------

On the preamp branch, with the preamplifier powered while the clock is low,
the seven comparator copies of benches/ota.sp on one vth node coupled each copy's AC signal into the
others through their tails, and ota_stability read 1.6 degrees at tt with the
listening loop crossing at 1.93 MHz. With each copy on its own 10 kohm to the
threshold source it reads 81.4 degrees, the listening loop crossing at
0.41 MHz as with the former comparator (signoff sim, schematic).

OTA pair for the listening offset's margin, not landed
------------------------------------------------------

The pfet pair at 1.5 times its area with 0.66 pF of compensation cut the
closed-loop bandwidth by 5.9 to 7.7% (ota bench, schematic). An nfet_01v8 pair
of 40/1.4 in place of the nfet_01v8_lvt 16/4, a pfet pair of 1.75 times the
area at W/L 20, xcn at 48/1 and xcc at 0.98 pF gave 0.855 mV of sigma over 200
seeds at ff_hot (-2.61/+2.52 mV), bandwidth within 1.8% and 68.9 degrees of
reset-loop margin at ss_cold (signoff sim on e5c919a, branch h-ota, d84c836).
Its noise, code_step, the strong burst and the constants have not run on it.

Power-on reset on slow supply ramps
-----------------------------------

The POR's 52 x 52 um capacitor from vdd is drained by a 1:10 copy of ibias, so
rst_n is held low only while C dV/dt beats about 10 nA. On the whole receiver
with the bench bias ramped with vdd, rst_n rose 387 to 396 us after a 100 us
ramp, but 127 to 144 us before the end of a 1 ms ramp (vdd 1.41 to 1.70 V), and
on a 3 ms ramp it followed vdd from about 0.72 V on at every corner (scratch
copies of the startup bench on 664c385). No fix is in the design. The datasheet
states the 10 us ramp of the startup bench, and por_ramp stays open.

Decisions early in a bit
------------------------

The README and the datasheet said that the preamplifier decides right from the
second clock edge. With each pattern bit starting 0.3 us before a clock edge,
the decision 1.3 us after a one's carrier ended read one at every corner with
bb_out 17 to 31 mV under vth, and a one's first decision read zero with bb_out
143 to 244 mV above it, while the pattern's own decisions sliced 10110010
without error (scratch copies of the pattern bench on 664c385). The documents
now name the decisions that carry a bit, as the pattern bench reads them.

Strong burst at another clock phase
-----------------------------------

The strong-burst bench starts its bits 0.5 us before a clock edge, so it reads
the first zero after the clip 2.5 us after the clip ends. With the bits 0.3 us
before an edge the burst at ss_cold (code 13) sliced 1111010 as 1111110: bb_out
fell through vth 1.7 to 1.8 us after the carrier ended, and the decision 2.3 us
after it read one with bb_out 23 mV under vth under the bench's tolerances and
28 mV at reltol 1e-4, so it is the comparator's recovery and not the solver
(scratch copies of the bench on 664c385). The datasheet now limits the input
range's claim to the bench's phase, and strong_burst_phase stays open.

code_step_final past its time under the Gear run
------------------------------------------------

In the clean-clone CI run on 604381a every bench took about three times its
time on 61aab3a, and code_step_final's Gear run at reltol 1e-4 with chgtol
1e-20 reached its 120-minute limit at tt and ss_cold with no figure. The fix is
the codes' trapezoidal steps at reltol 1e-3, which read the worst counted
decision at 0.368, 0.727 and 2.612 mV against the Gear run's 0.398, 0.727 and
3.017 mV at tt, ss_cold and ff_hot, every decision within 0.42 mV, in 8.4 to 8.7
minutes against 117 to 157 (scratch copies of the bench on 1d53f43).

Strong burst at ff_hot past its time at reltol 1e-4
---------------------------------------------------

In the same CI run the strong burst at ff_hot at reltol 1e-4 reached its
120-minute limit, and a scratch run of it took 176 minutes of transient (code
21, zeros after the clip at most +6.62 mV). At reltol 1e-3 it sliced two zeros
as ones at +38.7 mV in 46 minutes; Gear at 1e-3, reltol 3e-4 and chgtol 1e-20
kept 0 errors at +17.4, +11.4 and +18.1 mV in 97 to 118 minutes. The fix keeps
reltol 1e-4 with the step pacers at 0.464 of their frequency: every zero 5.7 to
5.9 mV above the full-pace run, 0 errors, in 92 minutes, so ff_hot's zeros are
upper bounds (scratch copies of the bench on 1d53f43).

Tolerance studies
-----------------

Each row is one transient compared with its bench's run or with a tighter
run. Tolerances that a row does not name are ngspice's defaults (trapezoidal
steps, reltol 1e-3, abstol 1 pA, vntol 1 uV, chgtol 1e-14 C), and every run
is on the extracted core with the bench's own pacing unless the row says
otherwise. Times are CPU time unless marked as wall time. The run names the
commit of a CI or signoff run, or the design that a scratch copy was run on.
Where a note named no commit, the row gives the commit that recorded it.
Further rows are appended at the end.

.. list-table::
   :header-rows: 1
   :widths: 14 8 24 30 12 12

   * - Bench
     - Corner
     - Method and tolerances
     - Judged figure
     - CPU time
     - Run
   * - pattern, first 3 us of carrier
     - tt
     - Gear, reltol 1e-4, fixed 80 ps
     - bb_out settled at 385.0 mV
     - 342 s, kind not stated
     - scratch copy, balun of the search before last, recorded in a61b4aa
   * - pattern, first 3 us of carrier
     - tt
     - Gear, reltol 1e-4, fixed 40 ps
     - 387.2 mV
     - 385 s, kind not stated
     - the same
   * - pattern, first 3 us of carrier
     - tt
     - Gear, reltol 1e-3, fixed 40 ps
     - 375.5 mV
     - 290 s, kind not stated
     - the same
   * - pattern, first 3 us of carrier
     - tt
     - trapezoidal, reltol 1e-4, fixed 80 ps
     - 396.6 mV
     - 252 s, kind not stated
     - the same
   * - pattern, first 3 us of carrier
     - tt
     - trapezoidal, reltol 1e-3, fixed 40 ps
     - 396.7 mV, taken as converged with the row above (0.1 mV apart)
     - 266 s, kind not stated
     - the same
   * - pattern, first 3 us of carrier
     - tt
     - trapezoidal, reltol 1e-3, fixed 60 ps
     - 394.3 mV
     - 182 s, kind not stated
     - the same
   * - pattern, first 3 us of carrier
     - tt
     - trapezoidal, reltol 1e-3, fixed 80 ps (the deck's setting that
       followed)
     - 388.3 mV, 2% under the converged level
     - 141 s, kind not stated
     - the same
   * - pattern, first 3 us of carrier
     - tt
     - trapezoidal, reltol 1e-3, fixed 120 ps
     - 351.7 mV
     - 99 s, kind not stated
     - the same
   * - code_step
     - not stated
     - trapezoidal, reltol 1e-3, fixed 80 ps, against Gear at reltol 1e-4
     - excursion -13.5 mV against -10.8 mV, so code_step kept Gear at
       reltol 1e-4
     - not recorded
     - scratch copy, recorded in a61b4aa
   * - long_burst, plain deck, code 17, 32 us at -42 dBm
     - tt
     - trapezoidal, reltol 1e-3, fixed 80 ps, abstol 1 pA
     - zeros +38.8 mV (0.86 V_TH) from 3 to 20 us after the carrier, ct
       climbing 4.84 uV/us
     - not recorded
     - plain deck, recorded in 26ae604
   * - short run, code 13, 4 us of carrier
     - ss_cold
     - abstol 1 pA
     - ct moved 6.5 uV/us, against 0.12 uV/us for ct held by a source
     - not recorded
     - scratch deck, recorded in 26ae604
   * - short run, code 13, 4 us of carrier
     - ss_cold
     - abstol 1e-13
     - ct moved 0.03 uV/us
     - about 4% more Newton iterations than 1 pA
     - the same
   * - short run, code 13, 4 us of carrier
     - ss_cold
     - abstol 1e-15
     - ct moved 0.018 uV/us
     - not recorded
     - the same
   * - short run, code 13, 4 us of carrier
     - ss_cold
     - abstol 1 pA, vntol 1e-10, chgtol 1e-20
     - ct moved 0.08 uV/us
     - 1.9 times the time of abstol 1 pA
     - the same
   * - ct free against ct held, code 17
     - tt
     - abstol 1e-13, free ct at a 45 ps pace against held ct at an 80 ps
       ceiling
     - free ct climbed 0.71 uV/us, held ct drew 2.86 pA (-0.27 uV/us) and
       was still settling
     - not recorded
     - scratch decks, recorded in 0cc71cc
   * - ct free against ct held, code 17, 8 us at -42 dBm
     - tt
     - abstol 1e-13, the long burst's 60 ps pace
     - held current's mean moved between 6.9 and 13.3 pA from window to
       window, free ct 0.34 and 0.32 uV/us over 2.2 to 5.2 and 5.2 to
       8.2 us
     - not recorded
     - the same
   * - ct free against ct held, code 17, 8 us at -42 dBm
     - tt
     - abstol 1e-14, the long burst's 60 ps pace
     - held ct steady and predicting 0.09 and 0.23 uV/us, free ct 0.11 and
       0.08 uV/us, so abstol 1e-13 is within 0.25 uV/us
     - not recorded
     - the same
   * - ct free against ct held, code 21
     - ff_hot
     - abstol 1e-13 free, against held at abstol 1e-15, vntol 1e-10,
       chgtol 1e-20
     - free 0.12 and 0.16 uV/us, held 0.12 and 0.20 uV/us (its mean moving
       by about 2 pA, 0.2 uV/us), so within 0.04 uV/us
     - not recorded
     - the same
   * - ct free, code 21
     - ff_hot
     - abstol 1e-15, vntol 1e-10, chgtol 1e-20
     - free ct 0.03 uV/us
     - not recorded
     - the same
   * - plain deck, -42 dBm
     - ss_cold
     - trapezoidal, reltol 1e-3, fixed 51, 60, 80 and 117 ps
     - secondary 14.34, 14.30, 14.11 and 13.21 mV against the AC's
       14.39 mV (the tank's own truncation error would allow 135 ps and
       13.7% of loss)
     - not recorded
     - plain decks, recorded in 26ae604
   * - plain deck, -42 dBm
     - tt
     - trapezoidal, reltol 1e-3, fixed 60 ps
     - secondary 1.64% under the AC
     - not recorded
     - the same
   * - plain deck, -42 dBm
     - tt, ff_hot
     - step pacer, about 45 ps with the carrier on
     - secondary 0.74% (tt) and 0.91% (ff_hot) under the AC
     - not recorded
     - the same
   * - pattern
     - tt
     - step pacer
     - 360,678 accepted and 38,438 rejected points, about 0.9 times the
       time of a fixed 80 ps
     - 2437 s on a loaded machine, kind not stated
     - recorded in 26ae604
   * - pattern
     - ff_hot
     - abstol 1e-13, step pacer on the carrier, 10 ns ceiling elsewhere
     - 1 error, bb_out 44 mV under vth sliced as a one at 34.5 and 36.5 us
     - not recorded
     - CI run on 0ec75dd
   * - 1100, 21 us
     - ff_hot
     - abstol 1e-13, carrier pacer alone against the edge pacer added
     - every decision right in both, 180,414 against 197,527 accepted
       points
     - not recorded
     - scratch run, recorded in 852bcc1
   * - pattern
     - ff_hot
     - abstol 1e-13, carrier and edge pacers
     - every decision right
     - not recorded
     - signoff sim on 571841e
   * - startup
     - tt, ss_cold, ff_hot
     - Gear, reltol 1e-3, against Gear at reltol 1e-4 (30% of steps
       rejected)
     - ready_us 433.71 us at tt within 0.01 us of reltol 1e-4, 435.68 us at
       ss_cold and 423.85 us at ff_hot, in half the points
     - not recorded
     - signoff sim, recorded in 0cc71cc
   * - comparator (schematic block), 30 samples
     - tt
     - 20 ns ceiling against the 2 ns print step
     - offset at 3 sigma -12.1 and +8.5 mV against -6.0 and +5.5 mV, so the
       bench keeps 2 ns
     - not recorded
     - signoff sim, recorded in 5fc85ff
   * - pattern, code 21, V_TH 45.5 mV, nfet_01v8 detector
     - ff_hot
     - abstol 1e-13 against abstol 1e-15, vntol 1e-10, chgtol 1e-20
     - both 10110010, judged decisions 0.12 to 0.53 mV apart (largest on the
       last zeros), steps 213.56 and 213.38 mV
     - 2,124 s against 3,765 s
     - scratch copies, recorded in 9a87dcf
   * - strong_burst, 1011 and 1010 at -15 dBm, code 13, nfet_01v8 detector
     - ss_cold
     - abstol 1e-13
     - 2 errors, zeros 52.4 and 53.2 mV, one 392.1 mV (first decisions of
       bits 5, 7 and 4)
     - 2334 s on a loaded machine
     - scratch deck, recorded in a4fbbd0
   * - strong_burst, the same
     - ss_cold
     - abstol 1e-13, vntol 1e-10
     - 0 errors, zeros 0.53 and 0.30 mV, one 344.6 mV, every judged decision
       within 0.21 mV of the tight run, baseband peak, low and sum low
       704.01, -14.23 and -651.37 mV, 0.76, 0.02 and 1.07 mV from it
     - about 3450 s (3897 s with the calibration)
     - signoff sim, recorded in a4fbbd0
   * - strong_burst, the same
     - ss_cold
     - abstol 1e-15, vntol 1e-10, chgtol 1e-20
     - 0 errors, zeros 0.44 and 0.31 mV (0.03 to 0.53 mV after the strong
       bits), one 344.8 mV
     - 4655 s on a loaded machine
     - scratch deck, recorded in a4fbbd0
   * - strong_burst, code 13, -15 dBm, nfet_01v8 detector
     - ss_cold
     - abstol 1e-13, vntol 1e-10, step pacer at half frequency (about
       90 ps)
     - zeros after the strong bits 3.6 to 3.9 mV against 0.03 to 0.44 mV in
       the tight run, weak ones 4.4% low
     - 1,362 s against about 3,450 s
     - scratch copy, recorded in a9c7cad
   * - pattern, code 21, V_TH 38.0 mV, lvt detector
     - ff_hot
     - abstol 1e-13 against abstol 1e-15, vntol 1e-10, chgtol 1e-20
     - both 10110010, steps 224.5 and 224.3 mV, the bench's decisions
       0.16 mV (first one) to 0.98 mV (last zero) above the tight run's
     - about 35 against 84 min, kind not stated
     - signoff sim, recorded in 5f06ede
   * - strong_burst, code 21
     - ff_hot
     - abstol 1e-13, vntol 1e-10, against reltol 1e-4, abstol 1e-14,
       vntol 1e-11
     - zero after the first strong one 8.44 and 4.26 mV against 4.09 and
       -0.08 mV, rest 14 mV high after three strong ones, (+) node creeping
       +0.027 mV/us against within 0.003 mV
     - not recorded
     - recorded in 372208a
   * - strong_burst, eight strong ones
     - ff_hot
     - abstol 1e-13, vntol 1e-10
     - rest 36 mV high after the strong ones
     - not recorded
     - scratch run, recorded in 372208a
   * - strong_burst
     - ff_hot
     - reltol 1e-4, abstol 1e-15, vntol 1e-11, chgtol 1e-20
     - no figure, not finished within the bench's 120 minutes beside other
       runs
     - over 120 min wall time
     - scratch copy on 12d43e0
   * - strong_burst
     - ff_hot
     - abstol 1e-15, vntol 1e-10
     - 101110 without error, zero after the first strong one +8.2 and
       +4.6 mV, last zero +15.2 and +13.8 mV
     - 53 min, kind not stated
     - scratch copy on 12d43e0
   * - strong_burst, code 21
     - ff_hot
     - abstol 1e-15, vntol 1e-10
     - zero after the first strong one +8.0 and +3.8 mV, last zero +13.6 and
       +12.0 mV
     - not recorded
     - signoff sim of a copy on 450c3b9
   * - strong_burst, code 21
     - ff_hot
     - abstol 1e-13, vntol 1e-11
     - 101110 without error, zero after the first strong one +7.09 and
       +2.77 mV, last zero +10.78 and +9.04 mV
     - about 58 min wall time
     - signoff sim of a copy on 450c3b9
   * - strong_burst, code 21
     - ff_hot
     - abstol 1e-13, vntol 1e-12
     - every judged decision within 0.47 mV of vntol 1e-11, last zero
       +10.32 and +8.57 mV
     - about 58 min wall time
     - signoff sim of a copy on 450c3b9
   * - strong_burst, code 21
     - ff_hot
     - abstol 1e-15, vntol 1e-11, against vntol 1e-11 alone
     - every judged decision within 0.19 mV
     - not recorded
     - scratch runs on 450c3b9
   * - pattern, code 21
     - ff_hot
     - abstol 1e-13 against abstol 1e-15, vntol 1e-10, chgtol 1e-20
     - both 10110010, zeros 0.44 to 1.43 mV above the tight run, rising
       along the pattern
     - 92 min of transient for the tight run, wall time
     - CI run on 450c3b9 against signoff sim of a copy on 450c3b9
   * - pattern, code 21
     - ff_hot
     - abstol 1e-13, vntol 1e-10
     - every judged decision within 0.43 mV of the tight run, step 0.09 mV
       apart
     - 46 min of transient, wall time
     - signoff sim of a copy on 450c3b9
   * - pattern
     - tt, ss_cold
     - abstol 1e-13, vntol 1e-10, against abstol 1e-13
     - zeros 1.4 to 5.7 mV lower with vntol 1e-10 (5.67 and 5.64 mV on the
       last zero), ones 0.1 to 1.8 mV lower
     - not recorded
     - CI run on 95ab2e8 against CI run on 450c3b9
   * - pattern, code 17
     - tt
     - abstol 1e-15, vntol 1e-10, chgtol 1e-20, against the bench's vntol
       1e-10
     - every judged decision within 0.57 mV, ones 0.44 to 0.57 mV and zeros
       0.05 to 0.39 mV below the tight run, step 0.54 mV below (387.52 mV),
       26% more accepted steps
     - 71 against about 44 min, wall time beside six other runs
     - signoff sim of a copy on 450c3b9 against CI run on 95ab2e8
   * - pattern, code 13
     - ss_cold
     - abstol 1e-15, vntol 1e-10, chgtol 1e-20, against the bench's vntol
       1e-10
     - every judged decision within 0.49 mV, step 0.46 mV below the tight
       run (497.44 mV), 30% more accepted steps
     - 78 against about 44 min, wall time beside six other runs
     - signoff sim of a copy on 450c3b9 against CI run on 95ab2e8
   * - strong_burst
     - ss_cold
     - abstol 1e-13, vntol 1e-11, against vntol 1e-10
     - weak zero +5.3 and +1.7 mV against +8.4 and +4.8 mV
     - not recorded
     - CI run on 95ab2e8 against CI run on 450c3b9
   * - strong_burst
     - ss_cold
     - abstol 1e-13, vntol 1e-12
     - every judged decision within 0.41 mV of the CI run, weak zero +4.92
       and +1.26 mV
     - not recorded
     - scratch copy on 450c3b9
   * - strong_burst
     - ss_cold
     - abstol 1e-15, vntol 1e-11, chgtol 1e-20, against the bench's
       abstol 1e-13, vntol 1e-11
     - 101110, weak one 0.83 mV and last zero 1.05 mV above the bench's
       (+6.37 and +2.72 mV against +5.33 and +1.67 mV), 575,477 against
       376,189 points
     - not recorded
     - signoff sim of a copy on 450c3b9 against CI run on 95ab2e8
   * - strong_burst
     - ss_cold
     - abstol 1e-15, vntol 1e-11
     - every judged decision within 0.07 mV of the bench, 376,216 points
     - not recorded
     - signoff sim of a copy on 450c3b9
   * - strong_burst
     - ss_cold
     - reltol 1e-4, abstol 1e-14, vntol 1e-11, against the bench's abstol
       1e-13, vntol 1e-11
     - 101110, ones within 0.08 mV, zero after the first strong one 1.03 mV
       and last zero 3.08 mV below the bench's (+2.28 and -1.41 mV against
       +5.33 and +1.67 mV), 1,163,552 against 376,189 points
     - about 256 min wall time beside other runs
     - scratch copy on 450c3b9 against CI runs on 95ab2e8 and c516f8a
   * - pattern, strong_burst, long_burst
     - ff_hot (pattern, strong burst), ss_cold (strong burst), tt (long
       burst)
     - reltol 1e-4, vntol 1e-11, abstol 1e-15, chgtol 1e-20, and the strong
       burst at ff_hot at reltol 1e-4, vntol 1e-10
     - no figure, none finished
     - over about 160 min of transient, wall time
     - signoff sim of copies on 450c3b9
   * - long_burst, code 17
     - tt
     - abstol 1e-13 against abstol 1e-15, vntol 1e-10, chgtol 1e-20
     - zeros after the carrier +1.40 mV against -1.45 mV (tail_fraction
       0.043 against -0.032), zeros before within 0.005 mV, carrier step
       0.50 mV apart (ct's climb had raised the bench's step by about 2.6 mV
       by the carrier's end), ct +5.26 uV against -1.65 uV over the carrier,
       539,700 against 911,231 accepted steps
     - 53 min in CI against about 152 min of transient, wall time
     - CI run on 450c3b9 against signoff sim of a copy on 450c3b9
   * - long_burst, code 17
     - tt
     - vntol 1e-10
     - zeros after the carrier -1.94 mV (0.48 mV under the tight run), ct
       -2.65 uV, 539,700 steps, carrier step 2.9 to 3.6 mV under the tight
       run
     - about 64 min wall time beside six other runs, against 59 in CI
     - signoff sim of a copy on 450c3b9
   * - long_burst, code 17
     - tt
     - vntol 1e-11
     - zeros after the carrier -2.13 mV (0.67 mV under), ct -3.09 uV,
       539,700 steps
     - about 64 min wall time beside six other runs
     - signoff sim of a copy on 450c3b9
   * - long_burst, code 17
     - tt
     - abstol 1e-15 (the deck's setting that followed)
     - zeros after the carrier -1.37 mV (0.08 mV over), tail_max within
       0.07 mV, ct -1.29 uV, 539,700 steps
     - about 64 min wall time beside six other runs
     - signoff sim of a copy on 450c3b9
   * - long_burst, code 17
     - tt
     - abstol 1e-15, the pattern's 45 ps pace
     - carrier step 2.0 mV higher, 0.9 mV under the chgtol 1e-20 run, zeros
       after the carrier 0.25 mV under that run
     - not recorded
     - scratch copy on 450c3b9
   * - pattern, code 17
     - tt
     - the bench's (trapezoidal, reltol 1e-3, abstol 1e-13, vntol 1e-10), sparse solver
     - 10110010 sliced, step 386.98 mV, agreement 0.199 dB
     - 1,012 s
     - signoff sim of a copy on d917f28
   * - pattern, code 17
     - tt
     - the same with KLU
     - step 386.99 mV, every judged decision within 0.013 mV of the sparse run
     - 859 s
     - signoff sim of a copy on a02963a
   * - long_burst, code 17
     - tt
     - the bench's (abstol 1e-15, 60 ps pace) with KLU
     - zeros after the carrier -1.347 mV, tail_max -1.108 mV (tail_fraction -0.0292, against -0.0299 with the sparse solver in the CI run on c516f8a)
     - 1,446 s beside other runs
     - signoff sim of a copy on a02963a
   * - long_burst, code 17
     - tt
     - the bench's with KLU and a 90 ps pace
     - zeros after the carrier -1.759 mV, tail_max -1.533 mV, 360,860 points against 539,700
     - 1,033 s beside other runs
     - signoff sim of a copy on a02963a
   * - strong_burst, 1111 then 010, code 21
     - ff_hot
     - the bench's (abstol 1e-13, vntol 1e-11), sparse solver
     - 0 errors, zeros after the clip +16.956, +13.021, +14.214, +12.536 mV
     - 1,306 s
     - signoff sim of a copy on a02963a
   * - strong_burst, 1111 then 010, code 21
     - ff_hot
     - the same with KLU
     - 0 errors, every judged decision within 0.001 mV of the sparse run
     - 1,405 s beside other runs
     - signoff sim of a copy on a02963a
   * - strong_burst, 1111 then 010, code 21
     - ff_hot
     - reltol 1e-4, abstol 1e-14, vntol 1e-11, KLU
     - 0 errors, zeros after the clip +5.057, +0.657, +2.008, +0.103 mV, ones within 0.15 mV of the bench, the weak one 1.8 mV lower
     - 4,421 s
     - signoff sim of a copy on a02963a
   * - model, every block simulation
     - tt
     - KLU in the front and overload transients against the sparse solver
     - sensitivity -44.641 dBm in both, codes equal at every coil scale, reach 470.92 against 471.01 mV, step at -42 dBm within 0.001 mV
     - 378 s against 368 s for the four points
     - signoff sim of copies on d917f28 and b058406
   * - power, code 17
     - tt
     - the bench's (Gear, reltol 1e-4, abstol 1e-13), KLU against sparse
     - listen_uw 9.8191 against 9.8184 uW
     - 91 s against 113 s
     - signoff sim of copies on d917f28 and b058406
   * - deck benches (bank, startup, supply_step, dc_path, ota_recovery, baseband_offset, comparator, bias)
     - tt, and ff_hot for supply_step and the comparator
     - each deck's own, KLU against sparse
     - every judged figure equal to the printed digits except supply_step's excursion (0.582 against 0.598 mV at tt, 9.0979 against 9.0993 mV at ff_hot) and the comparator's 3-sigma offset at tt (-3.295 and +2.728 against -3.356 and +2.773 mV, one 0.5 mV ramp step in a few samples)
     - 7 to 20% less for the decks over 40 s
     - signoff sim of copies on a02963a
   * - listen
     - tt
     - the deck's (Gear, abstol 1e-13, steps up to 1 s), KLU against sparse
     - drift 469.35 mV with KLU against 1.25 mV, every mismatch sample past listen_drift; offset and high-pass corner equal
     - 10 s against 5 s
     - signoff sim of copies on a02963a
   * - code_step_final, code 21
     - ff_hot
     - tight: trapezoidal, reltol 1e-4, abstol 1e-15, vntol 1e-10, the edge pacer, KLU
     - worst counted decision -9.072 mV, mean -8.761 mV, the decisions from -8.285 to -9.072 mV
     - 4,154 s, the transient alone
     - ngspice on a signoff sim deck of a02963a
   * - code_step_final, code 21
     - ff_hot
     - Gear, reltol 1e-4, abstol 1e-15, vntol 1e-10, chgtol 1e-20, 2 ns ceiling, KLU (the bench's method that followed)
     - worst -9.064 mV, 0.008 mV from the tight run, every decision within 0.26 mV
     - 2,902 s
     - signoff sim of a copy on a02963a
   * - code_step_final, code 21
     - ff_hot
     - trapezoidal, the same tolerances and ceiling
     - worst -9.122 mV, 0.050 mV from the tight run, every decision within 0.26 mV
     - 2,504 s
     - signoff sim of a copy on a02963a
   * - code_step_final, code 21
     - ff_hot
     - trapezoidal, reltol 1e-3, abstol 1e-15, vntol 1e-10, the edge pacer, KLU
     - worst -9.108 mV, 0.036 mV from the tight run, every decision within 0.22 mV
     - 1,523 s
     - signoff sim of a copy on b058406
   * - code_step_final, code 21
     - ff_hot
     - trapezoidal, reltol 1e-3, abstol 1e-15, vntol 1e-10, chgtol 1e-20, KLU
     - worst -9.020 mV, 0.053 mV from the tight run, every decision within 0.14 mV
     - 814 s
     - signoff sim of a copy on b058406
   * - code_step_final, code 21
     - ff_hot
     - trapezoidal, reltol 1e-4, abstol 1e-15, vntol 1e-10, KLU
     - worst -9.363 mV
     - 302 s
     - signoff sim of a copy on b058406
   * - code_step_final, code 21
     - ff_hot
     - trapezoidal, reltol 1e-3, abstol 1e-13 or 1e-15, vntol 1 uV or 1e-10, no ceiling or 5, 3 or 2 ns, KLU or sparse
     - worst -9.29 to -9.49 mV, 0.35 mV from the tight run at no ceiling (every decision within 0.35 mV), KLU against sparse within 0.005 mV
     - 216 to 641 s
     - signoff sim of copies on a02963a and b058406
   * - code_step_final, code 21
     - ff_hot
     - Gear, reltol 1e-4, abstol 1e-13 (the bench's method before), KLU and sparse
     - worst -8.716 and -8.706 mV, 0.36 mV under the tight run, decisions within 0.48 mV
     - 388 and 456 s
     - signoff sim of copies on b058406
   * - code_step_final, code 21
     - ff_hot
     - Gear, reltol 1e-4, abstol 1e-15, KLU, without and with vntol 1e-10
     - worst -9.457 and -9.629 mV
     - 428 to 485 s
     - signoff sim of copies on a02963a and b058406
   * - code_step_final, code 21
     - ff_hot
     - reltol 1e-4, abstol 1e-13, 2 ns ceiling, KLU, trapezoidal and Gear; trapezoidal at 1 ns
     - worst -8.352 and -8.328 mV, and -8.513 mV at 1 ns, the baseline recovering 0.8 to 1.5 mV over the count
     - 801 to 1,153 s
     - signoff sim of copies on a02963a
   * - code_step_1, 16 and 31, code 21
     - ff_hot
     - tight, as for the final step
     - worst -7.782, -7.670 and -7.683 mV
     - 2,252 to 2,311 s, the transient alone
     - ngspice on signoff sim decks of a02963a
   * - code_step_1, 16 and 31, code 21
     - ff_hot
     - trapezoidal, reltol 1e-3, abstol 1e-13, KLU (the benches' method that followed)
     - worst -8.034, -8.013 and -7.961 mV, 0.25, 0.34 and 0.28 mV from the tight runs, every decision within 0.40, 0.46 and 0.49 mV
     - 182 to 203 s
     - signoff sim of a copy on a02963a
   * - code_step_1, code 21
     - ff_hot
     - trapezoidal, reltol 1e-4, abstol 1e-15, vntol 1e-10, KLU
     - worst -7.868 mV, 0.086 mV from the tight run, every decision within 0.33 mV
     - 184 s
     - signoff sim of a copy on b058406
   * - code_step_1, 16 and 31, code 21
     - ff_hot
     - trapezoidal, reltol 1e-4, abstol 1e-13, 2 ns ceiling, KLU
     - worst -7.843, -7.840 and -7.785 mV, decisions up to 1.75 mV from the tight runs
     - 430 to 443 s
     - signoff sim of a copy on a02963a
   * - code_step_final, code 21
     - ff_hot
     - trapezoidal, reltol 1e-4, abstol 1e-15, vntol 1e-10, chgtol 1e-20, KLU, no ceiling
     - worst -9.508 mV, 0.436 mV from the tight run
     - 2,367 s
     - signoff sim of a copy on b058406
   * - code_step_final, code 21, kick cancellation at 0.95 of the pair
     - ff_hot
     - trapezoidal, reltol 1e-3, abstol 1e-13, KLU, against the bench's Gear method
     - worst 2.25 mV against 2.14 mV
     - 5 minutes of wall time against 80 under load
     - signoff sim of copies on 323c3c8
   * - strong_burst, 1111 at -15 dBm then 010 at -35 dBm, code 21, narrower reference cascode
     - ff_hot
     - reltol 1e-4, abstol 1e-14, vntol 1e-11, KLU, against the bench's tolerances
     - zeros after the clip +8.02/+4.02 and +5.73/+3.87 mV against +38.39/+35.59 and +36.96/+35.79 mV, 0 errors in both
     - 4,227 s of transient
     - signoff sim of a copy on 7fc6c37, and its CI run
   * - code_step_1, code 20, reservoir comparator
     - ff_hot
     - trapezoidal, reltol 1e-3, abstol 1e-13, KLU (the bench), against trapezoidal, reltol 1e-4, abstol 1e-15, vntol 1e-10, KLU and the edge pacer
     - worst +1.702 against +2.409 mV, 0.708 mV at worst at one decision; abstol 1e-15 and vntol 1e-10 added +1.521 mV, reltol 5e-4 +5.629 mV, the edge pacer at reltol 1e-3 +12.964 mV
     - 161 s against 4,011 s of wall time under load
     - scratch runs on b352a09's circuits
   * - code_step_16 and code_step_31, code 20, reservoir comparator
     - ff_hot
     - the bench against the same tight run
     - worst +1.711 against +2.340 mV and +1.779 against +5.863 mV
     - 160 s against about 4,000 s of wall time under load
     - scratch runs on b352a09's circuits
   * - strong_burst, 1111 at -15 dBm then 010 at -35 dBm, code 20, reservoir comparator
     - ff_hot
     - reltol 1e-3, abstol 1e-13, vntol 1e-11, KLU (the former bench), against reltol 1e-4 and the same tolerances
     - zeros after the clip +39.34/+33.16 and +36.87/+34.99 mV with one error, against +14.75/+10.96 and +13.02/+10.81 mV with none
     - 1,609 s against 4,746 s of wall time under load
     - scratch runs of the bench on 9138153
   * - strong_burst, the same bits, code 13, reservoir comparator
     - ss_cold
     - reltol 1e-3, abstol 1e-13, vntol 1e-11, KLU (the bench), against reltol 1e-4 and the same tolerances
     - zeros after the clip +28.74/+12.65 and +14.93/+10.15 mV against +23.23/+7.00 and +9.14/+4.19 mV, 0 errors in both
     - 1,720 s against 5,452 s of wall time under load
     - scratch runs of the bench on 9138153
   * - strong_burst, 1111 at -15 dBm then 010 at -35 dBm, code 20, every node of the OTA and the comparator saved
     - ff_hot
     - reltol 1e-3, abstol 1e-13, vntol 1e-11, KLU (the bench's former tolerances), against reltol 1e-4 and the same tolerances
     - bb_out after the clip 32.9 to 33.4 mV above the tight run from 22.9 us on, sum within 0.6 mV; under the clip every saved node within 2.3 mV
     - 1,290 s against 4,039 s of transient
     - scratch copies of the bench's deck on 8c98537
   * - the same, step pacer held on until 2 us after the release
     - ff_hot
     - reltol 1e-3 with the pacer against reltol 1e-3 without it
     - bb_out within 0.02 mV of the run without it after the clip
     - 960 s of transient
     - scratch copy of the bench's deck on 8c98537
   * - the same, Gear steps
     - ff_hot
     - Gear at reltol 1e-3 against trapezoidal steps at reltol 1e-4
     - bb_out after the clip 10.6 to 10.7 mV above the tight run
     - 1,581 s of transient
     - scratch copy of the bench's deck on 8c98537
   * - the same, trtol 1
     - ff_hot
     - trapezoidal steps at reltol 1e-3 and trtol 1 against reltol 1e-4
     - bb_out after the clip 7.2 to 7.4 mV above the tight run
     - 2,394 s of transient
     - scratch copy of the bench's deck on 8c98537
   * - the same, reltol 5e-4 and trtol 1
     - ff_hot
     - trapezoidal steps at reltol 5e-4 and trtol 1 against reltol 1e-4
     - bb_out after the clip 2.0 mV above the tight run
     - 4,454 s of transient, more than the tight run's 4,039 s beside other runs
     - scratch copy of the bench's deck on 8c98537
   * - code_step_1, code_step_16 and code_step_31, code 20, the design
     - ff_hot
     - trapezoidal, reltol 1e-3, abstol 1e-13, KLU (the bench), against trapezoidal, reltol 1e-4, abstol 1e-15, vntol 1e-10, KLU and the edge pacer
     - worst 7.450, 7.464 and 7.392 mV against 7.096, 7.216 and 7.735 mV, 0.354, 0.248 and 0.343 mV apart, each within 0.5 mV and within a quarter of the fraction row's margin over the tight run (0.59, 0.56 and 0.43 mV)
     - 3.0 to 3.2 minutes against 2,453 to 2,505 s of wall time
     - CI run on 0857ad2 and scratch runs on 8c98537
   * - strong_burst, the same bits, code 13, the design
     - ss_cold
     - reltol 1e-3, abstol 1e-13, vntol 1e-11, KLU (the bench at ss_cold), against reltol 1e-4 and the same tolerances
     - zeros after the clip +28.06/+16.04 and +18.95/+14.78 mV against +14.98/+2.33 and +5.25/+0.81 mV, 0 errors in both, so the bench's zeros stay upper bounds there
     - 25.9 minutes against 3,988 s of wall time
     - CI run on 0857ad2 and a scratch run on 8c98537
   * - strong_burst, the same bits, code 20, the design
     - ff_hot
     - reltol 1e-4, abstol 1e-13, vntol 1e-11, KLU (the bench at ff_hot)
     - zeros after the clip at most +8.18 mV, 0 errors
     - 71.6 minutes of wall time under load
     - CI run on 0857ad2
   * - strong_burst, the same bits, each bit starting 0.3 us before a clock edge, code 13, the preamplifier comparator
     - ss_cold
     - reltol 1e-3, abstol 1e-13, vntol 1e-11, KLU (the bench at ss_cold), against reltol 1e-4 and the same tolerances
     - zeros after the clip +14.95/+7.30 and +8.34/+6.61 mV against +9.87/+1.95 and +2.90/+1.05 mV, one error in both (the first zero after the clip read one)
     - 75 minutes against 247 minutes of wall time under load
     - scratch copies of the bench on 664c385
   * - code_step_final, codes 16, 13 and 21, the preamplifier comparator
     - tt, ss_cold and ff_hot
     - trapezoidal, reltol 1e-3, abstol 1e-13, KLU (the bench since), against Gear, reltol 1e-4, abstol 1e-15, vntol 1e-10, chgtol 1e-20, 2 ns ceiling (the bench before)
     - worst counted decision 0.368, 0.727 and 2.612 mV against 0.398, 0.727 and 3.017 mV, every counted decision within 0.031, 0.003 and 0.416 mV, 0 ones in all
     - 8.4 to 8.7 minutes against 156.7, 116.7 and 152.3 minutes of transient, wall time beside seven other runs
     - scratch copies of the bench on 1d53f43
   * - strong_burst, code 21, the preamplifier comparator
     - ff_hot
     - reltol 1e-4, abstol 1e-13, vntol 1e-11, KLU, step pacers at 0.464 of their frequency (the bench since), against the same with the pacers at their own frequency (the bench before)
     - zeros after the clip +12.35/+11.29 and +11.75/+11.38 mV against +6.62/+5.42 and +6.03/+5.58 mV, each 5.7 to 5.9 mV high, the weak one +216.38 against +216.03 mV, 0 errors in both
     - 92 against 176 minutes of transient (0.67 against 1.44 million accepted steps), wall time beside up to seven other runs
     - scratch copies of the bench on 1d53f43
   * - strong_burst, code 21, the preamplifier comparator
     - ff_hot
     - reltol 1e-3; Gear at reltol 1e-3; reltol 3e-4; reltol 1e-3 with chgtol 1e-20; each with abstol 1e-13, vntol 1e-11, KLU and the pacers at their own frequency, against reltol 1e-4 (the row above)
     - highest zero after the clip +38.69 mV with 2 errors; +17.45, +11.36 and +18.06 mV with 0 errors
     - 46, 97, 118 and 106 minutes of transient, wall time beside up to seven other runs
     - scratch copies of the bench on 1d53f43
