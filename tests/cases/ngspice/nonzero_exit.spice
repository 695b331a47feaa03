* ngspice leaves with a non-zero exit code and no error line
R1 in 0 1k
V1 in 0 1
.control
op
echo "vout = 1"
quit 3
.endc
.end
