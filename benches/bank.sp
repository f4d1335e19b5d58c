Secondary tuning range of the capacitor bank

* The detector's centre-tap feed conducts only about 4e-12 S, so gmin must be far lower
.option gmin=1e-15 abstol=1e-13 klu

.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0


* Supply and bias, with the 10 mV step of the ct transient
Vsupply vdd 0 dc {vdd} pwl(0 {vdd} 34u {vdd} 35u {vdd+0.01})
Vbias_supply bias_supply 0 {vdd}
Ib_det bias_supply ib_det 100n
Vhold hold_source 0 0
Rhold hold_source ct_hold 1k

* Code levels through 1 kohm
Vcode4 code4_source 0 {vdd*bit4}
Vcode3 code3_source 0 {vdd*bit3}
Vcode2 code2_source 0 {vdd*bit2}
Vcode1 code1_source 0 {vdd*bit1}
Vcode0 code0_source 0 {vdd*bit0}
Rcode4 code4_step code4 1k
Rcode3 code3_step code3 1k
Rcode2 code2_step code2 1k
Rcode1 code1_step code1 1k
Rcode0 code0_step code0 1k

* Code changes of the ct transient, 0 to 16 at 2 us and 0 to 31 at 18 us
Vstep4 code4_step code4_source dc 0 pwl(0 0 2u 0 2.002u {vdd} 10u {vdd} 10.002u 0 18u 0 18.002u {vdd})
Vstep3 code3_step code3_source dc 0 pwl(0 0 18u 0 18.002u {vdd} 26u {vdd} 26.002u 0)
Vstep2 code2_step code2_source dc 0 pwl(0 0 18u 0 18.002u {vdd} 26u {vdd} 26.002u 0)
Vstep1 code1_step code1_source dc 0 pwl(0 0 18u 0 18.002u {vdd} 26u {vdd} 26.002u 0)
Vstep0 code0_step code0_source dc 0 pwl(0 0 18u 0 18.002u {vdd} 26u {vdd} 26.002u 0)

* Secondary with the primary open
Xcoil pri_a pri_b sec_p sec_n ct 0 oxwake_coil
Rpri_a pri_a 0 1g
Rpri_b pri_b 0 1g
Vbank_p sec_p bank_p 0
Vbank_n sec_n bank_n 0
Xbank bank_p bank_n code4 code3 code2 code1 code0 vdd 0 oxwake_capbank
Xdetector sec_p sec_n ct ib_det ct_hold det_out det_ref vdd 0 oxwake_detector
Xload det_out 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xload_ref det_ref 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* Differential test current
Iinject sec_n sec_p dc 0 ac 1

.control
set num_threads=1
save v(sec_p) v(sec_n) i(vbank_p) i(vbank_n)
set previous_ff = 0
set monotonic = 1

* Step every code at 915 MHz
echo "bank: capacitance of every code at 915 MHz"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bits = floor($code/2^vector(5))
  let bits = bits - 2*floor(bits/2)
  let bit0 = bits[0]
  let bit1 = bits[1]
  let bit2 = bits[2]
  let bit3 = bits[3]
  let bit4 = bits[4]
  alterparam bit0=$&bit0
  alterparam bit1=$&bit1
  alterparam bit2=$&bit2
  alterparam bit3=$&bit3
  alterparam bit4=$&bit4
  reset
  ac lin 1 915meg 915meg
  let admittance = (i(vbank_p) - i(vbank_n))/2/(v(sec_p) - v(sec_n))
  let c_ff = imag(admittance)/(2*pi*915e6)*1e15
  let q = imag(admittance)/real(admittance)
  if ( c_ff <= $previous_ff )
    set monotonic = 0
    echo "bank: code $code is not above the code below it"
  end
  set previous_ff = "$&c_ff"
  set c_code{$code}_ff = "$&c_ff"
  set q_code{$code} = "$&q"
  destroy $curplot
end

