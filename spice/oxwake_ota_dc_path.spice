* Oxwake OTA DC path

.subckt oxwake_ota_dc_path a b dc_n dc_p vdd vss
* A pfet on the a end and an nfet on the b end, in series, each with its
* gate held a fixed drive from vref. With one end at vref, the device on
* that end has its source there at the fixed drive and saturates, while the
* other has growing drive and closes, so the current is limited to about
* 1 pA either way. When a strong burst clips the OTA, sum falls below vref
* while bb_out rises above it, and both devices then have their sources on
* the middle node. It settles near vref, where each holds its fixed drive,
* so the current stays limited there too. In the opposite order the device
* on sum took sum's fall as drive, and the path passed 1.5 nA at tt with sum
* 0.22 V below vref and bb_out 0.38 V above it. Near zero volts both are in
* series, 18 to 24 pS over the corners, which sets the high-pass corner with
* Cf (dc_path bench, schematic). Bodies sit at the rails so that no
* junction forward-biases when bb_out swings 0.55 V above vref.

* two parallel devices of W/L 0.42/4 each side
* Each is its own instance at four times the gate area of one w 0.42 l 4
* device, because the path's conductance follows threshold mismatch
* exponentially and the high-pass corner must hold its window at 3 sigma.
xp1 a dc_p mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 a dc_p mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 mid dc_n b vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 mid dc_n b vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* middle node capacitor
* The middle node has under 1 fF of its own between two picoamp devices, so
* a reset edge coupled through the overlaps threw it far enough that a
* mismatch sample at ff_hot stopped on 'Timestep too small' (listen bench).
* 8 fF holds it, and its corner with the path, near 500 Hz, sits where Cf
* already carries the feedback.
xcmid mid vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends oxwake_ota_dc_path
