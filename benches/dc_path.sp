Oxwake baseband DC path across the baseband's swing

* A copy of the DC path and its gate drives beside the OTA, fed from the bias
* block through the OTA's own ib_ota diode, with a source across the path swept from
* -0.6 V to +0.6 V about vref. Its worst current over an 8 us overload must
* move less charge than Cf V_TH/3, about 0.2 fC with Cf at 16 fF.
.option gmin=1e-15

vdd vdd 0 {vdd}
ibias vdd ibias 100n
xbias ibias ib_det ib_ota vref rst_n vdd 0 oxwake_bias
vdet det 0 {vdd - 0.4}
xota det det vref 0 ib_ota bb_out vdd 0 oxwake_ota
xdcbias ib_ota vref dc_n dc_p dc_f vdd 0 oxwake_ota_dc_bias
xpath far vref dc_n dc_p vdd 0 oxwake_ota_dc_path
vacross far vref dc 0

.control
set num_threads=1
op
let drive_n_v = v(dc_n) - v(vref)
let drive_p_v = v(vref) - v(dc_p)
echo "drive_n_v = $&drive_n_v"
echo "drive_p_v = $&drive_p_v"
dc vacross -0.6 0.6 0.01
let path_pa = -i(vacross)*1e12
meas dc up_pa find path_pa at=0.55
meas dc down_pa find path_pa at=-0.55
meas dc plus_pa find path_pa at=0.01
meas dc minus_pa find path_pa at=-0.01
let conductance_ps = (plus_pa - minus_pa)/0.02
let worst_pa = vecmax(abs(path_pa))
let overload_charge_fc = worst_pa*8e-6*1e3
echo "conductance_ps = $&conductance_ps"
echo "up_pa = $&up_pa"
echo "down_pa = $&down_pa"
echo "worst_pa = $&worst_pa"
echo "overload_charge_fc = $&overload_charge_fc"
.endc
.end
