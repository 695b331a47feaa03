* tt sample 3
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.option seed=3 
.temp 27
.param vdd=1.8
