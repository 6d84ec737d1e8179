* a resistor line without its value: ngspice drops the line with a warning and would run on
VDD vdd 0 1.8
R1 vdd out 1k
R2 out 0
.control
op
print v(out)
.endc
.end
