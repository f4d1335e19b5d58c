* Oxwake bias, vref and power-on reset

.subckt oxwake_bias ibias ib_det ib_ota ib_cmp vref rst_n vdd vss

* ibias diode and its mirrors
* Long channels so the copies match without cascodes. xinmir is two of the
* diode's units in series for 50 nA, because one device at half the width or
* twice the length carried 59 and 62 nA in the kit's models (schematic, a
* copy of benches/bias.sp at tt).
xindiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinmir gpb ibias mirror_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinmirlow mirror_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbdiode gpb gpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ib_cmp, 50 nA sunk
* The comparator preamplifier's tail, built as xinmir from two of the
* diode's units in series. With ib_cmp held at 0.5 V this sinks 49.4, 49.0
* and 50.0 nA at tt, ss_cold and ff_hot (schematic, benches/bias.sp). The
* two units are drawn outside xinmir's, one either side of the diode.
xcmpmir ib_cmp ibias cmp_mid vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmpmirlow cmp_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ib_ota, 100 nA sourced
* Two units of xpbdiode, since a single pfet of twice the width copies only
* 1.05 times the current. This gives 100.6, 98.2 and 103.3 nA at tt, ss_cold
* and ff_hot (schematic, benches/bias.sp). The units are drawn on either side
* of the diode, with a dummy at each end of the row.
xpota1 ib_ota gpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpota2 ib_ota gpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PTAT core
* A beta multiplier in weak inversion at 32.5 nA a branch at tt (schematic, a
* copy of benches/bias.sp with sense sources). The nfet pair puts about
* n U_T ln(64/14) across a res_high_po string cut like the detector's load
* (w = 0.35, l = 124.7 segments), so the current times R_L follows U_T.
* The pair is wide so that it sits deep in weak inversion, which gave the
* branch the widest spread over the corners of the sizes tried. With the
* old 4 and 16 um pair the five-unit copy below gave 171.1, 142.7 and
* 216.1 nA at tt, ss_cold and ff_hot (schematic, benches/bias.sp).
xptn1 gn gn vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xptn2a gp gn rtop vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptn2b gp gn rtop vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptn2c gp gn rtop vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptn2d gp gn rtop vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptp1 gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptp2 gn gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptr1 rtop rs1 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
xptr2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
xptr3 rs2 rs3 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
xptr4 rs3 rs4 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
xptr5 rs4 rs5 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
xptr6 rs5 rs6 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
xptr7 rs6 rs7 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
xptr8 rs7 rs8 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
xptr9 rs8 rs9 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
xptr10 rs9 rs10 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
xptr11 rs10 rs11 vss sky130_fd_pr__res_high_po w=0.35 l=124.7
xptr12 rs11 vss vss sky130_fd_pr__res_high_po w=0.35 l=124.7

* ib_det, 163 nA at tt
* Five units of the core pfet, interleaved with the core's two in one row
* with a dummy at each end. This gives 163.7, 132.4 and 213.2 nA at tt,
* ss_cold and ff_hot (schematic, benches/bias.sp). The single w = 21 pfet it
* replaces gave 162.9, 128.2 and 222.3 nA, because narrow pfets conduct more
* per micron by an amount that moves with the process corner. A copy of
* whole units follows the branch current alone, so the corners cannot all
* be held within 1% of the old figures.
xpdet1 ib_det gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdet2 ib_det gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdet3 ib_det gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdet4 ib_det gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdet5 ib_det gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PTAT start-up
* The capacitor lifts su with vdd at power-up, and xsu pulls gp down until the
* core conducts. Once gn rises, xsuoff holds su at vss, so the start-up
* draws no current in operation.
xcsu vdd su sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xsu gp su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsuoff su gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vref divider
* Two matched strings of 9.6 Mohm (348 ohm a drawn square at w = 0.35, op at
* tt) draw 93.4 nA at tt (schematic and extracted, benches/bias.sp). Each
* string is drawn as four snakes interleaved with the other's, which the
* match merges back into one resistor.
* The filter capacitance is split between the rails so vref follows vdd/2
* at AC too. Pulled to vss with vdd up, vref settles within 1% in 117 us at
* tt and 144 us at ss_cold (tau 25 and 31 us, schematic, a deck of the
* divider alone), inside the POR's earliest release at 200 us. From the
* supply ramp it stays within 1% from 92 us on at tt (startup bench, schematic bias
* on the extracted core).
xrvt vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=9680
xrvb vref vss vss sky130_fd_pr__res_high_po w=0.35 l=9680
xcvt vdd vref sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcvb vref vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* power-on reset timer
* The capacitor holds por high from power-up, and a 1:10 copy of ibias
* drains it. rst_n rises when por falls through the first inverter's
* threshold near vdd/2, 428 us after the ramp starts at tt (schematic,
* benches/bias.sp). The extracted block releases at 445 us, because the
* extraction adds about 4% to every MIM capacitor's own value.
xcpor vdd por sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xpordrain por ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reset buffer
* Long first stage because por crosses its threshold slowly.
xpinv1p pora por vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpinv1n pora por vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpinv2p porb pora vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpinv2n porb pora vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpinv3p rst_n porb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpinv3n rst_n porb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends oxwake_bias
