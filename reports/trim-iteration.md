# Trims, iteration 4 (session 4): why the offset trim's LSB moves with the corner, NMOS varactors, the bank's cost, the replica trim

## 1. The window and what moves the LSB

The offset-trim rows ask for a largest step ≤ 1 mV and a range ≥ 10 mV (the smaller direction) at tt, ss
and ff, schematic and extracted. With ±15 codes that is an LSB between 0.67 and 1.0 mV at every corner:
**LSB(ff)/LSB(ss) ≤ 1.5 for any fixed bank**, less whatever the DNL takes. A capacitor ΔC on a drain node
moves the offset by about (ΔC/CP)·Veff/2, so the LSB inherits the sense amp's own corner dependence.

`python -m fast_strobe.blocks.trim.study sensitivity`: the sense amp's offset per fF of an ideal capacitor
(a bench element) on one drain node (SRSAR tester, no mismatch):

| view | ΔC | tt | ss | ff | ff/ss |
|---|---|---|---|---|---|
| schematic | ±0.5 fF | 7.50 | 5.70 | 11.30 mV/fF | 1.98 |
| schematic | ±2 fF | 6.68 | 5.23 | 9.98 mV/fF | 1.91 |
| extracted (C) | ±0.5 fF | 4.95 | 3.85 | 5.75 mV/fF | 1.49 |
| extracted (C) | ±2 fF | 4.80 | 3.71 | 5.58 mV/fF | 1.50 |

So even a perfectly linear, corner-independent capacitor trim has a spread of 1.9–2.0 on the schematic
sense amp and 1.5 on the extracted one: the first is outside the window, the second exactly on its edge
with nothing left for DNL or the tester's 0.05 mV resolution. **No capacitor trim on the drain nodes can
meet the step and range rows at all three corners on both views with the sense amp as it is**; a trim
whose capacitance *falls* from ss to ff by a quarter or more would be needed, the opposite of what a MOS varactor
does. The sense amp's spread is the sense amp's (issue 3, blocked): its sizing decides this.

## 2. The varactor: NMOS instead of PMOS

