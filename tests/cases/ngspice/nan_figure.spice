figure that is not a number
v1 in 0 dc 1
r1 in 0 1k

.control
op
echo "gain = nan"
.endc
.end
