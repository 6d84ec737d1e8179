* a device the kit does not have
{{ models }}
VDD vdd 0 1.8
R1 vdd out 1k
XN out vdd 0 0 sky130_fd_pr__nfet_09v9 w=1 l=0.15
.control
op
.endc
.end
