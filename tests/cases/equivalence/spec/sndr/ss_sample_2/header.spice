* ss sample 2
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.option seed=2 
.temp 85
.param vdd=1.62
