figure with two decimal points
v1 in 0 dc 1
r1 in 0 1k

.control
op
echo "gain = 1.2.3"
.endc
.end
