* Oxwake OTA reset delay

.subckt oxwake_ota_reset_delay bb_rst rst_late vdd vss
* The FSM moves bb_rst 5 ns after a rising clock edge, while the comparator's
* kick is still on bb_out and sum, and a reset that opened then kept -10.8 mV
* of it as the baseline (code_step, tt, schematic OTA). Both sides' switches
* therefore open through one RC delay, 240 to 380 ns after the edge at
* ff_hot and ss_cold (the delay alone, schematic), between the kicks of the
* two clock edges. The FSM steps the code one clock later.

* RC of 0.31 us at tt (AC of the pair alone)
xr bb_rst rc vss sky130_fd_pr__res_high_po w=0.35 l=340
xc rc vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* long-channel inverter on the slow ramp
* L = 1 limits the crowbar current while the ramp crosses the threshold.
xp1 mid rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 mid rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* driver of both sides' switch inverters
* Sized as a logic driver, so the switches see an edge of a few ns, as they
* did when the bench drove bb_rst directly.
xp2 rst_late mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 rst_late mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends oxwake_ota_reset_delay
