* Oxwake OTA replica filter

.subckt oxwake_ota_replica_filter det_ref quiet bb_rst bias vdd vss
* det_ref reaches Cin' through a pole near 2 Hz, so the replica's flicker
* above it no longer reaches bb_out. Above the pole the capacitors carry
* a supply move to quiet as det_out's load carries it to det_out.

* pseudo-resistor
* A stack of five pfet units whose gate sits a replica's drive below det_ref,
* about 60 pS at 48 pA. The replica is six of the same units in parallel, so
* the stack passes the replica's current over 30 U_T at every corner, as one
* unit did beside the former 30. A flat extraction gives each unit a device,
* so the path and replica now take 11 devices in place of 31. No wide device
* is used, because a wide lvt device loses the narrow units' threshold shift
* by an amount that moves with the corner. The pole sits at 1.86, 1.41 and
* 2.51 Hz at tt, ss_cold and ff_hot, against 1.91, 1.45 and 2.66 Hz with the
* 30 units (AC from det_ref to quiet in the listen bench's receiver,
* schematic OTA). det_ref carries no RF, so the stack is near enough linear.
* The replica carries mult beside m for the kit's mismatch, as in the DC
* path's bias.
xpath1 det_ref bias path1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpath2 path1 bias path2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpath3 path2 bias path3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpath4 path3 bias path4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpath5 path4 bias quiet vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep det_ref bias bias vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 m=6 mult=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg bias det_ref sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* filter capacitors
* The split to vdd and vss sets quiet's share of a supply move, which must be
* det_out's own. With 2 x 819 nA in the lvt pair det_out takes 0.752, 0.774
* and 0.811 of a move at ff_hot, tt and ss_cold, because the pair's output
* resistance falls with its current (AC of the supply_step receiver, extracted
* core, 1 to 21 kHz). The 24.8 um unit on vss puts quiet between them, and a
* 10 mV step leaves bb_out 9.18 mV from rest at ff_hot and 8.91 mV at ss_cold
* (supply_step, CI run on 6f29090). The (+) node floats, so Cin' hardly loads
* quiet.
xcq0 quiet vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcq1 quiet vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcq2 quiet vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcq3 quiet vss sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8

* short across the path while bb_rst is high
* The path passes about 1.6 pA, which would take over an hour to charge
* 4.8 pF at power-up. The short follows
* bb_rst itself, so it opens before the delayed reset of the two sides and its
* charge is reset away.
xinvp rst_b bb_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn rst_b bb_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw det_ref rst_b quiet vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends oxwake_ota_replica_filter
