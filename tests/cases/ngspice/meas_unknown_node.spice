measure on a node the circuit lacks
v1 in 0 dc 1
r1 in out 1k
r2 out 0 3k

.control
dc v1 0 1 0.5
meas dc vmissing find v(nowhere) at=0.5
.endc
.end
