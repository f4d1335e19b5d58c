* Oxwake OTA DC path bias

.subckt oxwake_ota_dc_bias ib_ota vref dc_n dc_p dc_f vdd vss
* The gate drives come from diode copies of the DC devices, each carrying a
* fixed current between its gate and vref, so the DC path's conductance
* follows the reference current over U_T at every corner. xrn carries 101 pA
* and xrp 5.1 pA at tt (operating point, schematic), which puts xrp's eight
* units at the drive that 94 pA gave the former 100. The two copies run at
* different densities because the pfet's current rises more with its drain
* voltage once it saturates, and with equal shares the path passed 1.3 pA
* one way and 0.6 pA the other (dc_path bench, tt, schematic). The two
* currents meet in vref, and their difference moves vref by microvolts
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
* devices do not scale exactly with W, and it holds nd's current within 3%
* of the units' (DC check at the listening operating point, schematic).
xpnd nd pd vdd vdd sky130_fd_pr__pfet_01v8 w=12.86 l=0.824 ad=3.7294 as=3.7294 pd=26.3 ps=26.3

* nfet divider, 1:10
* The ten units stay, because a wide diode here would carry its own error
* into xnp and xnf, which no device after them undoes.
xndiode nd nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=10 mult=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sink for xrp, eight long devices in series
* A stack of units divides the mirror's current without a narrow or wide
* device of its own, so xrp can be eight units in place of 100. Stacks of
* 0.42/8 and 0.42/12 moved the drive by up to 2 and 5 mV over the corners,
* and eight of 0.42/14 hold it within 0.9 mV of the 100 units at every
* corner (DC check of the bias alone, schematic).
xnp1 dc_p nd np1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp2 np1 nd np2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp3 np2 nd np3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp4 np3 nd np4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp5 np4 nd np5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp6 np5 nd np6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp7 np6 nd np7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp8 np7 nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sink for the replica filter's gate drive
xnf dc_f nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replicas of the DC devices
* xrn is four devices with the gate area of the former 100 units. xpdiode's
* error against the narrow xpn raises dc_n's current at ss_cold and lowers it
* at ff_hot, and a wide xrn errs the other way, so the two cancel, and its
* length of 3.08 trims the corner.
xrn dc_n dc_n vref vss sky130_fd_pr__nfet_01v8 w=13.64 l=3.08 m=4 mult=4 ad=3.9556 as=3.9556 pd=27.86 ps=27.86
* xrp is eight units of 0.42/6, because a flat extraction gives every unit a
* device, and a wide lvt device needed 1.1 times the units' width at ss_cold
* and 3.5 times at ff_hot, which no device on this side undoes. The units
* keep the path's 0.42 um, and the stack above sets their current. The
* high-pass corner is 151.9, 161.0 and 155.0 Hz at tt, ss_cold and ff_hot,
* against 150.7, 158.2 and 155.9 Hz with the 100 units (benches/ota.sp,
* schematic).
xrp vref dc_p dc_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate filters
* dc_n hangs on about 330 Mohm and dc_p on about 6.7 Gohm at tt, so bb_out's
* swing through the overlaps would move them without these.
xcn dc_n vref sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* xcp returns to vss, so dc_p starts low at power-up and xrp charges it
* quickly. On vref it started above its level, and xrp's 5 pA sink took 24
* and 28 ms to bring it within 2 mV at tt and ss_cold, against 5 and 6 ms
* with the 100 units, and takes 3.7 and 2.6 ms from below (scratch transient
* of the bias and the OTA after a 10 us supply ramp).
xcp dc_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends oxwake_ota_dc_bias
