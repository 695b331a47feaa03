figure printed twice with different values
v1 in 0 dc 1
r1 in 0 1k

.control
op
echo "gain = 2"
echo "gain = 3"
.endc
.end
