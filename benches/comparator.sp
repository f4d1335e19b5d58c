Oxwake comparator offset and power
* Switching points are read from the source EMFs, since kickback disturbs the pins
* just after each edge. The input ramps 15 mV either side of vth at 0.5 mV a clock, up and back down,
* 2.5 times the offset's 3 sigma at tt; a sample whose offset lies beyond it finds no decision and
* fails the bench. Against the 25 mV span before, a sample runs 130 us in place of 210 us.
* Averaging the two switching points cancels hysteresis and the half-step bias.

.param vcm = {vdd/2 + 0.03}
.param span = 0.015
.param tstart = 5u
.param tramp = 60u

* supplies
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}

* clock through a driver's resistance
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 1k

* threshold and ramped input
vvth vth_src 0 {vcm}
rvth vth_src vth 10k
vin in_src 0 pwl(0 {vcm - span} {tstart} {vcm - span} {tstart + tramp} {vcm + span} {tstart + 2*tramp} {vcm - span})
rin in_src bb_out 10k

* device under test, loaded like the FSM's flip-flop input
xdut bb_out vth clk data_out vdd 0 oxwake_comparator
cload data_out 0 5f

* second copy at a static difference for power
vinp inp_src 0 {vcm + 0.02}
rinp inp_src bb_outp 10k
rvthp vth_src vthp 10k
xpow bb_outp vthp clk data_outp vddp 0 oxwake_comparator
cloadp data_outp 0 5f

* Gear integration, because trapezoidal steps across a clock edge once flipped
* the SR latch in the solver while both of its inputs were low.
.option method=gear

.control
set num_threads=1
save v(in_src) v(vth_src) v(data_out) v(vddp) i(vddp)
tran 2n 130u

* switching point on the way up
let t_up = -1
meas tran t_up when v(data_out)=0.9 rise=1 from=4u
if t_up < 0
  echo "error: no rising decision found"
  quit 1
end
meas tran vin_up find v(in_src) at=t_up
meas tran vth_up find v(vth_src) at=t_up

* switching point on the way down
let t_dn = -1
meas tran t_dn when v(data_out)=0.9 fall=1 from=65u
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

* supply power over ten clocks
meas tran ivdd avg i(vddp) from=110u to=120u
meas tran vsupply avg v(vddp) from=110u to=120u
let power_uw = -ivdd * vsupply * 1e6
echo "power_uw = $&power_uw"
.endc
.end
