* kickback onto a 50 fF bitline (reports/spec-review.md): each input a cap to ground, precharged
* through an ideal bench switch to vcm +- dv/2; the switch opens at t_open, before the CLK edge,
* and the bitlines float through one comparison (compare + reset).
{{ header }}
{{ dut }}
VDD vdd 0 {{ vdd }}
VDDL vddl 0 {{ vdd }}
VCLK clk 0 pulse(0 {{ vdd }} {{ t_half }} {{ t_edge }} {{ t_edge }} {{ t_half - t_edge }} {{ t_clk }})
VSBL blsrc 0 {{ vcm + dv / 2 }}
VSBLB blbsrc 0 {{ vcm - dv / 2 }}
VPRE pre 0 pwl(0 1 {{ t_open }} 1 {{ t_open + t_edge }} 0)
SPBL blsrc bl pre 0 swpre
SPBLB blbsrc blb pre 0 swpre
.model swpre sw vt=0.5 vh=0 ron=100 roff=1e12
CBL bl 0 {{ c_bl }}
CBLB blb 0 {{ c_bl }}
XSA vdd 0 clk bl blb q qb outp outn dip din {{ name }}
XLQP ql q vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1
XLQN ql q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1
XLBP qbl qb vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1
XLBN qbl qb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1
.save v(clk) v(bl) v(blb) v(q) v(outp) v(outn)

.control
tran {{ t_step }} {{ t_stop }}
write out.raw
.endc
.end
