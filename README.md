# Oxwake

Oxwake is a wake-up receiver IP for a 915 MHz radio on SKY130. It listens all the time at about ten microwatts and turns an on-off-keyed 250 kb/s burst from a 50 ohm antenna into sliced bits. Its first gain stage is an integrated centre-tapped balun rather than a transistor. A 5-bit capacitor bank on the balun's secondary is tuned at start-up by a calibration state machine that sweeps the bank against a pilot carrier.

```
             balun (lumped coil model, Cs, Cp)      capacitor bank        detector and replica
 rf_in --50R--Cs--+--L1 ))|(( L2--+-- sec_p --+---------------+---- gates of the pair --+
                  Cp              ct (Cct)    | code[4:0]     |                         | det_out --Cin-- sum (-)
                  |               +-- sec_n --+---------------+---- gates of the pair --+                       OTA -- bb_out
                 vss              ct -- replica gate, 8 R_L, filter to vdd -------------- det_ref --2 Hz--Cin'-- (+)
                                  ct_hold -- centre-tap bypass                            Cf, Cf', DC paths from
                                                                                          replicas, bb_rst switches
                                                          vth ------------ comparator (preamplifier, StrongARM, SR) -- data_out
 ibias -- bias (mirrors, PTAT reference, ib_cmp, vref divider, POR) -- rst_n -- FSM (gated after done) -- code[4:0], bb_rst, ct_hold, cal_done
 clk ---- comparator clock buffer, FSM
```

## Results

The figures below were printed by `.ci/run` on a clean clone of commit cd4d402 (`signoff run signoff/oxwake.toml` inside it), with the former comparator, and the section With the preamplifier comparator below gives the figures of this page's circuits. The capacitor bank, the detector and the bias block were simulated as extracted from their layouts (extracted), the balun, OTA and comparator as schematics (schematic), and the calibration, cal_gain and sensitivity in the real-number model fed from those simulations (model). In the same run the bias block's, the detector's and the capacitor bank's own configurations ended SIGNOFF PASS. Of the receiver's 63 rows in that run, 61 are met (the zeros' margin under V_TH, a 64th, was added after it), and the two that are missed (tuning_down and supply_rejection) are listed with their reasons in `signoff/pending`, beside the project's own open items. That run took 119.2 minutes on the 8-core machine, with two scratch ngspice runs beside it for most of its spec group, and the section CI time below gives each bench's share. `doc/datasheet.rst` gives the same results as a user guide, with its curves.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| Listening power, bench bias and FSM leakage included, 1.8 V, 27 C | at most 12 uW | 9.84 uW at tt | extracted core and bias, FSM from the flow | met |
| Return loss over 902 to 928 MHz at the calibrated code | at least 10 dB | 14.13 (tt), 10.26 (ss_cold), 11.01 dB (ff_hot) | extracted core | met |
| Gain from half the source EMF to the detector input at 915 MHz | at least 8 dB | 15.39 (ss_cold) to 15.52 dB (ff_hot) | extracted core | met |
| Bit errors, 8-bit pattern at -35 dBm from the listening state, typical and every corner | 0 | 0 at every corner | extracted core | met |
| Model and transistors on baseband amplitude at -35 dBm, tt | at most 1.5 dB | 0.28 dB (386 mV against 399 mV) | model and extracted core | met |
| Calibrated code's gain within 1 dB of the best, coil at 0.9 to 1.1 | at most 1 dB | 0.10 dB at worst (tt, nominal coil) | model | met |
| Sensitivity for a BER of 1e-3 on 64-bit bursts from the listening state, threshold error at 3 sigma | at most -42 dBm | -44.81 (tt), -44.64 (ss_cold), -43.63 dBm (ff_hot) | model | met |
| Stretch sensitivity | at most -46 dBm | -43.63 dBm (ff_hot) | model | missed (stretch) |
| Highest bit error rate from the sensitivity level to -15 dBm, 64-bit bursts | at most 1e-3 | 7.1e-7 (tt), 8.2e-6 (ss_cold), 5.5e-8 (ff_hot) | model | met |
| Secondary resonance at code 31 below 915 MHz | at least 30% | 6.3% (ff_hot), 12.2% (tt), 17.4% (ss_cold) | extracted bank | missed |
| Secondary resonance at code 0 above 915 MHz | at least 30% | 56.7% (ss_cold) to 67.4% (ff_hot) | extracted bank | met |
| OTA phase margin, worse of listening and reset | at least 60 deg | 77.0 deg (ss_cold, reset) | schematic | met |
| Power-up to reset release with bias settled | at most 1000 us | 442 to 453 us | extracted core and bias | met |
| Comparator offset, 3 sigma of 30 mismatch samples | within 10 mV | -3.29 and +2.73 mV at tt | schematic | met |
| Supply rejection at bb_out from 1 uHz to 10 MHz | at most 1.5 V/V | 4.68 (tt), 4.24 (ss_cold), 4.38 V/V (ff_hot) | extracted core and bias | missed |
| FSM testbench failures and unknown outputs after reset | 0 | 0 and 0 | RTL in Icarus, and in the model | met |
| FSM flow violations, setup and hold slack | 0, at least 0 ns | 0, 16.95 ns, 0.225 ns | routed FSM, 5% derate | met |

The project's own rows, in the same runs, on the extracted core and bias with the schematic OTA and comparator:

