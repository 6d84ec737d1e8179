* bitcell butterfly curves: hold (WL=0) and read (WL=VDD, BL=BLB=VDD), open-loop cell
{{ header }}
{{ dut }}
VDD vdd 0 {{ vdd }}
VWL wl 0 0
VBL bl 0 {{ vdd }}
VBLB blb 0 {{ vdd }}
VG g 0 0
XC bl blb wl vdd 0 g g {{ name }}
.control
set appendwrite=false
dc VG 0 {{ vdd }} {{ step }}
write out.raw v(g) v(xc.q) v(xc.qb)
set appendwrite
alter VWL dc={{ vdd }}
dc VG 0 {{ vdd }} {{ step }}
write out.raw v(g) v(xc.q) v(xc.qb)
* read current of the right half with an ideal '1' on its pull-down gate (compare: write bench)
alter VG dc={{ vdd }}
op
let iread_open = -i(VBLB)
print iread_open
.endc
.end
