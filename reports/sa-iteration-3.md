# Sense amp, iteration 3: feasibility of the sense-amp rows (session 3)

Question: can any sizing of the mandated dynamic-bias latch comparator meet the sense-amp rows in force
(σ(Vos) ≤ 3 mV, |mean| ≤ 1 mV, CLK-to-Q ≤ 300 ps at ss, energy ≤ 100 fJ, kickback ≤ 10 mV, noise
≤ 0.6 mV) at the bitline common mode (VDD − 60 mV), or is the table in conflict with itself for this topology?
Answer, from the measurements below: **the rows conflict.** σ(Vos) at ff needs device area that the
energy row at ff cannot pay for, and no sizing found comes within 1.6× of the CLK-to-Q limit at ss.
The design and the limits are left as they are; the decision (topology at the SRAM common mode, input
common mode, or which rows to trade) is the product owner's.

Every figure comes from `python -m fast_strobe.blocks.sense_amp.explore TOOL [--junctions] [--set k=v ...]`
(`fast_strobe/blocks/sense_amp/explore.py`, the project's own CLK-to-Q/energy, kickback and SRSAR
benches; Monte Carlo 12 samples, seed 3). `--junctions` gives every MOS its drawn source/drain junction
areas (`params.junctions`); the signed-off schematic of iteration 2 carries none (see "Junctions").

## 1. Where the compare phase goes: the drain nodes overshoot VDD

`explore trace --corner ss --junctions` and `--corner ff` (signed-off sizes; cycle 1, 20 mV; V):

| ps after CLK | Di+ ss | Di− ss | VS ss | Di+ ff | Di− ff | VS ff |
|---|---|---|---|---|---|---|
| 0 | 1.650 | 1.648 | 0.856 | 2.027 | 2.027 | 1.306 |
| 20 | 1.832 | 1.842 | 0.760 | 2.401 | 2.412 | 1.125 |
| 40 | 1.984 | 1.990 | 0.685 | 2.590 | 2.592 | 1.009 |
| 80 | 1.971 | 1.943 | 0.645 | 2.373 | 2.337 | 0.967 |
| 120 | 1.824 | 1.754 | 0.652 | 2.031 | 1.957 | 0.991 |
| 300 | 1.342 | 1.138 | 0.701 | 1.403 | 1.298 | 1.082 |
| 600 | 1.045 | 0.852 | 0.738 | 1.256 | 1.201 | 1.142 |

The drain nodes rise 0.37 V (ss) and 0.61 V (ff) *above VDD* before they fall. Cause: the input pair's
channel forms when the tail connects VS to the empty CTAIL, and part of that channel charge comes through
the drains (the BSIM charge partition). It scales with the pair's gate area W·L. With the same W/L at
a quarter of the length (`--set w_in=3.15 l_in=0.3`) the peak is 1.74 V at ss and 2.20 V at ff, and Di+
falls through 1.19 V by 40 ps instead of ~330 ps. VS itself hardly moves (0.86 → 0.65 V at ss):
CTAIL (34 fF) shares charge with the ~110 fF of the pair's gate–source capacitance on VS, so the
dynamic bias barely biases the pair. The latch input M6 (pfet_01v8_lvt) sees |Vgd| = 2.59 − 0.6 ≈ 2.0 V
at ff, at the edge of the 1.8 V devices' rating (noted, not graded).

## 2. σ(Vos) against speed, kickback and energy: the input pair's area

`explore pair --junctions` (W/L of the signed-off pair, 10.5; other sizes as signed off):

| w_in | l_in | CLK-to-Q ss (ps) | E tt (fJ) | E ff (fJ) | kick tt (mV) | kick ff (mV) | σ tt | σ ss | σ ff | \|mean\| ff |
|---|---|---|---|---|---|---|---|---|---|---|
| 3.15 | 0.3 | 479 | 134 | 237 | 3.87 | 4.37 | 10.5 | 9.65 | 12.6 | 3.03 |
| 5.26 | 0.5 | 508 | 139 | 245 | 11.8 | 11.7 | 5.68 | 5.12 | 7.36 | 1.98 |
| 7.36 | 0.7 | 603 | 143 | 249 | 13.2 | 12.1 | 3.83 | 3.47 | 5.25 | 1.33 |
| 11.04 | 1.05 | 1010 | 144 | 261 | 12.9 | 18.2 | 2.43 | 2.2 | 3.6 | 0.692 |
| 15.77 | 1.5 | no decision | 145 | 270 | 11.2 | 9.98 | 1.83 | (a sample beyond ±51 mV) | 2.91 | 0.417 |

σ(Vos) at ff reaches 3 mV only at L ≈ 1.5 µm, where the latch no longer decides at ss within the
compare phase (the drain overshoot of section 1 grows with W·L). The pair that is fast enough to come
near 300 ps is 3–4× too mismatched.

## 3. σ(Vos) against energy: the latch-input devices

The latch inputs M6/M7 are pfet_01v8_lvt (a standard-Vt PMOS cannot be turned on from the drain floor at
ss: review, Feasibility). Their mismatch (10.89 mV·µm in the kit) reaches the input divided only by the
preamp's gain at the trip (≈ |Vtp|/Veff ≈ 2). `explore latch --junctions`:

