* Secondary tuning capacitor bank
.subckt oxwake_capbank sec_p sec_n code4 code3 code2 code1 code0 vdd vss

* Each bit is a series switch between two arms of unit MIM capacitors, so an on
* bit adds half its arm across the secondary. Both secondary ends take top plates,
* so the bottom plates' substrate capacitance sits on the arms. Sizes, every bit:
* - unit capacitor w=l=6.5 (88 fF an arm unit), so code 16 lands near 0.75 pF
* - switch fingers of 5 um, two a unit, about 5 ohm for bit 4 and a bank Q near
*   50 at code 16 against about 2.5 fF of off capacitance a unit
* - code and gate inverters at minimum size, since the codes are static
* - a dummy on each arm of half the switch (same finger and l, half the fingers),
*   source and drain both on the arm and gate on gate_n, so that the channel and
*   overlap charge that the switch moves when it turns on or off is taken back on
*   the same arm
* - arm bias res_high_po of 300 kohm (w=0.35 l=300): lower costs Q through the
*   off bits at code 16, higher slows the arms' settling (0.4 us for bit 4 at tt)
*
* The layout adds 95 to 125 fF at every code (code 0 at 391 fF, code 16 at 955 fF,
* extracted, capbank bench, tt). Each unit gains about 6 fF of top-plate fringe,
* and each off switch carries its own source-drain metal across it (33 fF for
* bit 4), which the device model leaves out.
*
* Without the dummies, the channel and overlap charge of a switch kicked both arms
* of its bit the same way (139 mV on the bit 4 arms at code 0 to 31), and the
* secondary carried it to ct, where the detector's gates sit (43 mV peak and still
* 25 mV after 100 ns, schematic, tt). A dummy takes back that charge only while
* its gate edge overlaps the switch's, so gate and gate_n are each one inverter
* from code, and the gate inverter has its own input inverter (pre) instead of
* following gate_n. Fed from gate_n, gate trailed it by one inverter delay at
* every sizing tried, and ct still spiked by 14 to 29 mV for about 3 ns at each
* change. Fed in parallel, ct spikes by at most 9.7 mV for 3 ns and moves by at
* most 0.33 mV from 20 ns after the change (codes 0 to 16, 0 to 31 and 30 to 0
* and back, extracted, all three corners). These figures come from a transient of
* the balun, the bank and the detector with the ct bypass closed. The spike is
* left because both gates cross near vdd/2, where neither channel is fully formed.
*
* The dummies cost tuning range. The dummy of an off bit is on, so its gate
* capacitance to gate_n loads the arm, in series with the arm's units. Code 0
* rises from 112 to 268 fF and code 16 from 766 to 841 fF (schematic, capbank
* bench, tt), and tune_up falls from 95% to 47.6% at tt, 43.1% at ss_cold and
* 52.8% at ff_hot, with bank_ratio_100ff at 3.19 (extracted, bank bench). Code 31
* is unchanged, because every dummy is then off. Q at code 16 rose from 53.0 to
* 58.3 at tt and from 41.7 to 45.6 at ss_cold (extracted, capbank bench), so the
* dummies add no loss that shows at 915 MHz.
*
* Every arm returns to vss through its own resistor, and only the switch gate
* carries the code. The arms then rest at 0 V whatever the code and vdd, so a code
* change or a supply step leaves the charge on the secondary and ct unchanged once
* the arms have settled (ct moves at most 0.1 uV 4 us after code 0 to 16 or 31 and
* 11.2 uV after a 10 mV vdd step, extracted, bank bench, all three corners).
*
* The cost is headroom. An off switch has no reverse bias now, so it conducts once
* its arm, which follows its secondary end almost one to one, swings about one
* threshold below vss. The bank's Q holds up to 0.3 V peak on each end, and at
* 0.5 V it falls from 73 to 12 at code 0 and from 54 to 42 at code 16 (schematic,
* 915 MHz transient, tt). Off arms pulled to vdd kept the Q flat beyond 2 V peak,
* but stressed the off switch's oxide above its rating there. The zero-biased off
* junctions also add 32 fF to code 0 (schematic, bank bench, tt).

