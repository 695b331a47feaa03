* ff sample 2
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff.spice
.option seed=2 
.temp -40
.param vdd=1.98
