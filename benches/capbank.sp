Capacitance and quality factor of the capacitor bank alone

.option gmin=1e-15

.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0

* Supply
Vsupply vdd 0 {vdd}

* Code levels through 1 kohm
Vcode4 code4_source 0 {vdd*bit4}
Vcode3 code3_source 0 {vdd*bit3}
Vcode2 code2_source 0 {vdd*bit2}
Vcode1 code1_source 0 {vdd*bit1}
Vcode0 code0_source 0 {vdd*bit0}
Rcode4 code4_source code4 1k
Rcode3 code3_source code3 1k
Rcode2 code2_source code2 1k
Rcode1 code1_source code1 1k
Rcode0 code0_source code0 1k

* Differential drive through 50 ohm, both ends at the centre tap's rest level
Vdrive_p drive_p 0 dc 0.47 ac 0.5
Vdrive_n drive_n 0 dc 0.47 ac 0.5 180
Rdrive_p drive_p sense_p 50
Rdrive_n drive_n sense_n 50
Vsense_p sense_p sec_p 0
Vsense_n sense_n sec_n 0
Xbank sec_p sec_n code4 code3 code2 code1 code0 vdd 0 oxwake_capbank

.control
set num_threads=1
save v(sec_p) v(sec_n) i(vsense_p) i(vsense_n)

* Measure codes 0, 16 and 31 at 915 MHz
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
  ac lin 1 915meg 915meg
  let admittance = (i(vsense_p) - i(vsense_n))/2/(v(sec_p) - v(sec_n))
  let c_ff = imag(admittance)/(2*pi*915e6)*1e15
  let q = imag(admittance)/real(admittance)
  if ( c_ff <= 0 | q <= 0 )
    echo "Error: code $code gives no capacitive admittance"
    quit 1
  end
  echo "c_code{$code}_ff = $&c_ff"
  echo "q_code{$code} = $&q"
  destroy $curplot
end
.endc

.end
