* sense amp in reset (CLK low): small-signal capacitance of the drain nodes DIP/DIN versus their DC
* level. Both drains are driven by the same AC source (they rise together during precharge), the
* admittance of DIP's source gives CP(v) = Im(Y)/(2 pi f).
{{ header }}
{{ dut }}
VDD vdd 0 {{ vdd }}
VDDL vddl 0 {{ vdd }}
VCLK clk 0 0
VINP inp 0 {{ vcm }}
VINN inn 0 {{ vcm }}
VDP dip 0 dc {{ vdd }} ac 1
VDN din 0 dc {{ vdd }} ac 1
XSA vdd 0 clk inp inn q qb outp outn dip din {{ name }}
XLQP ql q vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1
XLQN ql q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1
XLBP qbl qb vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1
XLBN qbl qb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1

.control
{% for v in volts %}
alter vdp dc = {{ v }}
alter vdn dc = {{ v }}
ac lin 1 {{ f }} {{ f }}
let cp_{{ loop.index0 }} = -imag(i(vdp)) / (2 * pi * {{ f }})
print cp_{{ loop.index0 }}
{% endfor %}
.endc
.end
