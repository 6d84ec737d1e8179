* fast-strobe 6T SRAM bitcell (rendered from fast_strobe/blocks/bitcell; our own cell, regular rules)
* Ports: BL BLB WL VDD VSS{% if split %} GL GR{% endif %}  (internal storage nodes Q, QB)
*   PG: pass gates (BL-Q, BLB-QB), PD: pull-downs, PU: pull-ups.
{% if split %}
*   OPEN-LOOP variant for butterfly curves: the left inverter (output Q) takes its input from GL,
*   the right one (output QB) from GR, instead of from each other. Same devices, same order.
{% endif %}
* Only sky130_fd_pr 1.8 V devices; mult equals m. ad/pd: shared BL/rail contacts count half.
{% set gl = "GL" if split else "QB" %}
{% set gr = "GR" if split else "Q" %}
{% set bl_a, bl_p = p.ad_as(p.w_pg, True) %}
{% set pgq_a, pgq_p = p.ad_as(p.w_pg, False) %}
{% set pdq_a, pdq_p = p.ad_as(p.w_pd, False) %}
{% set pds_a, pds_p = p.ad_as(p.w_pd, True) %}
{% set puq_a, puq_p = p.ad_as(p.w_pu, False) %}
{% set pus_a, pus_p = p.ad_as(p.w_pu, True) %}
.subckt {{ name }} BL BLB WL VDD VSS{% if split %} GL GR{% endif %}

XPGL BL WL Q VSS sky130_fd_pr__nfet_01v8 w={{ p.w_pg }} l={{ p.l_pg }} ad={{ bl_a }} pd={{ bl_p }} as={{ pgq_a }} ps={{ pgq_p }} m=1 mult=1
XPDL Q {{ gl }} VSS VSS sky130_fd_pr__nfet_01v8 w={{ p.w_pd }} l={{ p.l }} ad={{ pdq_a }} pd={{ pdq_p }} as={{ pds_a }} ps={{ pds_p }} m=1 mult=1
XPUL Q {{ gl }} VDD VDD sky130_fd_pr__pfet_01v8 w={{ p.w_pu }} l={{ p.l_pu }} ad={{ puq_a }} pd={{ puq_p }} as={{ pus_a }} ps={{ pus_p }} m=1 mult=1
XPGR BLB WL QB VSS sky130_fd_pr__nfet_01v8 w={{ p.w_pg }} l={{ p.l_pg }} ad={{ bl_a }} pd={{ bl_p }} as={{ pgq_a }} ps={{ pgq_p }} m=1 mult=1
XPDR QB {{ gr }} VSS VSS sky130_fd_pr__nfet_01v8 w={{ p.w_pd }} l={{ p.l }} ad={{ pdq_a }} pd={{ pdq_p }} as={{ pds_a }} ps={{ pds_p }} m=1 mult=1
XPUR QB {{ gr }} VDD VDD sky130_fd_pr__pfet_01v8 w={{ p.w_pu }} l={{ p.l_pu }} ad={{ puq_a }} pd={{ puq_p }} as={{ pus_a }} ps={{ pus_p }} m=1 mult=1
.ends {{ name }}
