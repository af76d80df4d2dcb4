SABRIT half-supply divider bench
.param cap_code=3
.include $ROOT/benches/cal_block.inc

* Comparator idle, replica held near half supply
* This is the state just before a strobe, when the search reads vhalf.
Rcmp_clk cmp_clk 0 1k
Vhold hold 0 {vdd / 2}
Rhold hold vrep 100k

.control
op
let ratio_error = 100 * (v(vhalf) / v(vdd) - 0.5)
let vhalf_mv = 1000 * v(vhalf)
echo "vhalf_mv = $&vhalf_mv"
echo "ratio_error_pct = $&ratio_error"
.endc
.end
