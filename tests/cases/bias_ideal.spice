* Ideal stand-in for oxwake_bias, for the bias deck's own measurements

.subckt oxwake_bias ibias ib_det ib_ota ib_cmp vref rst_n vdd vss params: rtop=9.6meg rbottom=9.6meg icmp=50n
rin ibias vss 1k
idet vdd ib_det 163n
iota vdd ib_ota 100n
icmp ib_cmp vss {icmp}
rtop vdd vref {rtop}
rbottom vref vss {rbottom}
ctop vdd vref 2.45p
cbottom vref vss 2.45p
vrelease release vss pwl(0 0 400u 0 401u 1.8)
rrelease release rst_n 1k
.ends oxwake_bias

* The same block with vref held by a source, which the probe cannot move
.subckt oxwake_bias_held ibias ib_det ib_ota ib_cmp vref rst_n vdd vss
rin ibias vss 1k
idet vdd ib_det 163n
iota vdd ib_ota 100n
icmp ib_cmp vss 50n
vhold vref vss 0.9
vrelease release vss pwl(0 0 400u 0 401u 1.8)
rrelease release rst_n 1k
.ends oxwake_bias_held
