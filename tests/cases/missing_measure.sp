* a measurement whose trigger never happens
V1 in 0 pulse(0 1 1n 10p 10p 1n 2n)
R1 in out 1k
C1 out 0 1p
.control
tran 10p 3n
meas tran t50 trig v(in) val=0.5 rise=1 targ v(out) val=2.0 rise=1
.endc
.end
