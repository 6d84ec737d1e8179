* bitline capacitance of one unselected cell (WL=0), schematic devices only: small-signal C at BL with
* the cell storing 1 on the BL side (op 1) and 0 on the BL side (op 2); BLB likewise.
{{ header }}
{{ dut }}
VDD vdd 0 {{ vdd }}
VWL wl 0 0
VBL bl 0 dc {{ vdd }} ac 1
VBLB blb 0 dc {{ vdd }} ac 0
XC bl blb wl vdd 0 {{ name }}
.nodeset v(xc.q)={{ vdd if q else 0 }} v(xc.qb)={{ 0 if q else vdd }}
.control
op
let qop = v(xc.q)
print qop
ac lin 1 {{ f }} {{ f }}
let cbl = -imag(i(VBL)) / (2 * 3.141592653589793 * {{ f }})
print cbl
.endc
.end
