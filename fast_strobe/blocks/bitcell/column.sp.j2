* fast-strobe bitcell column: {{ n }} cells of {{ bitcell }} on one bitline pair (rendered from
* fast_strobe/blocks/bitcell/column.sp.j2). Row i (from the bottom of the column tile) has word line WL<i>.
* Ports: BL BLB WL0 .. WL{{ n - 1 }} VDD VSS
{{ cell }}
.subckt {{ name }} BL BLB{% for i in range(n) %} WL{{ i }}{% endfor %} VDD VSS
{% for i in range(n) %}X{{ i }} BL BLB WL{{ i }} VDD VSS {{ bitcell }}
{% endfor %}.ends {{ name }}
