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
* Four wide, short devices with the gate area of the former 147 units of
* W/L 0.42/4, because a flat extraction makes a device of every unit. A
* wide pfet at L = 4 needed 155 mV more drive than the narrow units at the
* same current density, so the length is trimmed at equal area, to 0.73,
* 0.79 and 0.93 at ss_cold, tt and ff_hot (DC check of the diode alone),
* and 0.824 sits between them.
xpdiode pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=74.9 l=0.824 m=4 mult=4 ad=21.721 as=21.721 pd=150.38 ps=150.38
* Two parallel devices of twice the unit's length, as one unit with four
* times its gate area, because the path's conductance follows these
* mirrors' mismatch as closely as its own devices'.
xpn1 dc_n pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpn2 dc_n pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* One device at xpdiode's length, so nd's current tracks pd's over the
* corners. W = 12.86 and not 7/147 of xpdiode's width because the wide
* devices do not scale exactly with W, and it holds xnp's current within 3%
* of the units' (DC check at the listening operating point, schematic).
xpnd nd pd vdd vdd sky130_fd_pr__pfet_01v8 w=12.86 l=0.824 ad=3.7294 as=3.7294 pd=26.3 ps=26.3

* nfet divider, 1:10
* The ten units stay, because a wide diode here would carry its own error
* into xnp and xnf, which no device after them undoes.
xndiode nd nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=10 mult=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two parallel devices, as for the nfet's drive
xnp1 dc_p nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp2 dc_p nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sink for the replica filter's gate drive
xnf dc_f nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replicas of the DC devices
* xrn is four devices with the gate area of the former 100 units. xpdiode's
* error against the narrow xpn raises dc_n's current at ss_cold and lowers it
* at ff_hot, and a wide xrn errs the other way, so the two cancel. The length,
* 3.08, sets the high-pass corner at 159, 152 and 159 Hz at ss_cold, tt and
* ff_hot, against 161, 147 and 167 Hz with the units (benches/ota.sp,
* schematic). xrp and xrep keep their units, because a wide lvt device needed
* 1.1 times the units' width at ss_cold and 3.5 times at ff_hot, and no
* device on their side errs the other way.
xrn dc_n dc_n vref vss sky130_fd_pr__nfet_01v8 w=13.64 l=3.08 m=4 mult=4 ad=3.9556 as=3.9556 pd=27.86 ps=27.86
xrp vref dc_p dc_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 m=100 mult=100 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate filters
* The gates hang on about 500 Mohm, so bb_out's swing through the pfet's
* overlap would move them without these.
xcn dc_n vref sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp dc_p vref sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends oxwake_ota_dc_bias
