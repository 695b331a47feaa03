transistor line without a model
v1 in 0 dc 1
r1 in out 1k
q1 out in

.control
op
.endc
.end
