* fast-strobe read path, {{ rows }} rows, {{ corner }}: small-signal capacitance of BL and RBL at the precharge
* level with precharge off, wordlines off, SAE low (the state in which the bitline develops its signal)
{{ header }}
{{ subckts }}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
VPRE pre_n 0 {{ vdd }}
VRPRE rbl_pre_n 0 {{ vdd }}
VWLEN wl_en 0 0
VSAE sae 0 0
VWE we 0 0
VWD wd 0 0
{% for i in range(rows) %}
VSEL{{ i }} sel{{ i }} 0 0
{% endfor %}
VBL bl 0 DC {{ vbl }} AC 1
VBLB blb 0 DC {{ vdd }}
VRBL rbl 0 DC {{ vbl }} AC 1
XCOL vdd vss pre_n wl_en we wd sae bl blb q qb wle {% for i in range(rows) %}sel{{ i }} {% endfor %}{{ column }}
XREP vdd vss rbl_pre_n wle sae rbl{% for b in range(rep_pins) %} vss{% endfor %} {{ replica }}
.ic {% for node, v in ics %}v({{ node }})={{ v }} {% endfor %}

.control
ac lin 1 {{ f }} {{ f }}
let cbl = -imag(i(VBL)) / (2 * pi * {{ f }})
let crbl = -imag(i(VRBL)) / (2 * pi * {{ f }})
print cbl crbl
.endc
.end