The bank's own capacitance per code also moves with the corner. `python -m fast_strobe.blocks.trim.study
varactor`: the LSB (end-point slope over ±15 codes) of the complementary bank built with each varactor
kind, beside the schematic and the extracted sense amp:

| bank | view | LSB tt | ss | ff (mV) | ff/ss |
|---|---|---|---|---|---|
| PMOS (session 2: S/D on Di, gate on the enable) | schematic | 0.997 | 0.697 | 1.080 | 1.55 |
| PMOS | extracted | 1.000 | 0.572 | 1.307 | 2.29 |
| PMOS hvt | schematic / extracted | 0.960 / 0.948 | 0.633 / 0.518 | 1.033 / 1.243 | 1.63 / 2.40 |
| PMOS lvt (L ≥ 0.35 µm) | schematic / extracted | 0.780 / 0.873 | 0.593 / 0.553 | 0.900 / 1.187 | 1.52 / 2.14 |
| NMOS, session-2 lengths (gate on Di, S/D on the enable) | schematic / extracted | 0.747 / 0.755 | 0.587 / 0.543 | 0.803 / 0.925 | 1.37 / 1.70 |
| NMOS lvt, session-2 lengths | schematic / extracted | 0.703 / 0.693 | 0.563 / 0.510 | 0.757 / 0.840 | 1.34 / 1.65 |
| **NMOS, drawn now** (ΔL = 0.045·2^i µm) | schematic / extracted | 0.873 / 0.885 | 0.683 / 0.635 | 0.933 / 1.088 | 1.37 / 1.71 |

Divided by the ideal capacitor's spread (extracted 1.50), the PMOS bank's own capacitance is 1.53× larger
at ff than at ss: its channel (Vsg = Di) runs out of inversion as Di falls towards |Vtp| at ss/−40 °C. The
NMOS varactor (Vgs = Di against a lower Vtn) gives 1.13×. The bank is now NMOS: one n-diffusion island per
enable crossed by a Di+ and a Di− gate, the junctions on the static enables, p+ taps above and below (the two
nodes see the same surroundings: extracted 3.69 / 3.70 fF of wiring on DIP / DIN). ΔL per bit is binary
(codes 1, 2, 4, 8 at tt, schematic: 18.9 / 19.4 / 19.4 / 19.3 mV per µm of ΔL, `python -m fast_strobe.blocks.trim.bench --corners tt --full`), 0.045 µm per LSB puts the ss LSB
above range/15. The tile's trim rows now connect the banks' VSS taps to a second met3 strap (right of the
tile) on the VSS rail.

Sign-off figures with the NMOS bank (`python -m fast_strobe regress --only trim --full`; schematic = the
schematic sense amp + bank, extracted = both C-extracted):

| view | corner | LSB | largest step (≤ 1) | range (≥ 10) | residual, worst of 40 (≤ 1) |
|---|---|---|---|---|---|
| schematic | tt | 0.873 mV | 0.95 mV | 13.10 mV | 0.55 mV |
| schematic | ss | 0.683 mV | 1.05 mV **fails** | 10.25 mV | 0.35 mV |
| schematic | ff | 0.933 mV | 1.00 mV | 14.00 mV | 0.75 mV |
| extracted | tt | 0.817 mV | 0.90 mV | 12.25 mV | 0.55 mV |
| extracted | ss | 0.578 mV | 0.65 mV | 8.65 mV **fails** | 0.45 mV |
| extracted | ff | 1.013 mV | 1.10 mV **fails** | 15.20 mV | 1.35 mV **fails** |

Session 2's PMOS bank on the same benches: schematic step 1.05 / 1.00 / 1.15 mV (tt/ss/ff), extracted range at ss 7.1 mV, extracted step at ff 1.2 mV, extracted residual at ff 1.25 mV.

## 3. The ss step at code −1 is the tester meeting the sense amp's memory

The schematic ss "largest step" (1.05 mV) is the step from code −2 to −1. `python -m fast_strobe.blocks.trim.study zero`:

| code | SAR Vos,R | SAR Vos,F | SAR middle | ramp Vos,R | ramp Vos,F (mV) |
|---|---|---|---|---|---|
| −3 | −2.05 | −2.05 | −2.05 | −2.05 | −2.05 |
| −2 | −1.35 | −1.45 | −1.40 | −1.35 | −1.35 |
| −1 | +0.05 | −0.75 | −0.35 | −0.65 | −0.65 |
| 0 | +0.05 | −0.05 | 0.00 | −0.05 | +0.05 |
| +1 | +0.75 | +0.65 | +0.70 | +0.65 | +0.65 |
| +2 | +1.45 | +1.35 | +1.40 | +1.35 | +1.35 |
| +3 | +2.15 | +2.05 | +2.10 | +2.05 | +2.05 |

The slow ramp (each threshold approached through the decisions just before it) puts code −1 at −0.65 mV,
in line with its neighbours; the SAR's rising search (every trial after a −51.2 mV prime) ends one 0.8 mV
bit higher. That error is consistent with the comparator remembering the full-scale prime at ss (its
reset; not traced): a sense-amp property, recorded here, not corrected by changing the tester. The figure
stays as the SAR measured it.

## 4. What the bank costs the sense amp

The sense-amp rows are measured without the bank. `python -m fast_strobe.blocks.trim.cost` (clocked
toggling bench, 20 mV, the enables tied to the DUT's VDD/VSS as the register drives them):

| corner | CLK-to-Q alone | code 0 | code +15 | code −15 | energy alone | code 0 | code +15 | code −15 |
|---|---|---|---|---|---|---|---|---|
| tt | 490 ps | 776 ps | 859 ps | 796 ps | 130 fJ | 132 fJ | 136 fJ | 135 fJ |
| ss | not recorded (no decision at some code) | | |  | 91 fJ | 91 fJ | 91 fJ | 91 fJ |
| ff | 372 ps | 499 ps | 528 ps | 476 ps | 238 fJ | 246 fJ | 252 fJ | 251 fJ |

The complementary bank keeps one varactor of each of its 8 pairs inverted on each node at every code
(constant common-mode load, so the transfer stays linear): Σ(L) ≈ 1.9 µm of 0.42 µm-wide inverted gate
per node at code 0. CLK-to-Q at tt grows from 490 to 776 ps (+58 %). At ss the sense amp no longer decides
within the compare half-period at 20 mV at codes 0 and +15 (2.28 ns at −15); presumably the tail capacitor
(dynamic bias) runs out of charge before the heavier drains reach the latch trip (not traced). The
PMOS bank of session 2 on the same bench: 798 ps at tt, no decision at ss at codes 0 and +15 (measured with
session 3's commit, the same cost script). A bank
with only the selected pairs (no constant load; measured on the side, `build/` scratch, not kept) costs
+66 ps at tt at code 0 instead of +286 ps, but compresses the transfer (tt: 0.65 mV/LSB at code 1, 0.51
between codes 8 and 15), which the 1.5× window cannot afford. Either way **the sense amp's CTAIL and
CLK-to-Q must be sized with the bank on its drain nodes**: an input for the sense-amp decision (issue 3).

## 5. Replica trim (3-bit pull-down count)

`fast_strobe/blocks/replica/params.trim_plan`: code c (0..7) puts k_base + d·c replica cells on the
replica bitline, d = k/8 (≥ 1 cell). The reset code gives the sized k: code 4 where three steps above k
fit in the column (64, 128 rows: 10 + 2c and 4 + 2c cells), so the codes span k/2 … 11k/8; at 16 rows the
sizing already uses the whole column, so there the top code is the whole column (2 + 2c cells) and is the
reset code (7): the trim can only slow the replica at that height. rtl/trim_reg.v takes the reset code as
a parameter (REP_RESET, default 4); the datasheet states it per macro. Drawn: an always-on group (RWL) and
three groups (d, 2d, 4d cells) on their own wordlines RWL0..2, each with its own NAND2(WLE, REP<b>) +
inverter sized for its cells; the group wordlines run on the cells' free met2 slots; the periphery gets
three more met2 tracks left of its VSS rail. DRC 0/0 and LVS unique at 16, 64 and 128 rows; the compiler's
16×8, 64×32 and 128×64 macros clean (`python -m fast_strobe regress --only compiler --full`).

`python -m fast_strobe regress --only replica --full`, the 16-row rows re-run with `python -m fast_strobe.blocks.replica.trim --rows 16 [--view extracted]` after the reset-code change (swing at strobe, mV, reading 0 from the far cell;
calibration = the code nearest the window's middle, 120 mV):

| view | rows | corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | chosen | swing at chosen |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| extracted | 16 | tt | 659 (k 2) | 346 (k 4) | 251 (k 6) | 206 (k 8) | 181 (k 10) | 163 (k 12) | 151 (k 14) | 142 (k 16) | 7 | 142.1 mV |
| extracted | 16 | ss | 789 (k 2) | 426 (k 4) | 302 (k 6) | 243 (k 8) | 210 (k 10) | 189 (k 12) | 174 (k 14) | 163 (k 16) | 7 | 163.2 mV |
| extracted | 16 | ff | 610 (k 2) | 317 (k 4) | 231 (k 6) | 190 (k 8) | 165 (k 10) | 149 (k 12) | 137 (k 14) | 128 (k 16) | 7 | 128.2 mV |
| extracted | 64 | tt | 154 (k 10) | 137 (k 12) | 125 (k 14) | 115 (k 16) | 108 (k 18) | 102 (k 20) | 97 (k 22) | 93 (k 24) | 2 | 124.7 mV |
| extracted | 64 | ss | 177 (k 10) | 157 (k 12) | 142 (k 14) | 131 (k 16) | 123 (k 18) | 116 (k 20) | 111 (k 22) | 106 (k 24) | 4 | 123.0 mV |
| extracted | 64 | ff | 145 (k 10) | 128 (k 12) | 116 (k 14) | 107 (k 16) | 100 (k 18) | 94 (k 20) | 89 (k 22) | 86 (k 24) | 2 | 115.9 mV |
| extracted | 128 | tt | 287 (k 4) | 203 (k 6) | 162 (k 8) | 137 (k 10) | 120 (k 12) | 108 (k 14) | 99 (k 16) | 92 (k 18) | 4 | 120.1 mV |
| extracted | 128 | ss | 331 (k 4) | 232 (k 6) | 184 (k 8) | 155 (k 10) | 136 (k 12) | 122 (k 14) | 112 (k 16) | 104 (k 18) | 5 | 122.0 mV |
| extracted | 128 | ff | 280 (k 4) | 197 (k 6) | 156 (k 8) | 131 (k 10) | 114 (k 12) | 102 (k 14) | 93 (k 16) | 86 (k 18) | 4 | 114.4 mV |
| schematic | 16 | tt | 516 (k 2) | 281 (k 4) | 212 (k 6) | 178 (k 8) | 158 (k 10) | 145 (k 12) | 135 (k 14) | 128 (k 16) | 7 | 127.9 mV |
| schematic | 16 | ss | 636 (k 2) | 345 (k 4) | 252 (k 6) | 209 (k 8) | 184 (k 10) | 168 (k 12) | 156 (k 14) | 148 (k 16) | 7 | 148.0 mV |
| schematic | 16 | ff | 467 (k 2) | 257 (k 4) | 194 (k 6) | 162 (k 8) | 143 (k 10) | 130 (k 12) | 121 (k 14) | 114 (k 16) | 6 | 121.1 mV |
| schematic | 64 | tt | 141 (k 10) | 127 (k 12) | 116 (k 14) | 108 (k 16) | 102 (k 18) | 96 (k 20) | 92 (k 22) | 89 (k 24) | 2 | 116.1 mV |
| schematic | 64 | ss | 163 (k 10) | 145 (k 12) | 133 (k 14) | 123 (k 16) | 116 (k 18) | 110 (k 20) | 105 (k 22) | 101 (k 24) | 3 | 123.5 mV |
| schematic | 64 | ff | 132 (k 10) | 117 (k 12) | 107 (k 14) | 99 (k 16) | 93 (k 18) | 88 (k 20) | 84 (k 22) | 81 (k 24) | 1 | 117.3 mV |
| schematic | 128 | tt | 270 (k 4) | 192 (k 6) | 154 (k 8) | 131 (k 10) | 115 (k 12) | 104 (k 14) | 96 (k 16) | 89 (k 18) | 4 | 115.3 mV |
| schematic | 128 | ss | 314 (k 4) | 221 (k 6) | 176 (k 8) | 149 (k 10) | 131 (k 12) | 118 (k 14) | 109 (k 16) | 101 (k 18) | 5 | 118.5 mV |
| schematic | 128 | ff | 262 (k 4) | 185 (k 6) | 147 (k 8) | 125 (k 10) | 109 (k 12) | 98 (k 14) | 90 (k 16) | 83 (k 18) | 3 | 124.5 mV |

Every sweep falls monotonically with the code; every chosen code holds the 60–180 mV window (the chosen
swings are 114–164 mV). The calibration reads only the sweep. At 16 rows the reset code is the top one (the
whole column, as sized): the trim can only slow the replica there, and the calibration keeps code 7 except
at ff/schematic (code 6, 121 mV). At 128 rows the low codes leave very few cells (k = 4 at code 0: 270–331 mV,
far outside the window): the range is wide, the step near the reset code is 11–18 mV.

swing_strobe at the reset code (the spec row; `python -m fast_strobe.blocks.replica.bench --rows N [--view extracted]`):

| view | rows | tt | ss | ff (mV, reset code) |
|---|---|---|---|---|
| schematic | 16 | 127.9 | 148.0 | 114.5 |
| schematic | 64 | 101.5 | 116.1 | 93.1 |
| schematic | 128 | 115.3 | 131.4 | 109.0 |
| extracted | 16 | 142.1 | 163.2 | 128.2 |
| extracted | 64 | 108.0 | 123.0 | 99.9 |
| extracted | 128 | 120.1 | 135.7 | 114.4 |

A first plan (session 4, not kept) reset the 16-row column 3 cells below its sized count so that the
trim could move both ways there: ss/extracted then measured 182.4 mV at the reset code, outside the
window. The reset code is therefore per height (rtl/trim_reg.v parameter REP_RESET; the compiler states
it in the datasheet) and gives the sized count at every height.

Planted fault: trim group 2 drawn without cells (`python -m fast_strobe regress --only replica`): the
swing rises from code 3 to code 4, the monotonicity check rejects it (CAUGHT).


## 6. Planted faults after these changes

All 14, from `python -m fast_strobe regress --only compiler --full` (the regression runs every registered fault):

| fault -> check | figure | status |
|---|---|---|
| bitcell missize_pd -> LVS property error | DRC 0/0, LVS FAIL (1 property) | CAUGHT |
| bitcell spacing_cut -> DRC (both decks) | DRC 10/1, LVS PASS (0 property) | CAUGHT |
| input M1 narrowed 20 % -> vos_mean (systematic offset) | /Vos,sys/ nominal 0.00 mV, faulty 11.65 mV vs ≤ 1 mV | CAUGHT |
| short_drains -> LVS | DRC 0/0, LVS FAIL (0 property), checks ok | CAUGHT |
| latch_spacing_cut -> DRC (both decks) | DRC 16/1, LVS match (0 property), checks ok | CAUGHT |
| no_guard_ring -> layout check | DRC 50/4, LVS FAIL (0 property), checks FAIL | CAUGHT |
| missize -> LVS property error | DRC 0/0, LVS FAIL (1 property), checks ok | CAUGHT |
| open_net -> LVS | DRC 0/0, LVS FAIL (0 property), checks ok | CAUGHT |
| spacing_cut_elsewhere -> DRC (both decks) | DRC 7/1, LVS match (0 property), checks ok | CAUGHT |
| replica trim group 2 without cells -> replica trim monotonic | swing code 3 178.0 mV, code 4 517.3 mV (monotonic False) | CAUGHT |
| replica pull-down halved (k_scale 0.5) -> swing_strobe window | swing_strobe ss/16 rows 196.2 mV (k 8 of 16); sized 148.0 mV | CAUGHT |
| trim bank DIP-DIN bridged in layout -> trim bank LVS | LVS FAIL: netgen: Top level cell failed pin matching.; netlists do not | CAUGHT |
| trim bit 0 capacitor missing -> trim monotonic | monotonic False, DNL -1.00..+0.42 | CAUGHT |
| array cell stuck at 1 (cell (5, 9)) -> pattern 16x16 failures | pattern 16x16 tt checker_lo: 1 failing bits, at [(5, 9)] (planted (5, 9)) | CAUGHT |
