* ff sample 1
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff.spice
.option seed=1 
.temp -40
.param vdd=1.98
