Envelope detector figures

* The centre-tap feed conducts only about 4e-12 S, so gmin must be far lower
.option gmin=1e-15 abstol=1e-13

.param vd=12.6m

* Supply and PTAT bias, 163 nA at 27 C as the bias block gives ib_det at tt
Vsupply vdd 0 {vdd}
Vbias_supply bias_supply 0 {vdd}
Bib_det bias_supply ib_det i=163n*(temper+273.15)/300.15

* Centre-tap bypass, closed in DC analyses until altered
* Each transient sets its own release time below.
Vhold hold_source 0 dc {vdd} pulse({vdd} 0 50n 2n 2n 1 2)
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

* Code-change kick, 125 fC on each secondary end at 5 us
* Its capacitors are connected only for the kick's own transient.
* The arm drives its charge in on a 3 ns edge and takes it back with its own
* 0.41 us time constant, as bit 4 of the bank does.
Vkick kick_source 0 dc 0 exp(0 1 5u 3n 5.02u 0.41u)
Rkick kick_source kick 1k
Ckick_p kick sec_p 1e-21
Ckick_n kick sec_n 1e-21

* Test currents for the poles, off unless altered
Itest 0 det_out dc 0 ac 0
Itest_ref 0 det_ref dc 0 ac 0
Itest_ct 0 ct dc 0 ac 0

Xdut sec_p sec_n ct ib_det ct_hold det_out det_ref vdd 0 oxwake_detector

* OTA input capacitors
* Cin returns through a probe so that det_out's own capacitance can be told apart.
Xcin det_out cin_return sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Vcin cin_return 0 0
Xcin_ref det_ref 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.control
set num_threads=1
save v(vdd) v(det_out) v(det_ref) v(sec_p) v(sec_n) v(ct) v(ct_hold) v(ib_det) i(vsupply) i(vprobe_p) i(vprobe_n) i(vcin)

* Find the rest point, bypass closed
* ct then sits exactly on the bias diode, as it does when the bypass is released.
echo "detector: operating point"
op
let vdd_v = v(vdd)
set vdd_value = $&vdd_v
let rest_out = v(det_out)
let rest_ref = v(det_ref)
let supply_total = -i(vsupply)
if ( rest_out >= vdd_v - 0.1 | rest_ref >= vdd_v - 0.1 | supply_total <= 0 )
  echo "Error: detector is off at its operating point"
  quit 1
end

* Split the supply current between the two loads
* The replica's load is exactly eight R_L of the same segment, so the two drops
* and the total fix R_L and both currents.
let drop_out = vdd_v - rest_out
let drop_ref = vdd_v - rest_ref
let r_load = (drop_out + drop_ref/8)/supply_total
let pair_na = drop_out/r_load/2*1e9
let replica_ua = drop_ref/(8*r_load)*1e6
let r_load_kohm = r_load/1e3
let ref_offset_mv = (rest_ref - rest_out)*1e3
let det_dc_v = rest_out
echo "det_dc_v = $&det_dc_v"
echo "pair_na = $&pair_na"
echo "replica_ua = $&replica_ua"
echo "r_load_kohm = $&r_load_kohm"
echo "ref_offset_mv = $&ref_offset_mv"
set pair_value = $&pair_na
set load_value = $&r_load

* Run the carrier transient, bypass released at 50 ns
echo "detector: transient, carrier from 1 us"
alter @vhold[pulse] = [ $vdd_value 0 50n 2n 2n 1 2 ]
tran 50p 4u 0 50p
meas tran det_idle_v avg v(det_out) from=0.6u to=0.95u
meas tran det_rf_v avg v(det_out) from=3u to=4u
let vd_wave = v(sec_p) - v(sec_n)
meas tran vd_pp pp vd_wave from=3u to=3.2u
if ( det_idle_v = 0 | det_rf_v = 0 | vd_pp = 0 )
  echo "Error: detector transient measure failed"
  quit 1
end
let dv_det_mv = (det_idle_v - det_rf_v)*1e3
let vd_mv = vd_pp/2*1e3
echo "vd_mv = $&vd_mv"
echo "dv_det_mv = $&dv_det_mv"

