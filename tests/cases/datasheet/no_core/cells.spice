* The cells of bench divider
.subckt sabrit_replica vrep vhalf
.ends
