Envelope detector figures

* The centre-tap feed conducts only about 4e-12 S, so gmin must be far lower
.option gmin=1e-15

.param vd=12.6m

* Supply and bias
Vsupply vdd 0 {vdd}
Vbias_supply bias_supply 0 {vdd}
Ib_det bias_supply ib_det 100n

* Centre-tap bypass released after 50 ns
Vhold hold_source 0 dc 0 pulse({vdd} 0 50n 2n 2n 1 2)
Rhold hold_source ct_hold 1k

* Balanced 915 MHz source, 50 ohm a side, carrier from 1 us
Vrf_p rf_p 0 dc 0 ac 0.5 sin(0 {vd/2} 915meg 1u 0 0)
Vrf_n rf_n 0 dc 0 ac 0.5 180 sin(0 {vd/2} 915meg 1u 0 180)
Rsource_p rf_p couple_p 50
Rsource_n rf_n couple_n 50
Ccouple_p couple_p probe_p 10p
Ccouple_n couple_n probe_n 10p
Vprobe_p probe_p sec_p 0
Vprobe_n probe_n sec_n 0

* Gate return to the centre tap in place of the coil
Rreturn_p sec_p ct 1meg
Rreturn_n sec_n ct 1meg

* Test current for the envelope pole, off unless altered
Itest 0 det_out dc 0 ac 0
Itest_ct 0 ct dc 0 ac 0

Xdut sec_p sec_n ct ib_det ct_hold det_out det_ref vdd 0 oxwake_detector

* OTA input capacitor stand-ins
Xload det_out 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xload_ref det_ref 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.control
set num_threads=1
save v(det_out) v(sec_p) v(sec_n) v(ct) v(ib_det) i(vsupply) i(vprobe_p) i(vprobe_n)

* Run the transient
echo "detector: transient, carrier from 1 us"
tran 50p 4u 0 50p
meas tran det_dc_v avg v(det_out) from=0.6u to=0.95u
meas tran det_rf_v avg v(det_out) from=3u to=4u
meas tran supply_a avg i(vsupply) from=0.6u to=0.95u
let vd_wave = v(sec_p) - v(sec_n)
meas tran vd_pp pp vd_wave from=3u to=3.2u
meas tran ct_v avg v(ct) from=0.6u to=0.95u
meas tran bias_v avg v(ib_det) from=0.6u to=0.95u
if ( det_dc_v = 0 | det_rf_v = 0 | supply_a = 0 | vd_pp = 0 )
  echo "Error: detector transient measure failed"
  quit 1
end
let dv_det_mv = (det_dc_v - det_rf_v)*1e3
let idd_ua = -supply_a*1e6
let vd_mv = vd_pp/2*1e3
let ct_offset_mv = (ct_v - bias_v)*1e3
echo "det_dc_v = $&det_dc_v"
echo "idd_ua = $&idd_ua"
echo "vd_mv = $&vd_mv"
echo "dv_det_mv = $&dv_det_mv"
echo "ct_offset_mv = $&ct_offset_mv"

* Compare with the square law at n = 1.4 and R_L = 500 kohm
* The formula gives 3.7 mV at tt and the schematic falls 2.6 mV. The kit's pair
* runs at gm/Id near 1/(1.57 U_T) rather than 1/(1.4 U_T), and the pair's output
* resistance leaves det_out at 450 kohm, which together account for the 0.7.
let pair_a = -supply_a/2
let square_law_mv = pair_a*(vd_pp/2)^2/(8*1.4^2*0.025852^2)*500e3*1e3
echo "square_law_mv = $&square_law_mv"

* Measure the differential input capacitance
echo "detector: input admittance at 915 MHz"
ac lin 1 915meg 915meg
let admittance = (i(vprobe_p) - i(vprobe_n))/2/(v(sec_p) - v(sec_n))
let cin_ff = imag(admittance)/(2*pi*915e6)*1e15
echo "cin_ff = $&cin_ff"

* Find the envelope pole with the OTA load
echo "detector: det_out impedance"
alter vrf_p acmag=0
alter vrf_n acmag=0
alter itest acmag=1
ac dec 100 1k 100meg
meas ac r_out_ohm find vm(det_out) at=1k
let pole_hz = 0
meas ac pole_hz when vm(det_out)=r_out_ohm/sqrt(2)
if ( pole_hz = 0 )
  echo "Error: envelope pole not found"
  quit 1
end
let pole_khz = pole_hz/1e3
let r_out_kohm = r_out_ohm/1e3
echo "r_out_kohm = $&r_out_kohm"
echo "pole_khz = $&pole_khz"

* Measure the centre-tap feed
* The bench's gate returns add no real part at 1 mHz and are open at 1 MHz.
echo "detector: centre-tap feed"
alter itest acmag=0
alter itest_ct acmag=1
ac dec 1 1m 1meg
let feed_admittance = 1/v(ct)
let r_feed_gohm = 1/real(feed_admittance[0])/1e9
let cct_pf = imag(feed_admittance[9])/(2*pi*1e6)*1e12
let ct_corner_hz = 1/(2*pi*r_feed_gohm*1e9*cct_pf*1e-12)
echo "r_feed_gohm = $&r_feed_gohm"
echo "cct_pf = $&cct_pf"
echo "ct_corner_hz = $&ct_corner_hz"
.endc

.end
