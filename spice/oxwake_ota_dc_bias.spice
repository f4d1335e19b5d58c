* Oxwake OTA DC path bias

.subckt oxwake_ota_dc_bias ib_ota vref dc_n dc_p dc_f vdd vss
* The gate drives come from copies of the DC devices at 100 times the width,
* each carrying 68 pA (nfet) or 48 pA (pfet) between its gate and vref, so
* the DC path's conductance follows the reference current over U_T at every
* corner. The shares differ because the pfet's current rises more with its
* drain voltage once it saturates, and with equal shares the path passed
* 1.3 pA one way and 0.6 pA the other (dc_path bench, tt, schematic). The
* two currents meet in vref, and their difference moves vref by microvolts
* through the divider.
* Every device of several units carries mult beside m: the kit's mismatch
* divides by the square root of w, l and mult, and with m alone a copy of
* 100 units took the threshold spread of one (scratch runs at tt: the log
* of an m = 100 nfet's current spread by 0.105, as one unit's did, and by
* 0.0106 with mult = 100).

* 10 nA from ib_ota
* W = 0.5 because the kit's bin at W = 0.42 and L = 20 fails its parameter
* check at ss.
xsink pd ib_ota vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pfet divider, 1:147 and 7:147
xpdiode pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=147 mult=147 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Two parallel devices of twice the unit's length, as one unit with four
* times its gate area, because the path's conductance follows these
* mirrors' mismatch as closely as its own devices'.
xpn1 dc_n pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn2 dc_n pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpnd nd pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=7 mult=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nfet divider, 1:10
xndiode nd nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=10 mult=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two parallel devices, as for the nfet's drive
xnp1 dc_p nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp2 dc_p nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sink for the replica filter's gate drive
xnf dc_f nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replicas of the DC devices
xrn dc_n dc_n vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=100 mult=100 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp vref dc_p dc_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 m=100 mult=100 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate filters
* The gates hang on about 500 Mohm, so bb_out's swing through the pfet's
* overlap would move them without these.
xcn dc_n vref sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp dc_p vref sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends oxwake_ota_dc_bias
