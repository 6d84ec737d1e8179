* fast-strobe offset trim bank (rendered from fast_strobe/blocks/trim): {{ p.bits }}-bit binary PMOS-varactor
* banks on the sense amp's drain nodes. ENP_N<i> / ENN_N<i> low = bit i on Di+ / Di- (rtl/trim_reg.v).
* Ports: VDD DIP DIN ENP_N0..{{ p.bits - 1 }} ENN_N0..{{ p.bits - 1 }}
.subckt {{ name }} VDD DIP DIN {% for i in range(p.bits) %}ENP_N{{ i }} {% endfor %}{% for i in range(p.bits) %}ENN_N{{ i }} {% endfor %}

{% for side in ("P", "N") %}{% for i in range(p.bits) %}{% if i != p.fault_dead_bit %}
XT{{ side }}{{ i }} DI{{ side }} EN{{ side }}_N{{ i }} DI{{ side }} VDD {{ p.model }} w={{ p.w_u }} l={{ p.l_u }} m={{ 2 ** i }} mult={{ 2 ** i }}
{% endif %}{% endfor %}{% endfor %}
.ends {{ name }}
