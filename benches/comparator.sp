Oxwake comparator offset and power
* Switching points are read from the source EMFs, since kickback disturbs the pins
* just after each edge. The input ramps 10 mV either side of vth at 0.5 mV a clock, up and back down,
* about three times the offset's 3 sigma at ff_hot; a sample whose offset lies beyond it finds no
* decision and fails the bench. Averaging the two switching points cancels hysteresis and the half-step bias.
* Power is read from the same comparator over ten clocks at a static 20 mV before the ramps, so the
* bench simulates one comparator. Its tail current comes through its own supply into the bias
* block, which has a supply of its own. The preamplifier's gain and pole are read by AC at the
* operating point, input at the threshold and clock low, input network included.

.param vcm = {vdd/2 + 0.03}
.param span = 0.010
.param tpower = 12u
.param tstart = 17u
.param tramp = 40u

* supply
vdd vdd 0 {vdd}

* clock through a driver's resistance
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 1k

* threshold, and an input held 20 mV above it for the power, then ramped
vvth vth_src 0 {vcm}
rvth vth_src vth 10k
vin in_src 0 ac 1 pwl(0 {vcm} 1u {vcm + 0.02} {tpower} {vcm + 0.02} {tpower + 1u} {vcm - span} {tstart} {vcm - span}
+ {tstart + tramp} {vcm + span} {tstart + 2*tramp} {vcm - span})
rin in_src bb_out 10k

* tail current from the bias block
vbias vdd_bias 0 {vdd}
ibias vdd_bias ibias 100n
xbias ibias ib_det ib_ota ib_cmp vref rst_n vdd_bias 0 oxwake_bias

* device under test, loaded like the FSM's flip-flop input
xdut bb_out vth clk ib_cmp data_out vdd 0 oxwake_comparator
cload data_out 0 5f

* Gear integration, because trapezoidal steps across a clock edge once flipped
* the SR latch in the solver while both of its inputs were low.
.option method=gear klu

.control
set num_threads=1
* preamplifier gain and pole
op
ac dec 20 1k 100meg
let preamp = abs(v(xdut.pre_p) - v(xdut.pre_n))
meas ac gain_low find preamp at=1k
let corner_level = gain_low / sqrt(2)
meas ac pole_hz when preamp=corner_level
let preamp_gain = gain_low
let preamp_pole_mhz = pole_hz / 1e6
echo "preamp_gain = $&preamp_gain"
echo "preamp_pole_mhz = $&preamp_pole_mhz"

save v(in_src) v(vth_src) v(data_out) v(vdd) i(vdd)
tran 2n 97u

* switching point on the way up
let t_up = -1
meas tran t_up when v(data_out)=0.9 rise=1 from=15u
if t_up < 0
  echo "error: no rising decision found"
  quit 1
end
meas tran vin_up find v(in_src) at=t_up
meas tran vth_up find v(vth_src) at=t_up

* switching point on the way down
let t_dn = -1
meas tran t_dn when v(data_out)=0.9 fall=1 from=57u
if t_dn < 0
  echo "error: no falling decision found"
  quit 1
end
meas tran vin_dn find v(in_src) at=t_dn
meas tran vth_dn find v(vth_src) at=t_dn

let offset = ((vin_up - vth_up) + (vin_dn - vth_dn)) / 2
let hyst = (vin_up - vth_up) - (vin_dn - vth_dn)
let offset_mv = offset * 1000
let hysteresis_mv = hyst * 1000
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* supply power over ten clocks at the static input
meas tran ivdd avg i(vdd) from=2u to=12u
meas tran vsupply avg v(vdd) from=2u to=12u
let power_uw = -ivdd * vsupply * 1e6
echo "power_uw = $&power_uw"
.endc
.end
