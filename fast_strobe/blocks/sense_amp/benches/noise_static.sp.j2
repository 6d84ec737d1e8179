* sense-amp noise, static case ({{ corner }}): the input pair frozen at one instant of its integration
* phase. Gates at the input common mode (AC 1 on INP), common source VS and both drains held by ideal
* sources at their transient values. HDP - HDN turn the drain-current difference into a voltage
* (1 V per A, noiseless), so onoise is the differential drain-current noise in A/sqrt(Hz) and
* inoise (referred to VINP) is the input-referred density in V/sqrt(Hz).
{{ header }}
VINP inp 0 dc {{ vcm }} ac 1
VINN inn 0 dc {{ vcm }}
VVS vs 0 dc {{ vs }}
VDP dp 0 dc {{ vdp }}
VDN dn 0 dc {{ vdn }}
XM1 dp inp vs 0 sky130_fd_pr__nfet_01v8 w={{ p.w_m1 }} l={{ p.l_in }} nf={{ p.nf_in }} m=1 mult=1
XM2 dn inn vs 0 sky130_fd_pr__nfet_01v8 w={{ p.w_in }} l={{ p.l_in }} nf={{ p.nf_in }} m=1 mult=1
HDP idiff mid VDP 1
HDN mid 0 VDN -1
.control
op
print i(VDP) i(VDN)
noise v(idiff) VINP dec {{ points_per_decade }} {{ f_start }} {{ f_stop }}
setplot noise1
write out.raw
.endc
.end
