* --- offset bench common part: supplies, clock, DUT, input from the differential signal v(vid) ---
{{ header }}
* a 0.1 mV threshold on a 1.7 V common mode needs relative accuracy ~1e-5: the default reltol=1e-3
* moved Vos by 0.2-0.3 mV with the time step (measured); 1e-5 agrees at 50, 20 and 10 ps steps
.option reltol=1e-5 vntol=1e-8
{{ dut }}
VDD vdd 0 {{ vdd }}
VSS vss 0 0
* CLK low (reset) for the first half period, then high (compare) for the second: posedge k at (k+1/2)T
VCLK clk 0 PULSE(0 {{ vdd }} {{ t_clk / 2 }} {{ t_edge }} {{ t_edge }} {{ t_clk / 2 - t_edge }} {{ t_clk }})
XDUT vdd vss clk inp inn q qb outp outn dip din {{ dut_name }}
* ideal test-bench drive: common mode at the bitline operating point, v(vid) split symmetrically
BINP inp 0 V = {{ vcm }} + v(vid) / 2
BINN inn 0 V = {{ vcm }} - v(vid) / 2
