* fast-strobe {{ rows }}x{{ cols }} array write/read pattern test, {{ corner }}: {{ what }}
* {{ ncycles }} cycles of {{ t_cyc * 1e9 }} ns. Timing within a cycle (ns from the cycle start, PWL in the bench):
{% for ln in timing %}
*   {{ ln }}
{% endfor %}
{{ header }}
{{ subckts }}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
* --- ideal bench drive (test bench only): precharge, wordline enable, write enable, SAE, row selects, data in
VPRE pre_n 0 PWL({{ pwl.pre_n }})
VWLEN wl_en 0 PWL({{ pwl.wl_en }})
VWE we 0 PWL({{ pwl.we }})
VSAE sae 0 PWL({{ pwl.sae }})
{% for i in range(rows) %}
VSEL{{ i }} sel{{ i }} 0 {{ pwl.sel[i] }}
{% endfor %}
{% for j in range(cols) %}
VWD{{ j }} wd{{ j }} 0 {{ pwl.wd[j] }}
{% endfor %}
* --- bitline wiring estimate (bench-level until extraction): {{ c_wire_fF }} fF on each BL and BLB
{% for j in range(cols) %}
CWBL{{ j }} bl{{ j }} 0 {{ c_wire_fF }}f
CWBLB{{ j }} blb{{ j }} 0 {{ c_wire_fF }}f
{% endfor %}
XARR vdd vss pre_n wl_en we sae {% for i in range(rows) %}sel{{ i }} {% endfor %}

+ {% for j in range(cols) %}wd{{ j }} {% endfor %}

+ {% for j in range(cols) %}bl{{ j }} {% endfor %}

+ {% for j in range(cols) %}blb{{ j }} {% endfor %}

+ {% for j in range(cols) %}q{{ j }} {% endfor %}

+ {% for j in range(cols) %}qb{{ j }} {% endfor %}
{{ array }}
* --- initial state: every cell as listed (the complement of its first write), sense-amp latches holding 1
{% for chunk in ics | batch(16) %}
.ic {% for node, v in chunk %}v({{ node }})={{ v }} {% endfor %}

{% endfor %}

* reltol 3e-3 (default 1e-3): ~30 % fewer time points; the check is logic levels at > 300 mV of swing
.options reltol=3e-3
.control
save {{ saves | join(" ") }}
tran {{ t_step }} {{ t_stop }} 0 {{ t_max }} uic
write {{ raw }}
.endc
.end
