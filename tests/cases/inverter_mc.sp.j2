* Monte Carlo test circuit: a minimum sky130 inverter with local mismatch; its switching threshold
* (DC sweep) moves with every sample's Vth draws.
{{ models }}
.option seed={{ seed }}
VDD vdd 0 1.8
VIN in 0 0
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.control
dc VIN 0 1.8 2m
meas dc vm when v(out)=v(in)
write out.raw
.endc
.end
