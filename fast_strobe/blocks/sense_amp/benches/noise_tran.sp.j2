* sense-amp transient noise ({{ corner }}): 100 MHz clock, the input difference vid changes every
* cycle during reset (one trial per cycle), Q read at the end of each compare phase.
{% if sigma %}
* Noise: one gaussian current source per drain node (DIP, DIN), independent, piecewise constant over
* TS = {{ ts }} s (noise bandwidth 1/(2 TS)), sigma {{ sigma }} A = sqrt(S/(2 TS)) for the one-sided
* drain-current density S from the static .noise case. trrandom is reproducible with .option seed.
{% else %}
* No noise sources (decision threshold search).
{% endif %}
{{ header }}
* the noiseless decision must be repeatable to well under the 0.6 mV being measured: at the default
* reltol=1e-3 the threshold moved by ~0.5 mV from one level to the next at ff (decisions not monotonic in
* the input, seen after iteration 2); 1e-5 as in the offset benches
.option reltol=1e-5 vntol=1e-8
{{ dut }}
VDD vdd 0 {{ vdd }}
* rising edges at t_rise + k T, deliberately off the noise-source grid (a breakpoint landing on a
* clock edge aborts with "timestep too small")
VCLK clk 0 pulse(0 {{ vdd }} {{ t_rise }} {{ t_edge }} {{ t_edge }} {{ t_clk / 2 - t_edge }} {{ t_clk }})
VINP inp 0 pwl({% for t, v in inp %}{{ '%.6e' % t }} {{ '%.7f' % v }} {% endfor %})
VINN inn 0 pwl({% for t, v in inn %}{{ '%.6e' % t }} {{ '%.7f' % v }} {% endfor %})
XSA vdd 0 clk inp inn q qb outp outn dip din {{ name }}
{% if sigma %}
INDP dip 0 dc 0 trrandom(2 {{ ts }} 0 {{ sigma }} 0)
INDN din 0 dc 0 trrandom(2 {{ ts }} 0 {{ sigma }} 0)
{% endif %}
.control
save {{ saves | join(' ') }}
tran {{ t_step }} {{ t_stop }}
write out.raw
.endc
.end
