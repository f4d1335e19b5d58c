* Oxwake OTA replica filter

.subckt oxwake_ota_replica_filter det_ref quiet bb_rst bias vdd vss
* det_ref reaches Cin' through a pole near 2 Hz, so the replica's flicker
* above it no longer reaches bb_out. Above the pole the capacitors carry
* a supply move to quiet as det_out's load carries it to det_out.

* pseudo-resistor
* A pfet whose gate sits a replica's drive below det_ref, about 60 pS at
* 48 pA in a replica of 30 times the width. det_ref carries no RF, so one
* device is near enough linear. The replica carries mult beside m for the
* kit's mismatch, as in the DC path's bias.
xpath det_ref bias quiet vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep det_ref bias bias vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 m=30 mult=30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
