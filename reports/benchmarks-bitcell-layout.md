# Bitcell layout flow: speed (issue 5, item 5, first part)

Machine: shared 8-core `chip` host (other jobs running, load average 1.9–3.2), every run pinned to
two cores with `taskset -c 0,1`. Tools: Magic 8.3.629, netgen 1.5, KLayout 0.30, ngspice 45. The cell
comes from `params.default()` (PD 0.64/0.15, PG 0.42/1.4, PU 0.42/0.8), is 3.90 x 2.16 um, and has a
1.86 um tap row every 8 cells.

`build_all` makes three units and signs each off in a thread pool (`--jobs`). Every stage is its own
Magic, KLayout, netgen or ngspice process:

* leaf: the cell on one tap row. Checked with both DRC decks and LVS against `fs_bitcell`.
* tiling: 3 x-mirrored columns of 4 y-mirrored cells, with tap rows. Checked with both DRC decks, and
  the measured pitch is read from it.
* column: 16 cells with 3 tap rows. Checked with both DRC decks and LVS against `column.sp.j2`; then a
  C-only extraction, and two AC runs for the BL capacitance.

| stage (per-stage wall time, s) | jobs=2, 3 runs | jobs=1, 2 runs |
|---|---|---|
| generate (Python + Magic paint, .mag + GDS), leaf / tiling / column | 0.35–0.48 / 0.45–0.55 / 0.43–0.68 | 0.46–0.78 / 0.51–0.84 / 0.56–0.84 |
| DRC KLayout sky130A_mr.drc (feol, beol, offgrid), leaf / tiling / column | 3.9–4.5 / 4.1–4.7 / 4.2–4.4 | 3.7–5.9 / 3.1–4.7 / 4.6–5.4 |
| DRC Magic drc(full), leaf / tiling / column | 1.1–1.3 / 1.2–1.3 / 1.1–1.2 | 1.0–1.2 / 1.3–1.8 / 1.3–1.9 |
| LVS (extraction + netgen), leaf / column (96 devices) | 0.47–0.53 / 0.52–0.58 | 0.50–0.52 / 0.59–0.94 |
| column C-only extraction + 2 AC runs (BL cap) | 1.13–1.20 | 1.16–1.93 |
| **total (from generation to the last stage)** | 10.7 / 11.2 / 11.3 | 21.8 / 23.8 |
| **command wall time** | 13.1 / 13.6 / 14.1 | 22.1 / 24.4 |

The three KLayout runs take most of the time. With two workers, the rest runs beside them.

```sh
taskset -c 0,1 python -m fast_strobe.blocks.bitcell.layout --out build/bitcell_layout --jobs 2 --record --png reports/figures/bitcell_layout.png
```

## Tests

`tests/test_5_bitcell_layout.py` has 12 tests: the clean flow at jobs=2, plus a leaf-only build for
each of the two planted faults. They took **20.8 s / 21.2 s / 35.7 s** on two cores, on the loaded host.

```sh
taskset -c 0,1 pytest tests/test_5_bitcell_layout.py -q
```
