# Sense amp, iteration 2: simulated sizing (session 2)

The milestone-1 hand sizes (`sizing.sa_hand`: latch inputs pfet_01v8_lvt 2.0 × 1.0 µm, input pair
4.78 × 1.53 µm, tail switch 0.42 µm, CTAIL 4 × 14.63 µm ≈ 123 fF, a 35 fF MIM on each drain node) gave
**no decision at ss** within the 5 ns compare phase (20 mV) and 1.86 ns CLK-to-Q at tt. The long latch
inputs and the weak tail switch made the drain nodes fall slowly and the latch trip late.

Candidates were run on the project's own benches: CLK-to-Q at 20 mV, energy (worst over the short input
sweep), kickback, SAR Monte Carlo (seed 3, 12 samples unless marked) at tt/27 °C/1.8 V, ss/−40 °C/1.62 V,
ff/125 °C/1.98 V. Command per candidate: `FAST_STROBE_JOBS=6 NMC=12 python /tmp/saopt/ev.py key=value ...`
(a scratch driver of `delay.clk_q`, `energy.energy`, `kickback.kickback`, `offset.sar_mc` with
`bench.dut(replace(default(), **kw))`; not kept in the repository). Values are tt / ss / ff.

| id | change (from the hand sizes unless said) | CLK-to-Q 20 mV (ps) | energy (fJ) | kickback (mV) | σ(Vos) (mV) |
|---|---|---|---|---|---|
| hand | — | 1857 / none / 1262 | 244 / 153 / 353 | 17.2 / 8.3 / 15.9 | 4.31 / — / 8.46 |
| A | w_in 4, l_in 0.5, w_tail 1, CTAIL 4×4, no CP, latch-in 2×0.35, latch P/N 1.68/0.84 | 338 / 542 / 259 | 108 / 75 / 189 | 6.6 / 7.4 / 7.1 | 8.01 / 7.02 / 10.93 |
| D | A with w_in 8, latch-in 4×0.35 | 341 / 515 / 270 | 122 / 84 / 226 | 12.0 / 11.6 / 11.6 | 4.22 / 3.88 / 5.50 |
| J (40) | w_in 8, l_in 0.35, w_tail 3, latch N 0.42 | 266 / 396 / 208 | 122 / 83 / 228 | 12.1 / 11.1 / 12.0 | 5.16 / 4.28 / 8.42 |
| P (40) | w_in 8, l_in 0.5, w_tail 2, latch N 0.84 | 307 / 461 / 242 | 124 / 86 / 230 | 13.0 / 12.2 / 13.1 | 3.71 / 3.44 / 4.87 |
| P + CP 2×2 | physical CP back (noise) | 632 / 2847 / 353 | 130 / 86 / 247 | 6.2 / 6.7 / 7.0 | 4.24 / 4.07 / 6.49 |
| Q1 | P with w_in 8.01, l_in 0.8 | 368 / 558 / 291 | 128 / 87 / 231 | 14.4 / 14.4 / 13.7 | 3.57 / 3.13 / 5.36 |
| Q2 | P with w_in 11.01, l_in 0.8 | 408 / 659 / 317 | 129 / 88 / 234 | 16.4 / 15.7 / 16.3 | 2.90 / 2.57 / 4.29 |
| **chosen** | w_in 11.04, l_in 1.05, w_reset 0.84 (else P) | 490 / 803 / 372 | 135 / 94 / 248 | 17.8 / 14.1 / 17.6 | 2.63 / 2.23 / 3.89 |

Transient noise (`noise.measure`, short form) of P: tt 0.85 mV (the .noise prediction 0.73); with a
2 × 2 µm CP 0.69 mV, at 6× the ss delay. The noise row (0.6 mV) and the energy row (100 fJ) cannot both
be met with a physical CP; the chosen design has none.

Why the chosen point and not a faster one: the layout's cross-coupled input quad needs L ≥ 1.05 µm
(two crossing gate straps between the drain straps: 3 met1 tracks + 0.27 µm; `layout.L_IN_MIN`), the
input finger must divide W on the grid, and w_latch_n must equal w_reset (one diffusion). At that L the
wider pair buys σ(Vos) (the trim covers the rest) at the cost of speed. No candidate met CLK-to-Q ≤ 300 ps
at ss: about 210 ps of it is the NOR SR latch at ss (two series 0.84 µm PMOS), which shares its sizes with
the clock inverter.

Sign-off figures of the chosen design: `reports/figures.json` (`make signoff`), `reports/faults.md`.