* Bit 4, 16 units an arm
Xinv4n gate_n4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv4p gate_n4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre4n mid4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpre4p mid4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdrv4n gate4 mid4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdrv4p gate4 mid4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsw4 arm_p4 gate4 arm_n4 vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
Xdummy4p arm_p4 gate_n4 arm_p4 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=13.2 as=14.65 pd=85.28 ps=95.86
Xdummy4n arm_n4 gate_n4 arm_n4 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=13.2 as=14.65 pd=85.28 ps=95.86
Xbias4p arm_p4 vss vss sky130_fd_pr__res_high_po w=0.35 l=300
Xbias4n arm_n4 vss vss sky130_fd_pr__res_high_po w=0.35 l=300
Xcap4p0 sec_p arm_p4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4p1 sec_p arm_p4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4p2 sec_p arm_p4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4p3 sec_p arm_p4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4p4 sec_p arm_p4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4p5 sec_p arm_p4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4p6 sec_p arm_p4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4p7 sec_p arm_p4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4p8 sec_p arm_p4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4p9 sec_p arm_p4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4p10 sec_p arm_p4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4p11 sec_p arm_p4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4p12 sec_p arm_p4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4p13 sec_p arm_p4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4p14 sec_p arm_p4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4p15 sec_p arm_p4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4n0 sec_n arm_n4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4n1 sec_n arm_n4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4n2 sec_n arm_n4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4n3 sec_n arm_n4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4n4 sec_n arm_n4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4n5 sec_n arm_n4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4n6 sec_n arm_n4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4n7 sec_n arm_n4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4n8 sec_n arm_n4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4n9 sec_n arm_n4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4n10 sec_n arm_n4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4n11 sec_n arm_n4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4n12 sec_n arm_n4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4n13 sec_n arm_n4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4n14 sec_n arm_n4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap4n15 sec_n arm_n4 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

* Bit 3, 8 units an arm
Xinv3n gate_n3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv3p gate_n3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre3n mid3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpre3p mid3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdrv3n gate3 mid3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdrv3p gate3 mid3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsw3 arm_p3 gate3 arm_n3 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
Xdummy3p arm_p3 gate_n3 arm_p3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.6 as=8.05 pd=42.64 ps=53.22
Xdummy3n arm_n3 gate_n3 arm_n3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.6 as=8.05 pd=42.64 ps=53.22
Xbias3p arm_p3 vss vss sky130_fd_pr__res_high_po w=0.35 l=300
Xbias3n arm_n3 vss vss sky130_fd_pr__res_high_po w=0.35 l=300
Xcap3p0 sec_p arm_p3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap3p1 sec_p arm_p3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap3p2 sec_p arm_p3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap3p3 sec_p arm_p3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap3p4 sec_p arm_p3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap3p5 sec_p arm_p3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap3p6 sec_p arm_p3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap3p7 sec_p arm_p3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap3n0 sec_n arm_n3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap3n1 sec_n arm_n3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap3n2 sec_n arm_n3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap3n3 sec_n arm_n3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap3n4 sec_n arm_n3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap3n5 sec_n arm_n3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap3n6 sec_n arm_n3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap3n7 sec_n arm_n3 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

* Bit 2, 4 units an arm
Xinv2n gate_n2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv2p gate_n2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre2n mid2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpre2p mid2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdrv2n gate2 mid2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdrv2p gate2 mid2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsw2 arm_p2 gate2 arm_n2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
Xdummy2p arm_p2 gate_n2 arm_p2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
Xdummy2n arm_n2 gate_n2 arm_n2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9
Xbias2p arm_p2 vss vss sky130_fd_pr__res_high_po w=0.35 l=300
Xbias2n arm_n2 vss vss sky130_fd_pr__res_high_po w=0.35 l=300
Xcap2p0 sec_p arm_p2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap2p1 sec_p arm_p2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap2p2 sec_p arm_p2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap2p3 sec_p arm_p2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap2n0 sec_n arm_n2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap2n1 sec_n arm_n2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap2n2 sec_n arm_n2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap2n3 sec_n arm_n2 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

* Bit 1, 2 units an arm
Xinv1n gate_n1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv1p gate_n1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre1n mid1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpre1p mid1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdrv1n gate1 mid1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdrv1p gate1 mid1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsw1 arm_p1 gate1 arm_n1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
Xdummy1p arm_p1 gate_n1 arm_p1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24
Xdummy1n arm_n1 gate_n1 arm_n1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24
Xbias1p arm_p1 vss vss sky130_fd_pr__res_high_po w=0.35 l=300
Xbias1n arm_n1 vss vss sky130_fd_pr__res_high_po w=0.35 l=300
Xcap1p0 sec_p arm_p1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap1p1 sec_p arm_p1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap1n0 sec_n arm_n1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap1n1 sec_n arm_n1 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

* Bit 0, 1 unit an arm
Xinv0n gate_n0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv0p gate_n0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre0n mid0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpre0p mid0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdrv0n gate0 mid0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdrv0p gate0 mid0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsw0 arm_p0 gate0 arm_n0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xdummy0p arm_p0 gate_n0 arm_p0 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.55 as=1.55 pd=10.62 ps=10.62
Xdummy0n arm_n0 gate_n0 arm_n0 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.55 as=1.55 pd=10.62 ps=10.62
Xbias0p arm_p0 vss vss sky130_fd_pr__res_high_po w=0.35 l=300
Xbias0n arm_n0 vss vss sky130_fd_pr__res_high_po w=0.35 l=300
Xcap0p0 sec_p arm_p0 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xcap0n0 sec_n arm_n0 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

.ends oxwake_capbank
