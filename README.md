# Oxwake

Oxwake is a wake-up receiver IP for a 915 MHz radio on SKY130. It listens all the time at about ten microwatts and turns an on-off-keyed 250 kb/s burst from a 50 ohm antenna into sliced bits. Its first gain stage is an integrated centre-tapped balun rather than a transistor. A 5-bit capacitor bank on the balun's secondary is tuned at start-up by a calibration state machine that sweeps the bank against a pilot carrier.

```
             balun (lumped coil model, Cs, Cp)      capacitor bank        detector
 rf_in --50R--Cs--+--L1 ))|(( L2--+-- sec_p --+---------------+---- gates of the pair --+
                  Cp              ct (Cct)    | code[4:0]     |                         | det_out
                  |               +-- sec_n --+---------------+---- gates of the pair --+
                 vss                                                                    |
                                                                         Cin           OTA (Cin/Cf = 25,
                                                             det_out ----||---- sum --  pseudo-resistors,
                                                                                        bb_rst switch) -- bb_out
                                                                                                             |
                                                          vth ------------------- comparator (StrongARM + SR) -- data_out
 ibias -- bias (mirrors, PTAT reference, vref divider, POR) -- rst_n -- FSM (gated after done) -- code[4:0], bb_rst, cal_done
 clk ---- comparator clock buffer, FSM
```

## Results

Every figure below comes from the schematic netlists (kit devices with junction areas and estimated wire loads) or from the model, as tagged, and was printed by `signoff run signoff/oxwake.toml` on the commit that holds this file. The capacitor bank and detector are not drawn yet, so no figure is extracted. A row marked "missed" is listed with its reason in `signoff/pending`.

RESULTS_TABLE

The balun search (`python3 -m oxwake.search`, model) chose a 1:4 transformer with 2 primary turns, 4 um width and 340 um outer diameter (L1 2.12 nH, L2 33.9 nH, k 0.734), Cs of 4.52 pF and Cp of 0.29 pF, in 117,977 um2. Its model figures are written in the header of `spice/oxwake_balun.spice`.

## Set-up

Two commands do all the set-up on a fresh machine of this kind (ngspice, Icarus Verilog and the sky130A PDK under `$PDK_ROOT` must be present, as they are on the project's machines). Each installs the Python packages it needs from `requirements.txt`.

| Command | What it does |
|---|---|
| `make main` | Runs the calibration at tt from block simulations and the FSM RTL, then the 8-bit pattern at -35 dBm through the transistors, and prints the code and the sliced bits (about 20 minutes). |
| `make test` | Runs the project's tests (pytest). This is the test command that `.ci/run` calls. |

`make main CORNER=ss_cold` runs another corner. `make all` builds the FSM for co-simulation and reruns the balun search into `build/balun/`.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the project's machines and is not part of this repository. `make signoff` (or `signoff run signoff/oxwake.toml`) builds nothing itself and judges the benches against the specification's rows in `signoff/oxwake.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`, which `.ci/run` prints at the end.

| Bench | Kind | Figures |
|---|---|---|
| power | command, calibration then a 30 us transient of the receiver | listen_uw |
| rf | command, calibration then AC at the calibrated code | return_loss_db, gain_db |
| pattern | command, calibration then 10110010 at -35 dBm | errors, baseband_mv, agreement_db |
| bank | deck, secondary resonance with the primary open | tune_down_pct, tune_up_pct |
| ota | deck, loop gain in both configurations | phase_margin_deg, gain_vv, bandwidth_mhz, highpass_hz |
| comparator | deck, 30 mismatch samples | offset_mv, power_uw |
| startup | deck, supply ramp with the FSM in Icarus (d_cosim) | ready_us, por_us |
| bias, detector | decks | block figures, not judged |
| fsm | command, self-checking testbench and reset test in Icarus | failures, reset_unknowns |

## Calibration

The FSM (`rtl/oxwake_fsm.sv`) holds bb_rst for 256 clocks after reset, then for each code parks 16 clocks at code 0 with the baseline reset, settles 16 clocks at the code and counts the comparator's ones over 64 samples in 256 clocks. The result is the midpoint of the first and last codes above half count (more than 32 ones), or the first code with the highest count if none passes. It then holds the result with bb_rst high for 2,048 clocks, asserts cal_done and stops its own clock.

`python3 -m oxwake.calibrate --corner CORNER` measures the blocks at a corner (balun gain at every code by AC, the detector's conversion by a DC sweep averaged over a carrier cycle, and the baseband gain and swing by a transient step) and runs the FSM RTL in Icarus against the decisions that these give at the pilot level. The threshold V_TH and the pilot level are project constants in `oxwake/constants.py`, fixed once from this model at ss_cold by `make constants`.

| Constant | Value | Rule |
|---|---|---|
| V_TH | 51.7 mV above vref | half the baseband step at -42 dBm at ss_cold's best code (model) |
| PILOT_DBM | -42.2 dBm | 3 dB above the level at which that code reaches V_TH (model) |

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf_in | input | single-ended 50 ohm RF port |
| clk | input | 1 MHz clock |
| ibias | input | 100 nA sunk by the receiver |
| vth | input | slicing threshold, vdd/2 + V_TH |
| data_out | output | sliced bit stream |
| code[4:0] | output | tuning code |
| cal_done | output | calibration done |
| vdd, vss | supply | 1.62 to 1.98 V |

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block; `oxwake_balun.spice` and `oxwake_coil.spice` are written by the search, `oxwake_afe.spice` joins the blocks |
| rtl/ | the calibration FSM and its clock gate |
| model/ | the FSM harness of the calibration |
| oxwake/ | the transformer model, balun search, calibration and the receiver benches |
| benches/ | ngspice decks and the FSM testbenches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | the design review table and the design failures |