* Compare with the square law at n = 1.4 and the drawn R_L
* The kit's pair runs at gm/Id near 1/(1.57 U_T) rather than 1/(1.4 U_T), and
* its output resistance leaves det_out near 450 kohm, so the fall is about
* 0.55 of the formula.
let square_law_mv = $pair_value*1e-9*(vd_pp/2)^2/(8*1.4^2*0.025852^2)*$load_value*1e3
echo "square_law_mv = $&square_law_mv"

* Measure the differential input capacitance
echo "detector: input admittance at 915 MHz"
ac lin 1 915meg 915meg
let admittance = (i(vprobe_p) - i(vprobe_n))/2/(v(sec_p) - v(sec_n))
let cin_ff = imag(admittance)/(2*pi*915e6)*1e15
echo "cin_ff = $&cin_ff"

* Find the centre tap's rest with the bypass open
* The leakage at ct against the feed sets this offset. At ss_cold most of it is
* the simulator's gmin across the two junctions at ct.
alter @vhold[dc] = 0
op
let ct_offset_mv = (v(ct) - v(ib_det))*1e3
echo "ct_offset_mv = $&ct_offset_mv"

* Find the envelope pole with Cin on det_out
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

* Take det_out's own capacitance at 10 MHz, Cin excluded
let own_admittance = (1 - i(vcin))/v(det_out)
let det_out_cap = imag(own_admittance)/(2*pi*frequency)
meas ac c_out_f find det_out_cap at=10meg
let c_out_ff = c_out_f*1e15
echo "c_out_ff = $&c_out_ff"

* Find the replica's pole with Cin' on det_ref
echo "detector: det_ref impedance"
alter itest acmag=0
alter itest_ref acmag=1
ac dec 100 10 10meg
meas ac r_ref_ohm find vm(det_ref) at=10
let ref_pole_hz = 0
meas ac ref_pole_hz when vm(det_ref)=r_ref_ohm/sqrt(2)
if ( ref_pole_hz = 0 )
  echo "Error: replica pole not found"
  quit 1
end
let ref_pole_khz = ref_pole_hz/1e3
let r_ref_kohm = r_ref_ohm/1e3
echo "r_ref_kohm = $&r_ref_kohm"
echo "ref_pole_khz = $&ref_pole_khz"

* Measure the centre-tap feed
* The bench's gate returns add no real part at 1 mHz and are open at 1 MHz.
echo "detector: centre-tap feed"
alter itest_ref acmag=0
alter itest_ct acmag=1
ac dec 1 1m 1meg
let feed_admittance = 1/v(ct)
let r_feed_gohm = 1/real(feed_admittance[0])/1e9
let cct_pf = imag(feed_admittance[9])/(2*pi*1e6)*1e12
let ct_corner_hz = 1/(2*pi*r_feed_gohm*1e9*cct_pf*1e-12)
echo "r_feed_gohm = $&r_feed_gohm"
echo "cct_pf = $&cct_pf"
echo "ct_corner_hz = $&ct_corner_hz"
alter itest_ct acmag=0

* Put the coil's return and the bank's capacitance on the secondary
* The 1 Mohm returns would add their own kT/C at ct and slow its settling.
* Each end gets 2.75 pF, so ct carries about 15.5 pF as in the receiver.
alter rreturn_p = 10
alter rreturn_n = 10
alter ccouple_p = 2.75p
alter ccouple_n = 2.75p
alter @vrf_p[sin] = [ 0 0 915meg 1u 0 0 ]
alter @vrf_n[sin] = [ 0 0 915meg 1u 0 180 ]
alter ckick_p = 125f
alter ckick_n = 125f

