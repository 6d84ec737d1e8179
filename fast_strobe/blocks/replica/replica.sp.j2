{% import "blocks/replica/gates.sp.j2" as g %}
* fast-strobe replica column, {{ p.rows }} rows, {{ p.k }} of {{ p.rows }} cells pull RBL down (rendered from
* fast_strobe/blocks/replica{% if p.k != p.k_design %}; PLANTED FAULT: sized k = {{ p.k_design }}{% endif %})
* Ports: VDD VSS RBL_PRE_N WLE SAE RBL
*   RBL_PRE_N low = precharge RBL to VDD. WLE: the column's global wordline enable; the replica row
*   driver (NAND2 + inverter, like a row's, sized for {{ p.k_design }} cells) drives RWL.
*   Replica cells are the bitcell's own devices ({{ cell }}: gates of the two inverters brought out):
*   the k active ones have GL = VDD, GR = VSS (Q forced to 0, QB to VDD) and WL = RWL, so each pulls RBL
*   down through its pass gate and pull-down like a cell reading 0; the others have WL = VSS and Q forced
*   to 1 (no pull on RBL, junction load only). RBLB (the replica cells' complement side) is tied to VDD.
*   RBL carries what BL carries: precharge PMOS, an equaliser PMOS (held off), a write-driver NMOS
*   (held off), a dummy SA input (the input pair's devices, same size and bias) and the RBL inverter.
*   RBL inverter -> 2 inverters -> SAE (RBL falling through the inverter threshold fires SAE).
* Only sky130_fd_pr 1.8 V devices; mult equals m.
.subckt {{ name }} VDD VSS RBL_PRE_N WLE SAE RBL
{{ g.inv("BP1", "RBL_PRE_N", "RPREB", p.inv_n, p.inv_p, p.l) }}
{{ g.inv("BP2", "RPREB", "RPCH", p.inv_n, p.inv_p, p.l, p.pch_buf_m) }}
XPCL RBL RPCH VDD VDD sky130_fd_pr__pfet_01v8 w={{ p.pch_w }} l={{ p.l }} m=1 mult=1
* load dummies: equaliser PMOS (off), write-driver NMOS (off), SA input gate
XDEQ RBL VDD VDD VDD sky130_fd_pr__pfet_01v8 w={{ p.eq_w }} l={{ p.l }} m=1 mult=1
XDWD RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w={{ p.wd_w }} l={{ p.l }} m=1 mult=1
* dummy SA input: a copy of the SA's input pair biased as in its reset phase (drains at VDD, the common
* source node DVS left to the pair as VS is while CLK is low), the second device's gate on VDD as INN
* is on a precharged BLB. Its gate load on RBL then tracks the SA input's load on BL (which is far
* below Cox·W·L: the channel is pinched off at the drain while the gate sits near VDD).
XDSA1 VDD RBL DVS VSS sky130_fd_pr__nfet_01v8 w={{ sa_p.w_in }} l={{ sa_p.l_in }} nf={{ sa_p.nf_in }} m=1 mult=1
XDSA2 VDD VDD DVS VSS sky130_fd_pr__nfet_01v8 w={{ sa_p.w_in }} l={{ sa_p.l_in }} nf={{ sa_p.nf_in }} m=1 mult=1
* replica row driver
{{ g.nand2("RD", "WLE", "VDD", "RWLB", p.drv_n, p.drv_p / 2, p.l, p.k_design) }}
{{ g.inv("RI", "RWLB", "RWL", p.drv_n, p.drv_p, p.l, p.k_design) }}
{% for i in range(p.rows) %}
{% if i < p.k %}
XRC{{ i }} RBL VDD RWL VDD VSS VDD VSS {{ cell }}
{% else %}
XRC{{ i }} RBL VDD VSS VDD VSS VSS VDD {{ cell }}
{% endif %}
{% endfor %}
* RBL inverter (threshold) and SAE buffer
{{ g.inv("TI", "RBL", "SAEB1", p.rinv_n, p.rinv_p, p.l) }}
{{ g.inv("S1", "SAEB1", "SAEB2", p.inv_n, p.inv_p, p.l, p.sae_m[0]) }}
{{ g.inv("S2", "SAEB2", "SAE", p.inv_n, p.inv_p, p.l, p.sae_m[1]) }}
.ends {{ name }}
