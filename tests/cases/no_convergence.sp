* a transient with no solution: a sign-function current against a resistor (no node capacitance)
V1 x 0 pulse(0 0.5 1n 1p 1p 1n 2n)
R1 x n 1k
B1 n 0 I = v(n) > 0.2 ? 2e-3 : -2e-3
.control
tran 1p 3n uic
.endc
.end