* Integrate the noise at both outputs
* Both sides see the centre tap alike, so what differs at the OTA is the
* pair's noise at det_out and the replica's at det_ref. The band starts at
* 100 Hz, twice the OTA's highest high-pass corner. The kit's nfet flicker noise
* exceeds shot and resistor noise at det_out up to about 70 kHz, so the ratio is
* also taken from 10 kHz up, where the replica's own filter has cut its flicker.
echo "detector: noise at det_out and det_ref"
save onoise_spectrum onoise_total inoise_spectrum inoise_total
noise v(det_out) vrf_p dec 20 100 100meg
let noise_out_uv = onoise_total*1e6
set noise_out_value = $&noise_out_uv
noise v(det_ref) vrf_p dec 20 100 100meg
let noise_ref_uv = onoise_total*1e6
set noise_ref_value = $&noise_ref_uv
noise v(det_out) vrf_p dec 20 10k 100meg
let white_out_uv = onoise_total*1e6
set white_out_value = $&white_out_uv
noise v(det_ref) vrf_p dec 20 10k 100meg
let white_ref_uv = onoise_total*1e6
let noise_out_uv = $noise_out_value
let noise_ref_uv = $noise_ref_value
let white_out_uv = $white_out_value
if ( noise_out_uv <= 0 | noise_ref_uv <= 0 | white_out_uv <= 0 | white_ref_uv <= 0 )
  echo "Error: noise measure failed"
  quit 1
end
let noise_ratio_pct = (noise_ref_uv/noise_out_uv)^2*100
let white_ratio_pct = (white_ref_uv/white_out_uv)^2*100
echo "noise_out_uv = $&noise_out_uv"
echo "noise_ref_uv = $&noise_ref_uv"
echo "noise_ratio_pct = $&noise_ratio_pct"
echo "white_out_uv = $&white_out_uv"
echo "white_ref_uv = $&white_ref_uv"
echo "white_ratio_pct = $&white_ratio_pct"

* Kick the secondary with the bypass closed, then release it at 100 us
echo "detector: code-change kick at 5 us and bypass release at 100 us"
alter @vhold[pulse] = [ $vdd_value 0 100u 2n 2n 1 2 ]
tran 10n 300u 0 50n
meas tran ct_before avg v(ct) from=3u to=5u
meas tran out_before avg v(det_out) from=3u to=5u
meas tran ref_before avg v(det_ref) from=3u to=5u
meas tran ct_kick max v(ct) from=5u to=6u
meas tran ct_after find v(ct) at=37u
meas tran ct_held avg v(ct) from=90u to=100u
meas tran ct_free avg v(ct) from=290u to=300u
meas tran out_free avg v(det_out) from=290u to=300u
meas tran ref_free avg v(det_ref) from=290u to=300u
if ( ct_before = 0 | ct_kick = 0 | ct_after = 0 | ct_held = 0 | ct_free = 0 | out_free = 0 | ref_free = 0 )
  echo "Error: centre-tap transient measure failed"
  quit 1
end
let ct_kick_mv = (ct_kick - ct_before)*1e3
let ct_settle_uv = abs(ct_after - ct_before)*1e6

* Refer the release to the rest before the kick
* det_ref is still recovering from the kick when the bypass opens, so only ct
* is taken just before the release.
let release_ct_uv = (ct_free - ct_held)*1e6
let release_out_uv = (out_free - out_before)*1e6
let release_diff_uv = (out_free - ref_free - out_before + ref_before)*1e6
echo "ct_kick_mv = $&ct_kick_mv"
echo "ct_settle_uv = $&ct_settle_uv"
echo "release_ct_uv = $&release_ct_uv"
echo "release_out_uv = $&release_out_uv"
echo "release_diff_uv = $&release_diff_uv"

* Compare the rest points at 0 and 70 C, bypass closed
* Left for last because it moves the temperature of the run.
echo "detector: drift from 0 to 70 C"
alter @vhold[dc] = $vdd_value
option temp=0
op
let cold_out_v = v(det_out)
let cold_ref_v = v(det_ref)
set cold_out = $&cold_out_v
set cold_ref = $&cold_ref_v
option temp=70
op
let drift_out_mv = (v(det_out) - $cold_out)*1e3
let drift_diff_mv = (v(det_out) - v(det_ref) - $cold_out + $cold_ref)*1e3
echo "drift_out_mv = $&drift_out_mv"
echo "drift_diff_mv = $&drift_diff_mv"
.endc

.end