| w_latch_in (l 0.35) | CLK-to-Q ss (ps) | E tt (fJ) | E ff (fJ) | kick tt | kick ff | σ tt | σ ss | σ ff | \|mean\| ff |
|---|---|---|---|---|---|---|---|---|---|
| 1.0 | 1410 | 137 | 210 | 17.6 | 16.9 | 4.62 | 3.63 | 7.43 | 2.27 |
| 2.0 | 1080 | 140 | 228 | 18.1 | 16.9 | 3.05 | 2.58 | 4.55 | 1.13 |
| 4.0 | 1010 | 144 | 261 | 12.9 | 18.2 | 2.43 | 2.2 | 3.6 | 0.692 |
| 8.0 | 1160 | 155 | 324 | 9.65 | 9.0 | 2.24 | 2.07 | 3.36 | 0.675 |

Each µm of latch input costs ≈ 16 fJ at ff; at 8 µm σ at ff is still 3.36 mV, and the energy is 324 fJ.

## 4. The energy floor

`explore energy --corner ff` splits one comparison's VDD energy by the PMOS that delivers it (channel
charge; signed-off sizes, no junctions): total 237.7 fJ = precharge M4+M5 98.4, latch M6+M7 109.4
(about a third of it lvt leakage through M6/M7–M8/M9–M12/M13 during the 4.5 ns reset at 125 °C), NOR SR
latch 26.2, local CLK inverter 19.8.
Every device at its minimum (`explore point --junctions --nmc 0 --set w_in=0.84 l_in=0.15 nf_in=1 w_tail=0.42
w_dis=0.42 w_pre=0.42 w_latch_in=0.42 w_latch_p=0.42 w_latch_n=0.42 w_reset=0.42 w_sr_n=0.42 w_sr_p=0.42
w_logic_n=0.42 w_logic_p=0.42 ctail_w=2.0 ctail_l=2.0`): **80.3 fJ at ff** (CLK inverter 10.8, precharge 16.2,
latch 36.6, SR latch 21.3), 50.3 fJ at tt, kickback 0.6 mV, CLK-to-Q at ss 1060 ps. The energy row at ff
leaves 20 fJ above this floor for everything that σ(Vos) asks of the latch inputs and the pair: by
section 3 that buys about one µm of latch input, where σ at ff is 7 mV.

## 5. A search over all sizes

`explore search --junctions` (coordinate search over 14 sizes, cost Σ max(0, ln(figure/limit))², σ from
8 samples at tt and ff). A prototype of it (σ aimed at 2.7 mV, a small reward for margin; a scratch copy,
not kept) ran 50 evaluations this session from the signed-off sizes, all with junctions: no candidate met
every row, the smallest σ at ff was 3.10 mV (8 samples), the fastest 538 ps at ss, the most frugal
180 fJ at ff, each on a different candidate. Its best point, re-measured with the committed tool
(`explore point --junctions --set w_in=7.36 l_in=0.47 w_tail=0.89 w_pre=1.26 w_latch_p=0.75 w_sr_p=0.56
w_logic_p=0.56`, 12 samples, three corners):

| CLK-to-Q ss (ps) | E tt (fJ) | E ff (fJ) | kick tt (mV) | kick ff (mV) | σ tt | σ ss | σ ff | \|mean\| ff | failing |
|---|---|---|---|---|---|---|---|---|---|
| 660 | 121 | 210 | 11.4 | 10.7 | 4.44 | 4.15 | 5.31 | 1.25 | 10 of the 15 figures (E at ss holds) |

It trades σ for speed and energy and still fails on every axis; the signed-off point is kept.

## Junctions

The signed-off schematic's devices carry no source/drain junctions (ad = as = 0); the extracted cell's
energy was 2.3–2.8× the schematic's. With junctions (`--junctions`) the signed-off sizes measure
CLK-to-Q at ss 1005 ps (803 without), energy 144 / 101 / 261 fJ at tt / ss / ff (135 / 94 / 248), kickback
12.9 / 11.0 / 18.2 mV. The option stays off in the signed-off schematic until the design point changes
(turning it on moves every sense-amp and trim figure in reports/figures.json at once); every study
above has it on.

## What would change the picture (for the decision, not done here)

- An input common mode the pair can be biased at (the reference runs at 0.9 V): VS would start low, the
  dynamic bias would work with a small CTAIL, and the drain floor would sit far below the latch trip.
  Needs a bitline-to-sense-amp coupling or a different precharge level, and a sizing of its own: the
  signed-off sizes at Vcm = VDD/2 did not decide at ss at all (a what-if run with the benches' common mode
  patched to 0.5·VDD, junctions on; not kept), so this lever is untested, not shown to work.
- The mirror form of the topology (PMOS pair, drains pre-discharged) suits a common mode near VDD, but the
  brief names drains precharged to VDD.
- Or the rows to trade: at the signed-off point (reports/spec-check.txt, schematic) σ and |mean| hold at
  tt and ss (ff misses by 0.002 and 0.27 mV), noise and energy only at ss; CLK-to-Q and kickback fail
  everywhere, while the read-access row, which contains CLK-to-Q, holds with 0.34 ns to spare.