| Row | Limit | Figure | Status |
|---|---|---|---|
| Listening drift, worst bb_out - vref from one time constant after a reset to 30 s, clock stopped | at most 10 mV | 1.17 (tt), 1.08 (ss_cold), 0.20 mV (ff_hot) | met |
| The same over V_TH | at most 0.2197 | 0.030 at worst | met |
| Listening offset at the operating point, 3 sigma of 30 samples, tt | within 5 mV | -3.97 and +1.79 mV | met |
| Listening offset, 3 sigma of 30 samples, ff_hot, at the budget's LISTEN_OFFSET_MV | within 4.0 mV | -3.47 and +2.95 mV | met |
| Comparator offset, 3 sigma of 30 samples, ff_hot, at the budget's COMPARATOR_OFFSET_MV | within 3.5 mV | -3.49 and +3.29 mV | met |
| Baseband offset after a reset, 3 sigma of 30 samples, tt, and at the seeded calibrations' RESET_OFFSET_MV | within 5 mV and 4.7 mV | -3.28 and +2.67 mV | met |
| Listening high-pass corner, nominal devices | 50 to 300 Hz | 155.3 (tt), 164.2 (ss_cold), 158.3 Hz (ff_hot) | met |
| Listening high-pass corner, 3 sigma of 30 samples at ff_hot and ss_cold | 50 to 300 Hz | 108.7 to 240.5 Hz at worst | met |
| Charge through the DC path in an 8 us overload | at most 0.2 fC | 0.010 to 0.012 fC | met |
| Charge through the DC path in an 8 us and a 4 us clip, both ends swept as a clip places them, sum to 0.6 V below vref | at most 0.13 fC | 0.0075 to 0.0098 fC and 0.0041 to 0.0055 fC | met |
| The same over Cf V_TH | at most 0.2421 | 0.021 and 0.012 at worst | met |
| Model and transistors on baseband amplitude at -35 dBm, every corner | at most 1 dB | 0.28 (tt), 0.05 (ss_cold), 0.30 dB (ff_hot) | met |
| Balun search's network against the rf bench on return loss | within 0.5 dB | +0.101 to -0.087 dB | met |
| Zeros after 32 us of carrier at -42 dBm from the listening state, tt, as a fraction of V_TH | at most 0.25 | -0.005 | met |
| Bit errors of 1111 at -15 dBm then 010 at -35 dBm from the listening state, ss_cold and ff_hot | 0 | 0 at both (bb_out clipped at +687 and +437 mV, the zeros after the clip at most +18.7 mV at ss_cold, an upper bound, and +8.1 mV at ff_hot at reltol 1e-4) | met |
| Highest zero after the clip under V_TH, as a fraction of V_TH, ss_cold and ff_hot | at least 0.25 | 0.52 (ss_cold, an upper bound) and 0.79 (ff_hot), from that run's zeros, before the row was added | met |
| code_step excursion at the counted decisions, codes 1, 16, 31 and the final step | at most 11 mV | 3.4 to 9.1 mV (worst ff_hot, final step) | met |
| The same over V_TH | at most 0.2417 | 0.2315 at worst | met |
| code_step ones without carrier | 0 | 0 | met |
| ct moved by a code change, bypass open | at most 40 uV | 0.1 uV at worst | met |
| ct moved by a 10 mV supply step, bypass open | at most 20 uV | 8.5 to 11.2 uV | met |
| supply_step false ones | 0 | 0 | met |
| supply_step excursion 20 us after the step | at most 15 mV | 0.84 (tt), 7.72 (ss_cold), 8.62 mV (ff_hot) | met |
| The same over V_TH | at most 0.3296 | 0.219 at worst | met |
| OTA recovery after a 4 us and an 8 us overload | at most 2 us | 1.46 to 1.72 us | met |
| OTA inner-loop phase margin | at least 45 deg | 49.5 deg (ff_hot) | met |
| Sensitivity with the design's 1 dB margin, 64-bit bursts from the listening state (model) | at most -43 dBm | -44.81 (tt), -44.64 (ss_cold), -43.63 dBm (ff_hot) | met |
| Listening power, bench bias and FSM leakage included, tt, at the design's aim | at most 10 uW | 9.84 uW | met |

The drawn blocks pass DRC and LVS in their own configurations, and the bank's Q at code 16 is 45.6 (ss_cold) to 58.9 (extracted, bank bench). The bank's area is 23,718 um2, the detector's 34,613 um2 and the bias block's 40,884 um2. The bias block copies ib_det with five units of its PTAT core's pfet, interleaved with the core's two, and gives 163.7, 132.4 and 213.2 nA at tt, ss_cold and ff_hot (benches/bias.sp, schematic), against 162.9, 128.2 and 222.3 nA from the single wide copy that it replaces, because a copy of whole units follows the branch alone (`doc/failures.rst`). The planted faults of this configuration are the FSM's half-count slip (fsm_bench), a feedback capacitor of three units (cal_gain) and the DC path's nfet replica returned to vss (listen_highpass), and all three were caught in the CI run on cd4d402.

