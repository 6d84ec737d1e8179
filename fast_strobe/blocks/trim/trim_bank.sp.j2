* fast-strobe offset trim bank (rendered from fast_strobe/blocks/trim): {{ p.bits }}-bit sign-magnitude trim of
* NMOS varactors on the sense amp's drain nodes (see params.py): gate on Di, source/drain on an enable, body VSS.
* Enables from rtl/trim_reg.v: EN<s>_N<i> low = bit i of the magnitude with the sign selecting Di<s>;
* EN<s><i> is its complement. Bit i of side s is one varactor pair on each enable: on EN<s>_N<i> a long one
* (l_long[i]) on DI<s> and a short one (l_u) on the other node; on EN<s><i> the short one on DI<s> and the long
* one on the other. A low enable inverts its pair's channels, so each node always carries one inverted
* device of every pair (constant common-mode load, whatever the code) and a selected bit moves the
* difference by 2*Cox*W*(l_long[i] - l_u).
* Ports: VSS DIP DIN ENP_N0..{{ p.bits - 1 }} ENN_N0..{{ p.bits - 1 }} ENP0..{{ p.bits - 1 }} ENN0..{{ p.bits - 1 }}
.subckt {{ name }} {{ ports | join(" ") }}
{% for side, other in (("P", "N"), ("N", "P")) %}{% for i in range(p.bits) %}{% if i != p.fault_dead_bit %}
XT{{ side }}{{ i }} EN{{ side }}_N{{ i }} DI{{ side }} EN{{ side }}_N{{ i }} VSS {{ p.model }} w={{ p.w_u }} l={{ p.l_big(i) }} m=1 mult=1
XC{{ side }}{{ i }} EN{{ side }}_N{{ i }} DI{{ other }} EN{{ side }}_N{{ i }} VSS {{ p.model }} w={{ p.w_u }} l={{ p.l_u }} m=1 mult=1
XTB{{ side }}{{ i }} EN{{ side }}{{ i }} DI{{ side }} EN{{ side }}{{ i }} VSS {{ p.model }} w={{ p.w_u }} l={{ p.l_u }} m=1 mult=1
XCB{{ side }}{{ i }} EN{{ side }}{{ i }} DI{{ other }} EN{{ side }}{{ i }} VSS {{ p.model }} w={{ p.w_u }} l={{ p.l_big(i) }} m=1 mult=1
{% endif %}{% endfor %}{% endfor %}
.ends {{ name }}
