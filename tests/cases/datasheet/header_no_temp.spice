* slow
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.param vdd=1.71
