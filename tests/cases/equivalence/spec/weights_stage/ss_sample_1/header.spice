* ss sample 1
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.option seed=1 
.temp 85
.param vdd=1.62
