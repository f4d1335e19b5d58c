Oxwake bias start-up, currents, vref and power-on reset
* The supply ramps from 0 to vdd in 10 us with ibias already flowing, and the
* run ends after the POR has released. A 2 nA step into vref at 1.2 ms gives
* the divider's Thevenin resistance, from which its current follows, because
* the strings' own devices lose their names in extraction.

.option klu

* supply ramp through a small source resistance
vsupply supply_src 0 pwl(0 0 10u {vdd})
rsupply supply_src vdd 10

* bench bias current from its own source
vbench bench 0 {vdd}
ibias bench ibias 100n

* device under test
xdut ibias ib_det ib_ota ib_cmp vref rst_n vdd 0 oxwake_bias

* loads like the detector's and the OTA's diodes
vsdet ib_det det_diode 0
xdetdiode det_diode det_diode 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
vsota ib_ota ota_diode 0
xotadiode ota_diode ota_diode 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
crst rst_n 0 5f

* the preamplifier's tail, its node held where the pair's sources sit
vscmp cmp_tail ib_cmp 0
vcmptail cmp_tail 0 0.5

* divider probe, after the other measurements
ivprobe 0 vref pwl(0 0 1.2m 0 1.201m 2n)

.control
set num_threads=1
save v(rst_n) v(vref) v(vdd) i(vsdet) i(vsota) i(vscmp) i(vsupply) i(vbench)
tran 100n 1.5m

* release time of the power-on reset
let t_por = -1
meas tran t_por when v(rst_n)=0.9 rise=1
if t_por < 0
  echo "error: rst_n never rose"
  quit 1
end
let por_us = t_por*1e6

* currents at 100 us (start-up shown) and after release
meas tran idet_early avg i(vsdet) from=95u to=100u
meas tran idet avg i(vsdet) from=1.15m to=1.2m
meas tran iota avg i(vsota) from=1.15m to=1.2m
let icmp = -1
meas tran icmp avg i(vscmp) from=1.15m to=1.2m
if icmp <= 0
  echo "error: no current sunk at ib_cmp"
  quit 1
end
meas tran vref_avg avg v(vref) from=1.15m to=1.2m
meas tran isupply avg i(vsupply) from=1.15m to=1.2m
meas tran ibench avg i(vbench) from=1.15m to=1.2m
meas tran vsup avg v(vdd) from=1.15m to=1.2m
meas tran vref_probe avg v(vref) from=1.45m to=1.5m
meas tran vrst_low max v(rst_n) from=20u to=150u
let ib_det_100us_na = idet_early*1e9
let ib_det_na = idet*1e9
let ib_ota_na = iota*1e9
let ib_cmp_na = icmp*1e9
let bias_power_uw = -(isupply + ibench)*vsup*1e6
echo "por_us = $&por_us"
echo "ib_det_100us_na = $&ib_det_100us_na"
echo "ib_det_na = $&ib_det_na"
echo "ib_ota_na = $&ib_ota_na"
echo "ib_cmp_na = $&ib_cmp_na"
let vref_v = vref_avg
echo "vref_v = $&vref_v"
echo "bias_power_uw = $&bias_power_uw"
* divider current from vref, vdd and the Thevenin resistance, I = vref (vdd - vref) / (vdd R)
let divider_ohm = (vref_probe - vref_avg)/2e-9
if divider_ohm <= 0
  echo "error: vref did not move with the probe current"
  quit 1
end
let vref_divider_na = vref_avg*(vsup - vref_avg)/(vsup*divider_ohm)*1e9
echo "vref_divider_na = $&vref_divider_na"
echo "rst_n_held_max_v = $&vrst_low"
.endc
.end
