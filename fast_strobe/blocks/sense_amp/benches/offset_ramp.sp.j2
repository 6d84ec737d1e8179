* sense-amp offset: slow differential ramp up then down through the threshold, {{ corner }}
{% include "blocks/sense_amp/benches/offset_common.sp.j2" %}
Vvid vid 0 PWL({% for t, v in pwl %}{{ t }} {{ v }} {% endfor %})
.control
save v(clk) v(q) v(vid)
tran {{ t_step }} {{ t_stop }}
write {{ raw }}
.endc
.end
