* tt sample 2
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.option seed=2 
.temp 27
.param vdd=1.8
