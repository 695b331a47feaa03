* tt sample 1
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.option seed=1 
.temp 27
.param vdd=1.8
