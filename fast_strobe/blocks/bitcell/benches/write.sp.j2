* bitcell read current, read disturb and write margin (WL-sweep write trip point), closed 6T cell.
* Q starts at 1. Phase R (5-25 ns): WL=VDD, BL=BLB=VDD: the cell reads its 0 (QB) onto BLB.
* Phase W1: BL=0, BLB=VDD, WL ramps slowly 0 -> {{ wl_max }} V: the WL voltage at which Q=QB (Q falling)
* is the write-0 trip point. Phase W2: BL=VDD, BLB=0, ramp again: trip point of writing Q back to 1.
* write margin = VDD - trip WL voltage (negative: the cell needs a boosted word line to be written).
{{ header }}
{{ dut }}
VDD vdd 0 {{ vdd }}
VWL wl 0 pwl(0 0 5n 0 5.1n {{ vdd_wl_read }} 25n {{ vdd_wl_read }} 25.1n 0
+ 40n 0 {{ 40 + t_ramp }}n {{ wl_max }} {{ 40.1 + t_ramp }}n 0
+ {{ 80 + t_ramp }}n 0 {{ 80 + 2 * t_ramp }}n {{ wl_max }} {{ 80.1 + 2 * t_ramp }}n 0)
VBL bl 0 pwl(0 {{ vdd }} 30n {{ vdd }} 30.1n 0 {{ 50 + t_ramp }}n 0 {{ 50.1 + t_ramp }}n {{ vdd }})
VBLB blb 0 pwl(0 {{ vdd }} {{ 60 + t_ramp }}n {{ vdd }} {{ 60.1 + t_ramp }}n 0 {{ 90 + 2 * t_ramp }}n 0 {{ 90.1 + 2 * t_ramp }}n {{ vdd }})
XC bl blb wl vdd 0 {{ name }}
.ic v(xc.q)={{ vdd }} v(xc.qb)=0
.control
tran 0.1n {{ 100 + 2 * t_ramp }}n 0 0.5n
meas tran iread find i(VBLB) at=24n
meas tran q_read min v(xc.q) from=5n to=26n
meas tran qb_read max v(xc.qb) from=5n to=26n
meas tran q_w1 find v(xc.q) at={{ 45 + t_ramp }}n
meas tran q_end find v(xc.q) at={{ 99 + 2 * t_ramp }}n
meas tran t_w1 when v(xc.q)=v(xc.qb) fall=1
meas tran vwl_w1 find v(wl) when v(xc.q)=v(xc.qb) fall=1
meas tran t_w2 when v(xc.q)=v(xc.qb) rise=1
meas tran vwl_w2 find v(wl) when v(xc.q)=v(xc.qb) rise=1
.endc
.end
