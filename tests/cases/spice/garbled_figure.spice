rc step with a figure line that is not a number
V1 a 0 PULSE(0 1 1n 1p 1p 20n 40n)
R1 a b 1k
C1 b 0 1p

.control
tran 1p 6n
meas tran delay trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
echo "@@ figures begin"
echo "delay = $&delay"
echo "settled = fast"
echo "@@ figures end"
quit
.endc
.end