The model calibrated to codes 17, 13 and 20 at tt, ss_cold and ff_hot (tt's best code is 16), with its pilot 3.35, 2.99 and 2.41 dB above half count at the best code and a droop of 20 to 23% of the step from the reset to the end of a count. The model takes the detector with the centre-tap bypass open for everything after done, which costs 0.11, 0.55 and 0.22 dB of conversion against the closed bypass. The detector's pair carries 2 x 819 nA at tt from 164 nA of ib_det, and its replica an eighth of that. At -42 dBm its listening step S is 131.0, 125.1 and 92.6 mV, the noise sigma at bb_out from 0.01 Hz to 100 MHz with no aid 6.45, 5.96 and 6.20 mV rms (.noise, with the comparator's noise as an estimate), and the threshold error e 6.26, 6.24 and 6.01 mV at 3 sigma. e is the root sum of squares of the comparator's term, 4.48 mV (its 3.5 mV bound at ff_hot raised by 1.28 for 30 samples), and the listening term, 4.00 to 4.37 mV (the corner's rest level plus the spread that the 4.0 mV bound at ff_hot leaves, scaled by the offset gain), and the (+) node's kT/C has decayed away 1 s after done. With V_TH at 39.3 mV, sensitivity on 64-bit bursts from the listening state is -44.81, -44.64 and -43.63 dBm, and on 511 bits -42.97, -42.75 and -41.78 dBm, because the baseline falls within a long burst at an f_hp of 155 to 164 Hz. ff_hot has 1.63 dB of margin against the 1 dB that the design aims at, and the stretch row's -46 dBm is 1.2 to 2.4 dB away. The amplifier's state in the model is held to its drive or to a reach fitted on an overload deck of the block (443, 593 and 234 mV), so its tail after a clipped one follows the transistors'. The detector's fall is the fitted k2 a^2 + k4 a^4, held at its peak past it, because with a negative k4 the quartic folds over above the fit's range (at ff_hot it peaked at 0.21 V of amplitude, under the 0.32 V that -15 dBm gives, `doc/failures.rst`). With it the curve stays under 1e-3 from the sensitivity level to -15 dBm at every corner, at worst 7.1e-7, 8.2e-6 and 5.5e-8 at tt, ss_cold and ff_hot. Listening power is 9.84 uW at tt, under the design's 10 uW: the replica runs at an eighth of the pair, the bias block's own branches at half their current, and the OTA's pairs at 2 x 1.26 uA with their cascode bias at a third of its current (`doc/failures.rst`).

The pattern sliced 10110010 from the listening operating point, with no reset before it, with baseband steps of 386, 509 and 217 mV at tt, ss_cold and ff_hot (extracted core and bias, same run), against 399, 504 and 225 mV in the model. The strong burst sliced 1111 at -15 dBm then 010 at -35 dBm without error at ss_cold and ff_hot, with sum at most 412 and 382 mV below vref, inside the DC path bench's 0.6 V. Its zeros after the clip read at most +18.7 mV at ss_cold under the bench's tolerances, an upper bound (+14.4 mV in a run of its deck at reltol 1e-4 under the kit's ngspice settings on 68b4967, extracted core and bias), and +8.1 mV at ff_hot, which now runs at reltol 1e-4, because with V_TH at 39.2 mV and ff_hot calibrating to code 20 the bench's tolerances sliced the first zero as a one at +39.5 mV there (signoff sim on 8c98537, extracted core and bias). A comparison of every node of the OTA and the comparator between the two tolerances at ff_hot (scratch copies of the bench's deck on 8c98537, schematic OTA and comparator) puts the error in the charge on the summing node under the clip, which the recovering loop moves across Cf, and not in a node that floats (strong_burst_tolerance in signoff/pending, `doc/failures.rst`). The long burst left the zeros after its 32 us of carrier at -42 dBm 0.46 mV below vref at tt (-0.005 of V_TH). The final code step's worst counted decision is 9.10 mV at ff_hot, 0.40 mV under its fraction row at V_TH 39.3 mV, and the other code steps stay within 7.44 mV. Every figure in the tables above is that run's.

The balun search (`python3 -m oxwake.search`, model, on the extracted core) holds the return loss at the lowest and highest codes that the calibration's window could settle on at each corner on a die at 3 sigma. The window is as deep as the pilot's margin over half count at the best code, and every network is judged over a band 0.3 dB either side of the margins that the pilot_margin rows held before (3.15 to 3.75 dB at tt, 2.75 to 3.35 dB at ss_cold and 2.15 to 2.75 dB at ff_hot, model, each band held by its pilot_margin row), moved by the comparator's 3.5 mV bound raised by 1.28 and the reset's 4.7 mV, which gives windows 2.45 to 4.55 dB deep at tt, 2.05 to 4.15 dB at ss_cold and 1.45 to 3.55 dB at ff_hot (`search.window_depths`), and a network's calibrated code is reported at a 3.0 dB window, which every corner's windows hold. The search reads the committed network as the incumbent and keeps it unless another network holds every binding limit over the whole band with less area and no worse tuning, so a change that moves a margin by less than 0.3 dB needs neither a new network nor new windows. The network is a 1:3 transformer with 2 primary turns, 4 um width and 380 um outer diameter, in 146,304 um2 of coil and capacitor, and its model figures are written in the header of `spice/oxwake_balun.spice`. No point of the search's grid meets every binding limit on the extracted core's loads, because nearly all miss the 12 dB budget at codes 15 to 17, so the incumbent stays, and it is also the point that the rank puts first (`make balun`, 73 s on 06192b4, and 90 s on 8c98537, where it kept the network byte for byte with the margins fixed again). `tests/test_search.py` runs the selection on the recorded loads of this network and of the 350 um network (125,247 um2) between which the search once flipped, and from either network's recorded margins each is kept as the incumbent. The rf bench prints the search network's return loss at the calibrated code beside its AC, and they agree within 0.11 dB at every corner (14.05, 10.36 and 11.03 dB against 14.13, 10.26 and 11.01 dB). The search loads the detector with the bias block's ib_det at each corner, 164, 132 and 213 nA at tt, ss_cold and ff_hot (benches/bias.sp, extracted). In the same run the FSM through the stock flow took 312 cells on a die of 89.5 um square, and leaked 1.7 nW at tt (routed layout), which listen_uw includes.

### With the preamplifier comparator

The comparator changed after that run. On the circuits of commit f754674, those of this page, `make constants` fixed V_TH again at 39.0 mV (4.79 sigma clear) with the pilot at -43.0 dBm, `make balun` kept the network byte for byte (72 s), and each receiver bench below ran once at each corner named with `signoff sim signoff/oxwake.toml BENCH --corner C`, one bench at a time beside the others' runs. code_step_16 and code_step_31 at tt and ss_cold, code_step_final at tt and ss_cold, and the comparator's and the OTA's rows not listed ran only in CI. The source is extracted core and bias (capacitor bank, detector and bias block extracted, OTA and comparator as schematics) unless the row says otherwise.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Comparator offset, 3 sigma of 30 samples at ff_hot (schematic) | at most 3.5 mV | -2.75/+3.03 mV (-2.57/+2.81 mV at tt, -2.39/+2.65 mV at ss_cold) | met |
| The same over 200 seeds at ff_hot (schematic, seed 1) | 2.8 mV aimed at | -3.19/+3.17 mV, sigma 1.06 mV | not met, in `signoff/pending` |
| Preamplifier gain (schematic) | at least 4 | 11.8, 10.8 and 12.3 at tt, ss_cold and ff_hot | met |
| Preamplifier pole (schematic) | at least 1 MHz | 0.21, 0.23 and 0.18 MHz | missed, in `signoff/pending` |
| Comparator power at tt (schematic) | at most 0.5 uW | 0.486 uW | met |
| Kick at bb_out at the clock edges in code_step_1, on the simulator's own time points (scratch copy of the bench) | 2 mV aimed at | -0.16/+0.16 (tt), -0.07/+0.07 (ss_cold), -0.42/+0.39 mV (ff_hot), vth within 0.03 mV | met |
| code_step excursion, codes 1, 16 and 31 | at most 11 mV | code 1 0.30 (tt), 0.63 (ss_cold) and 0.48 mV (ff_hot), codes 16 and 31 0.49 and 0.55 mV (ff_hot) | met |
| code_step_final excursion, the bench's trapezoidal steps (scratch copies of the bench on 1d53f43 and the CI run on aabf384, same circuits and figures) | at most 11 mV | 0.37 (tt), 0.73 (ss_cold) and 2.61 mV (ff_hot, 0.067 of V_TH), against 0.40, 0.73 and 3.02 mV under the Gear run that the bench took before | met |
| Pattern bit errors | 0 | 0 at every corner, model agreement 0.12 to 0.26 dB | met |
| Strong burst bit errors, ss_cold and ff_hot | 0 | 0 at both, zeros after the clip at most +11.7 mV at ss_cold (an upper bound) and +6.6 mV at ff_hot at reltol 1e-4; the bench's slowed pacers at ff_hot read +12.35 mV, an upper bound (scratch copy of the bench on 1d53f43 and the CI run on aabf384) | met |
| Highest zero after the clip under V_TH, over V_TH | at least 0.25 | 0.70 (ss_cold) and 0.83 (ff_hot), 0.68 at ff_hot under the bench's slowed pacers | met |
| Long burst's highest zero after the carrier over V_TH, tt | at most 0.25 | 0.052 | met |
| Start-up to ready | at most 1000 us | 451, 453 and 442 us | met |
| supply_step excursion | at most 15 mV | 0.20, 7.51 and 7.90 mV | met |
| Supply rejection | at most 1.5 V/V | 5.06, 4.56 and 4.67 V/V | missed, in `signoff/pending` |
| OTA phase margin and inner margin | at least 60 and 45 deg | 80.2 and 49.6 (tt), 72.8 and 56.6 (ss_cold), 75.8 and 49.0 deg (ff_hot) | met |
| OTA recovery | at most 2 us | 1.01, 1.26 and 0.93 us | met |
| Listening offset, 3 sigma of 30 samples at ff_hot | at most 4.0 mV | -3.41/+2.93 mV | met |
| Baseband offset, 3 sigma of 30 samples at tt | at most 4.7 mV | -4.02/+3.24 mV (-4.11/+3.79 mV at ff_hot) | met |
| Sensitivity with the design's 1 dB margin (model) | at most -43 dBm | -44.84, -44.59 and -43.45 dBm | met |
| Pilot over half count (model) | the pilot_margin bands | 3.40, 3.02 and 2.47 dB | met |
| Return loss at the calibrated code | at least 10 dB | 11.39, 10.26 and 14.67 dB | met |
| Listening power at tt, at the design's aim | at most 10 uW | 9.64 uW | met |

The clocked listening level (`make listen-clocked`, 4,000 clocks, with trapezoidal steps at reltol 1e-3, the bench's method since, in place of the Gear run that the final step took then) sat +0.22 and -0.08 mV from the listen bench's clock-stopped level at tt and +0.15 and +0.01 mV at ss_cold around 1,000 clocks after done and over the last edges, within V_TH/16 (2.4 mV). At ff_hot it fell with a time constant near 0.5 ms to -8.5 mV about 2.9 ms after done, against -0.18 mV with the clock stopped, which is over V_TH/16 and not yet a term of the threshold budget (clocked_listening_level in `signoff/pending`). Those trapezoidal steps were compared with a tight run over the final step's 256 counted clocks (within 0.42 mV at ff_hot), not over 4,000.

## Set-up

Two commands do all the set-up on a fresh machine of this kind (ngspice, Icarus Verilog, Magic, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, the `signoff` command and the sky130A PDK under `$PDK_ROOT` must be present, as they are on the project's machines). Each installs the Python packages it needs from `requirements.txt`.

| Command | What it does |
|---|---|
| `make main` | Draws and extracts the core, runs the calibration at tt in the real-number model from block simulations, with the FSM RTL, then the 8-bit pattern at -35 dBm through the transistors, and prints the code and the sliced bits (about 12 minutes on a clean clone of the 8-core machine, with a line each minute while the transient runs). |
| `make test` | Runs the project's tests (pytest). This is the test command that `.ci/run` calls. |

`make main CORNER=ss_cold` runs another corner. `make all` builds the FSM for co-simulation, takes it through the stock OpenROAD flow into `build/flow/` (`make flow`, about 2.5 minutes), draws the core with Magic (`make layout`), extracts it with `signoff extract` (`make extract`) and reruns the balun search on the extracted core into `build/balun/`. `make plots` writes the layout pictures in `doc/` from the drawn core, and `make datasheet-plots` writes the datasheet's curves from the benches of the last `signoff run signoff/oxwake.toml`. `python3 -m oxwake.model --corner CORNER [--coil-scale S]` runs the model bench outside signoff, and `make model-sweeps` runs the seeded calibrations at every corner and coil scale and counts bit errors with noise in the model, which the bench leaves out to keep CI short (results in `build/model_sweeps/summary.txt`). `make strong-packet` runs 24 bits of 110 at -15 dBm (64 us of clip) and then 0010 at -35 dBm at ff_hot at reltol 1e-4, from the listening state, beside the chain model's prediction for the same bits (results in `build/strong_packet/ff_hot/summary.txt`), which takes hours and is not part of CI. `make listen-clocked CORNER=ff_hot` runs the final step with a count of 4,000 clocks (`COUNT_CLOCKS`) and prints bb_out - vref before the rising edges near 1,000 clocks after done and at the end against the listen bench's clock-stopped level, with their differences over V_TH/16 (results in `build/listen_clocked/CORNER/summary.txt`), which takes hours and has not been run in full. `python3 -m oxwake.code_step --sequence S --method trapezoidal-tight` or `gear-tight`, and `python3 -m oxwake.strong_burst --method reltol-1e-4` (the pacers at their own frequency), `reltol-1e-3`, `gear-1e-3` or `trtol-1`, each with `--workdir`, run a bench's sequence under a tight method or a candidate bound beside the bench's own. Every ngspice run of the project's own modules, make targets and tests reads `spice/ngspice/.spiceinit`, the settings that `signoff` gives its runs on this kit (`ngbehavior=hsa` among them), unless `signoff` has given its own, and fails without it.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the project's machines and is not part of this repository. `make signoff` (or `signoff run signoff/oxwake.toml`) builds nothing itself and judges the benches against the specification's rows in `signoff/oxwake.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`, which `.ci/run` prints at the end.

| Bench | Kind | Figures |
|---|---|---|
| power | command, calibration then a 30 us transient of the receiver, its supply current averaged over the simulator's own points | listen_uw |
| rf | command, calibration then AC at the calibrated code, beside the balun search's network at that code | return_loss_db, gain_db, search_difference_db |
| pattern | command, calibration then 10110010 at -35 dBm from the listening operating point, with no bb_rst pulse, each bit judged at the clock edges nearest 2 and 3 us after its start plus the measured delay, so both lie at least half a clock inside the bit at any delay | errors, baseband_mv, agreement_db |
| long_burst | command, calibration then 32 us of carrier at -42 dBm from the listening operating point and 20 us without, at tt | ct_move_uv, zeros_before_mv, zeros_after_mv, tail_fraction |
| strong_burst | command, calibration then 1111 at -15 dBm (16 us of clip), the top of the input range, and 010 at -35 dBm right after it from the listening operating point, each bit starting 0.5 us before a clock edge, at ss_cold and ff_hot, with vntol 1e-11, and at ff_hot reltol 1e-4 with the step pacers at 0.464 of their frequency | errors, baseband_peak_mv, baseband_low_mv, sum_low_mv, zeros_high_mv, zeros_margin_fraction |
| code_step_1, code_step_16, code_step_31, code_step_final | command, calibration then the FSM's own timing for code 1, 16 or 31 or for the final step, no carrier, one sequence and one ngspice a bench, trapezoidal steps at reltol 1e-3 | excursion_mv, excursion_fraction, ones |
| supply_step | deck, the listening receiver from its operating point with code and done held, vdd stepped by +10 and -10 mV, and AC of bb_out over vdd and ib_det from 1 uHz to 10 MHz at that operating point | false_ones, excursion_mv, excursion_fraction, rejection_vv |
| listen | deck, the listening receiver without carrier, clock stopped, one reset, then 30 s with steps up to 1 s, its operating point with no aid and the high-pass corner by AC, 30 mismatch samples at tt (offset), ff_hot (offset and high-pass corner) and ss_cold (high-pass corner) | drift_mv, drift_fraction, offset_mv, highpass_hz |
| dc_path | deck, a copy of the DC path across Cf swept from -0.6 to +0.6 V about vref, and with both ends swept as a clip places them (sum below vref, bb_out above it) | conductance_ps, overload_charge_fc, clip_charge_8us_fc, clip_charge_4us_fc and both over Cf V_TH |
| bank | deck, secondary resonance with the primary open, and ct after code and supply steps | tune_down_pct, tune_up_pct, ct_code16_uv, ct_code31_uv, ct_supply_uv |
| ota | deck, loop gain of both configurations broken at the amplifier's (-) input gate and of the inner loops broken at the pfet tail's gate, closed-loop gain and corners of both inputs | phase_margin_deg, inner_pm_deg, gain_vv, bandwidth_mhz, highpass_hz |
| ota_recovery | deck, one closed-loop OTA with its own detector and bias, overloaded by 30 mV falls of det_out for 4 us and 8 us | recovery_us, ota_current_ua, swing_v, delay_us |
| comparator | deck, a ramp of 0.5 mV a clock about vth through 10 kohm, 30 mismatch samples at tt and at ff_hot, and the preamplifier's gain and pole by AC with the clock low at every corner | offset_mv, hysteresis_mv, power_uw, preamp_gain, preamp_pole_mhz |
| baseband_offset | deck, bb_out - vref after a baseline reset, 30 mismatch samples | offset_mv |
| startup | deck, supply ramp with the FSM in Icarus (d_cosim) | ready_us, por_us |
| bias, detector | decks | block figures for `signoff sim`, which no row of this configuration uses |
| model | command, block simulations at the corner and coil scale (the detector with the centre-tap bypass closed and open), then the real-number model with the FSM: calibration without noise, and at nominal coil .noise with no aid from 0.01 Hz, the threshold error's terms from the bounds that their own rows hold, and bit error rate against input power up to -15 dBm over 64-bit bursts from the listening state | cal_loss_db, pilot_margin_db, droop_pct, detector_listen_db, sensitivity_dbm and its 32, 128 and 511-bit figures, ber_to_top, step_42_mv, noise_mv, error_mv and its terms, vth_mv |
| fsm | command, self-checking testbenches (decision streams, and the FSM inside the model) and the reset test in Icarus | failures, reset_unknowns |
| flow | command, the FSM's routed layout from the stock OpenROAD flow (`make flow`), timed at the slow and fast corners with a 5% derate | violations, setup_slack_ns, hold_slack_ns, fsm_leakage_uw |

Every transient that holds ct, sum or plus sets abstol to 1e-13 or less, because the default of 1 pA let ct climb by several uV/us under a carrier on its 268 Gohm feed, and the zeros after a long burst with it. The step on the carrier is set by a step pacer, three idle capacitors outside the receiver driven at 2.87 GHz while the carrier is on, whose truncation error asks for about 45 ps then and nothing while it is off. A trapezoidal step h makes the tank respond as if driven (wh)^2/12 above the carrier, so 45 ps holds the secondary within 1% of its AC amplitude at every corner, and the carrier-off stretches run at the steps that the clock and the baseband need. The pattern and strong-burst decks also pace the steps for 30 ns at every clock edge, because with the carrier paced alone the comparator once sliced bb_out 44 mV under vth as a one at ff_hot. At ff_hot the strong-burst deck runs at reltol 1e-4, because at 1e-3 the solver's charge error under the clip lifted the zeros after it to +38.7 mV and sliced two as ones, against +6.6 mV at 1e-4 (code 21). There its pacers run at 0.464, (1e-4/1e-3)^(1/3), of their frequency, because at reltol 1e-4 they asked for shorter steps than the 45 ps that the other benches take (1.44 million steps in 176 minutes): slowed, they put every judged zero 5.7 to 5.9 mV above that run, in 92 minutes, so the bench's zeros at ff_hot are upper bounds, as at ss_cold (scratch copies of the bench on 1d53f43, doc/failures.rst). The strong-burst deck also sets vntol, to 1e-11, because at -15 dBm the shared tolerances left its zeros 52 mV above vref at ss_cold, and at ff_hot vntol 1e-10 still left its last zero 3.2 mV high. The pattern's deck sets vntol to 1e-10, because at ff_hot the shared tolerances left its last zero 1.43 mV above a run with abstol 1e-15, vntol 1e-10 and chgtol 1e-20. The long burst's deck sets abstol to 1e-15, because with 1e-13 ct still climbed 5.26 uV over its 32 us of carrier at tt and left the zeros after it 2.85 mV above such a run (doc/failures.rst). Every transient solves with KLU (`.option klu`), which held every judged figure of the pattern, the strong burst, the long burst, code_step, power, the model's block simulations and the deck benches within 0.05 mV of the sparse solver at one corner each (the comparator's 3-sigma offset within 0.06 mV, one step of its 0.5 mV ramp in a few samples), except the listen deck, whose steps of up to a second leave its operating point under KLU, so it keeps the sparse solver, as the noise decks do (doc/failures.rst). code_step_1, 16 and 31 take trapezoidal steps at reltol 1e-3, which on 8c98537's circuits read within 0.34 mV of a tight run at ff_hot (trapezoidal, reltol 1e-4, abstol 1e-15, vntol 1e-10, the edge pacer) at the worst counted decision and 0.49 mV at every one. code_step_final takes the same steps. They read its worst counted decision at 2.612 mV at ff_hot against 3.017 mV under Gear at reltol 1e-4 with abstol 1e-15, vntol 1e-10, chgtol 1e-20 and a 2 ns step ceiling, with every counted decision within 0.42 mV, and within 0.03 mV of it at tt and ss_cold, in 8.4 to 8.7 minutes of transient against 117 to 157 (scratch copies of the bench on 1d53f43, codes 16, 13 and 21). The Gear run was the final step's bench while the step sat 0.11 mV under its fraction row, because there trapezoidal steps at reltol 1e-3 read 0.35 mV high and only the tight chgtol kept the baseline's recovery after the reset, on about 0.1 pA, off the solver; the row's margin is now 6.4 mV at ff_hot, so the 0.5 mV band holds.

The capacitor bank, the detector and the bias block are drawn (`layout/`), and each has its own configuration of kind analog, `signoff/capbank.toml`, `signoff/detector.toml` and `signoff/bias.toml`, which runs DRC, LVS and extraction and holds rows on that block alone (the bank's Q at code 16, the detector's envelope pole, and ib_det and ib_ota at each corner). Their layout keys in `signoff/oxwake.toml` make every receiver bench simulate the three blocks extracted. The OTA is split into the leaf cells at which its benches break its loops, so that each can be drawn alone, and the OTA and the comparator are still schematics with estimated wire loads.

### CI time

CI's time is a budget. The clean-clone `.ci/run` on commit aabf384, with nothing else running, took 153.5 minutes of wall time on the 8-core machine, over the budget of 90 minutes and over 120 minutes, and 788.8 CPU-minutes (783.4 user and 5.4 system, from its closing `times`). On that machine every bench took about three times its time in the run on 61aab3a, 94.1 minutes of wall time then. Its critical path was the build (3.8 minutes, `make -j4 all`), the tests (1.6 minutes), the drawn blocks' configurations (0.8 minutes together), the receiver's spec group (127.8 minutes, 7,666 s), set by the strong burst at ff_hot, whose run took 96.2 minutes from 31.5 minutes into the group, once the specification's own rows had started their runs, and the receiver's three planted faults (19.5 minutes, nearly all of it the model bench rerun for the feedback-capacitor fault). The spec group's runs took 804.8 run-minutes in all, against 330 aimed at. code_step_final now takes trapezoidal steps, 12.5 to 13.1 minutes a corner with its calibration, and the strong burst at ff_hot slowed pacers at reltol 1e-4; the clean-clone run on 604381a, with the Gear run and the full-pace strong burst, did not finish within 180 minutes on the same machine (ci_time in `signoff/pending`).

The table gives each bench's minutes at each corner in that run, one core a run, as `python3 -m oxwake.run_times build/signoff/oxwake` printed them from the first and last file of each run's folder (a mismatch bench's samples are summed). Every run is one ngspice at a time on one thread, after its own calibration for the receiver benches. The wall time of a run under eight parallel runs on eight cores stands in for its CPU time.

| Bench | tt | ss_cold | ff_hot | Minutes in all |
|---|---|---|---|---|
| strong_burst |  | 65.1 | 96.2 | 161.4 |
| pattern | 48.6 | 49.8 | 48.3 | 146.7 |
| startup | 37.7 | 39.1 | 38.8 | 115.6 |
| long_burst | 65.4 |  |  | 65.4 |
| comparator | 28.9 (31 runs) | 1.1 | 33.8 (31 runs) | 63.8 |
| model | 18.1 (4 runs) | 22.4 (4 runs) | 21.1 (4 runs) | 61.5 |
| code_step_final | 12.5 | 13.1 | 12.5 | 38.1 |
| code_step_16 | 8.6 | 8.4 | 8.1 | 25.1 |
| code_step_31 | 8.0 | 8.6 | 8.5 | 25.1 |
| supply_step | 8.3 | 8.1 | 8.0 | 24.3 |
| code_step_1 | 8.4 | 8.4 | 7.5 | 24.3 |
| listen | 4.8 (31 runs) | 5.7 (31 runs) | 4.4 (31 runs) | 14.9 |
| dc_path | 4.1 | 3.7 | 4.5 | 12.3 |
| rf | 2.5 | 3.0 | 2.6 | 8.1 |
| bank | 1.8 | 1.6 | 1.6 | 5.1 |
| baseband_offset | 4.7 (30 runs) |  |  | 4.7 |
| power | 3.4 |  |  | 3.4 |
| ota | 1.0 | 1.1 | 0.9 | 3.1 |
| ota_recovery | 0.4 | 0.4 | 0.5 | 1.3 |
| fsm | 0.5 |  |  | 0.5 |
| flow | 0.1 |  |  | 0.1 |

## Calibration

The FSM (`rtl/oxwake_fsm.sv`) runs the steps below from reset. A code is above half count when more than 32 of its 64 samples are ones, and the result is the midpoint of the first and last codes above half count, a half code rounded up, or the first code with the highest count if none passes. The midpoint is rounded up because at ss_cold the window reaches further below the best code than above it, and return loss holds 10 dB there at the best code alone (model bench's band deck, extracted core, run on 59ae05a). The FSM then asserts cal_done and stops its own clock.

| Step | Clocks | code | bb_rst | ct_hold |
|---|---|---|---|---|
| start | 256 | 0 | 1 | 1 |
| park, each code k | 16 | 0 | 1 | 1 |
| settle | 32 | 0 for the first clock, then k | 0 | 1 |
| count, 64 samples | 256 | k | 0 | 1 |
| final | 2,048 | result | 1 | 1, then 0 for the last 256 |
| done | | result | 0 | 0 |

After done nothing resets the baseline again. A DC path across Cf, a pfet on sum and an nfet on bb_out in series whose gates are held a fixed drive from vref by replicas at a fixed current, holds bb_out at vref for as long as the receiver listens, with a high-pass corner of 50 to 300 Hz at every corner and under mismatch, and a copy of it ties the (+) node to vref. Each saturates near 1 pA, so an overload moves little charge through it. When a strong burst clips the OTA, sum falls below vref while bb_out rises above it, and both devices then have their sources on the middle node at the fixed drive, so the path stays limited. The feedback side's reset switch sits in a well on bb_out, so its diffusion does not forward-bias under the clip. det_ref reaches the (+) side through a 2 Hz filter that bb_rst shorts, so the replica's flicker no longer reaches bb_out.

The comparator samples bb_out against vth at each rising clock edge. Both inputs reach a continuous-time preamplifier through 250 kohm, an nfet_01v8 pair of seven units a side with nfet cascodes, long pfet current sources set from a replica pair of units, and a small diode that carries the rest of each branch and sets the gain. Its tail is ib_cmp, two of the ibias diode's units in series in the bias block (about 49 nA), with no capacitor of its own. A strong burst drives the tail up with in_bb, so the cascodes' gate follows the tail through a pfet follower and a diode clamp pulls down the drain of a side that was held off, which shortens the preamplifier's recovery after a clip. Its decisions still lag bb_out: after a one at -35 dBm the decision 1.3 us after the carrier ended read one at every corner with bb_out 17 to 31 mV under vth, and after 16 us of clip at -15 dBm at ss_cold the decision 2.3 us after it read one with bb_out 23 mV under vth under the bench's tolerances and 28 mV at reltol 1e-4, which lost the first zero after the clip (scratch copies of the pattern and strong-burst benches on 664c385 with each bit starting 0.3 us before a clock edge), so a bit is read only at its decisions nearest 2 and 3 us after its start plus the chain's delay, as the pattern bench reads it. The preamplifier drives a StrongARM latch, and an SR latch holds the decision as data_out. From each decision until the precharge the preamplifier's outputs are shorted, so every decision is built from zero over the half clock before its edge, and the latch's kick stays on the preamplifier's outputs behind the cascodes. After a supply ramp faster than about 100 us the loads take 40 to 80 us to turn on, and the comparator's decisions are not valid until then, long before the calibration's first count.

The code steps one clock after bb_rst falls, so the baseline is taken before the bank switches, and the OTA opens its reset switches through an RC delay, 240 to 380 ns after the clock edge at ff_hot and ss_cold (the delay alone, schematic, in short runs outside signoff) and between the comparator's kicks at the two edges. ct_hold closes the detector's centre-tap bypass through the whole sweep, so ct settles through the bias diode after every code change, and releases it 256 clocks before the last baseline reset ends, so the bypass's own charge is reset away. The bank's arms all rest at vss whatever the code and vdd, and each switch has two half-size dummies driven in antiphase, so a code change leaves no net charge on the secondary.

The calibration runs in the real-number model of the chain (`model/oxwake_chain.sv`), with the FSM RTL in the loop, in Icarus. `python3 -m oxwake.calibrate --corner CORNER` measures the blocks at a corner on the extracted core (balun gain and return loss at every code by AC, det_out's impedance and the OTA's gain, bandwidth and both high-pass corners by AC, the detector's conversion by a DC sweep, and the baseband's limit by a transient staircase) and runs the model from power-up through done with the pilot on until 11.0 ms. Every transistor bench that involves the bank uses the code that this gives at its corner. The model bench measures the detector twice, with the centre-tap bypass closed as during the sweep and open as after done. The calibration's counts take the closed state, and the bits, the sensitivity, V_TH and the pattern's prediction take the open one, because ct falls by a few millivolts when the bypass opens and the listening pair carries less current. The loss is carried in the model, not removed in the design. A receiver bench's own calibration runs only the block simulations that the sweep reads (the balun at every code, the small-signal deck, the closed-bypass detector sweep and staircase, and the overload fit, whose reach the sweep's amplifier takes), and the open-bypass sweep as well for the pattern and strong-packet benches, which predict bits after done. That takes 51 s in place of 68 s at ff_hot, and `tests/test_calibration_share.py` shows at every corner, from block figures of real simulations in `tests/cases/`, that the code, the counts, the pattern's plateau and the strong packet's bits equal those of the whole set. The threshold V_TH and the pilot level are project constants in `oxwake/constants.py`, fixed from the model by `make constants`: V_TH from the step, noise and threshold error of every corner, and the pilot at ss_cold's best code.

| Constant | Value | Rule |
|---|---|---|
| V_TH | 39.0 mV above vref | the threshold that clears the zeros of tt and the ones of ff_hot at -43 dBm, 1 dB below the sensitivity row, each 4.79 sigma clear, which also clears every other corner (model, `make constants` on the extracted core, under the kit's ngspice settings) |
| PILOT_DBM | -43.0 dBm | 3 dB above the level at which ss_cold's best code reaches half count after the code-0 park, with that threshold (model, `make constants` on the extracted core) |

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
| spice/ | one subcircuit a block, the OTA as six leaf cells (`oxwake_ota_core`, `oxwake_ota_inputs` with two `oxwake_ota_dc_path`, `oxwake_ota_dc_bias`, `oxwake_ota_replica_filter` and `oxwake_ota_reset_delay`); `oxwake_balun.spice` and `oxwake_coil.spice` are written by the search, `oxwake_afe.spice` joins the blocks and holds the OTA's wrapper |
| layout/ | one Magic script a drawn block, run by `make layout` |
| rtl/ | the calibration FSM and its clock gate |
| model/ | the real-number model of the chain and its testbench |
| flow/ | the FSM's configuration, constraints and clock gate for the stock OpenROAD flow |
| oxwake/ | the transformer model and balun search, the block simulations that feed the model (`blocks.py`), the model bench, the calibration and the receiver benches |
| benches/ | ngspice decks and the FSM testbenches |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | the design review table, the design failures, the records of tuning_down's attempts (`doc/attempts/`), the datasheet, and the pictures with their scripts (`doc/plot_layouts.py` and `doc/plot_datasheet.py`) |
