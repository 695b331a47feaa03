rc divider with a step on its input
v1 in 0 dc 1 pulse(0 1 10n 1p 1p 10u 20u)
r1 in out 1k
r2 out 0 3k
c1 out 0 1n

.control
op
let vout = v(out)
echo "vout = $&vout"
print vout
* 63.2 % of the 0.75 V final value
tran 2n 5u 0 2n
meas tran tau trig v(in) val=0.5 rise=1 targ v(out) val=0.474 rise=1
.endc
.end