* Find the secondary's own resonance at both ends and mid-code
echo "bank: resonance of codes 0, 16 and 31"
foreach code 0 16 31
  let bits = floor($code/2^vector(5))
  let bits = bits - 2*floor(bits/2)
  let bit0 = bits[0]
  let bit1 = bits[1]
  let bit2 = bits[2]
  let bit3 = bits[3]
  let bit4 = bits[4]
  alterparam bit0=$&bit0
  alterparam bit1=$&bit1
  alterparam bit2=$&bit2
  alterparam bit3=$&bit3
  alterparam bit4=$&bit4
  reset
  ac lin 271 300meg 3g
  let impedance = mag(v(sec_p) - v(sec_n))
  let peak = impedance ge vecmax(impedance)
  let coarse_hz = mean(peak*frequency)/mean(peak)
  if ( coarse_hz <= 300e6 | coarse_hz >= 3e9 )
    echo "Error: no resonance of code $code inside 300 MHz to 3 GHz"
    quit 1
  end
  let start_hz = coarse_hz - 12e6
  let stop_hz = coarse_hz + 12e6
  set start_hz = "$&start_hz"
  set stop_hz = "$&stop_hz"
  destroy $curplot
  ac lin 2401 $start_hz $stop_hz
  let impedance = mag(v(sec_p) - v(sec_n))
  let peak = impedance ge vecmax(impedance)
  let resonance_mhz = mean(peak*frequency)/mean(peak)/1e6
  if ( impedance[0] >= vecmax(impedance) | impedance[2400] >= vecmax(impedance) )
    echo "Error: resonance of code $code at the edge of the fine sweep"
    quit 1
  end
  set f_code{$code}_mhz = "$&resonance_mhz"
  destroy $curplot
end
let tune_up_pct = 100*($f_code0_mhz/915 - 1)
let tune_down_pct = 100*(1 - $f_code31_mhz/915)
echo "f_code0_mhz = $f_code0_mhz"
echo "f_code16_mhz = $f_code16_mhz"
echo "f_code31_mhz = $f_code31_mhz"
echo "tune_up_pct = $&tune_up_pct"
echo "tune_down_pct = $&tune_down_pct"

let bank_ratio_100ff = ($c_code31_ff + 100)/($c_code0_ff + 100)
echo "c_code0_ff = $c_code0_ff"
echo "c_code16_ff = $c_code16_ff"
echo "c_code31_ff = $c_code31_ff"
echo "bank_ratio_100ff = $&bank_ratio_100ff"
echo "q_code16 = $q_code16"
echo "bank_monotonic = $monotonic"

* Move the code and vdd with the bypass open
* ct is read just before each change and 4 us after it, the vdd step counted
* from the end of its 1 us edge. Code 16 is held through the vdd step.
echo "bank: ct after code changes and a vdd step, bypass open"
alterparam bit0=0
alterparam bit1=0
alterparam bit2=0
alterparam bit3=0
alterparam bit4=0
reset
save v(ct)
tran 1n 40u 0 1n

* Read the code16 shift
let ct_before_code16_v = -1e3
let ct_after_code16_v = -1e3
meas tran ct_before_code16_v find v(ct) at=1.99u
meas tran ct_after_code16_v find v(ct) at=6u
if ( ct_before_code16_v < -10 | ct_after_code16_v < -10 )
  echo "Error: ct measure of the code16 change failed"
  quit 1
end
let shift_uv = abs(ct_after_code16_v - ct_before_code16_v)*1e6
echo "ct_code16_uv = $&shift_uv"

* Read the code31 shift
let ct_before_code31_v = -1e3
let ct_after_code31_v = -1e3
meas tran ct_before_code31_v find v(ct) at=17.99u
meas tran ct_after_code31_v find v(ct) at=22u
if ( ct_before_code31_v < -10 | ct_after_code31_v < -10 )
  echo "Error: ct measure of the code31 change failed"
  quit 1
end
let shift_uv = abs(ct_after_code31_v - ct_before_code31_v)*1e6
echo "ct_code31_uv = $&shift_uv"

* Read the supply shift
let ct_before_supply_v = -1e3
let ct_after_supply_v = -1e3
meas tran ct_before_supply_v find v(ct) at=33.99u
meas tran ct_after_supply_v find v(ct) at=39u
if ( ct_before_supply_v < -10 | ct_after_supply_v < -10 )
  echo "Error: ct measure of the supply change failed"
  quit 1
end
let shift_uv = abs(ct_after_supply_v - ct_before_supply_v)*1e6
echo "ct_supply_uv = $&shift_uv"
.endc

.end
