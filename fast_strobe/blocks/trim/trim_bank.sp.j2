* fast-strobe offset trim bank (rendered from fast_strobe/blocks/trim): {{ p.bits }}-bit sign-magnitude trim of
* PMOS varactors on the sense amp's drain nodes (see params.py). Enables from rtl/trim_reg.v:
*   EN<s>_N<i> low = bit i of the magnitude with the sign selecting Di<s>; EN<s><i> is its complement.
* Bit i of side s is one varactor pair in each state: selected, a long one (l_long[i]) on DI<s> and a
* short one (l_u) on the other node; not selected, the short one on DI<s> and the long one on the other.
* Each node therefore always carries one device of every pair (constant common-mode load, whatever the
* code) and a selected bit moves the difference by 2*Cox*W*(l_long[i] - l_u).
* Ports: VDD DIP DIN ENP_N0..{{ p.bits - 1 }} ENN_N0..{{ p.bits - 1 }} ENP0..{{ p.bits - 1 }} ENN0..{{ p.bits - 1 }}
.subckt {{ name }} {{ ports | join(" ") }}
{% for side, other in (("P", "N"), ("N", "P")) %}{% for i in range(p.bits) %}{% if i != p.fault_dead_bit %}
XT{{ side }}{{ i }} DI{{ side }} EN{{ side }}_N{{ i }} DI{{ side }} VDD {{ p.model }} w={{ p.w_u }} l={{ p.l_big(i) }} m=1 mult=1
XC{{ side }}{{ i }} DI{{ other }} EN{{ side }}_N{{ i }} DI{{ other }} VDD {{ p.model }} w={{ p.w_u }} l={{ p.l_u }} m=1 mult=1
XTB{{ side }}{{ i }} DI{{ side }} EN{{ side }}{{ i }} DI{{ side }} VDD {{ p.model }} w={{ p.w_u }} l={{ p.l_u }} m=1 mult=1
XCB{{ side }}{{ i }} DI{{ other }} EN{{ side }}{{ i }} DI{{ other }} VDD {{ p.model }} w={{ p.w_u }} l={{ p.l_big(i) }} m=1 mult=1
{% endif %}{% endfor %}{% endfor %}
.ends {{ name }}
