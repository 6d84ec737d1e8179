# Sense-amp layout flow: speed (issue 4)

Machine: shared 8-core `chip` host (Intel Xeon; other jobs running, load average 2.2–3.1 during
these runs), every run pinned to two cores with `taskset -c 0,1`. Tools: Magic 8.3.629, netgen
1.5.321, KLayout 0.30.8, ngspice 45. Cell `fs_sense_amp` from `params.default()` at the sizing of
8c17c7b (input pair W/L 4.78/1.53 as 4 fingers of 1.195 per device; M6/M7 pfet_01v8_lvt W/L 2.0/1.0,
drawn rotated as 2 fingers of 1.0 with their lvt dummies XDP3/XDP4 folded at the column ends;
CTAIL 4 × 14.63 um, CP 4.02 × 4.02 um each), **5.46 × 43.38 um** (width budget 7.4 um,
ratio 0.738), 47 extracted devices (30 after netgen's parallel merge).

## Generate + both DRCs + LVS + layout checks + C and R+C extraction

`build_all` runs the sign-off stages after generation in a thread pool (`--jobs`); each stage is its
own Magic / KLayout / netgen process. Three runs each, wall time of the whole command (Python start
included) and the per-stage times reported by the flow (each stage's own wall time, so with
`--jobs 2` they overlap).

| stage | jobs=1 (3 runs) | jobs=2 (3 runs) |
|---|---|---|
| generate (Python geometry + Magic paint, .mag + GDS) | 0.35 / 0.36 / 0.39 s | 0.41 / 0.40 / 0.41 s |
| DRC, KLayout sky130A_mr.drc (feol, beol, offgrid) | 2.30 / 2.35 / 2.42 s | 2.99 / 3.00 / 3.00 s |
| DRC, Magic drc(full) | 0.74 / 0.82 / 0.87 s | 0.88 / 0.89 / 0.89 s |
| LVS (Magic extraction + netgen) | 0.34 / 0.36 / 0.37 s | 0.45 / 0.39 / 0.39 s |
| layout checks (gdstk: guard ring, dummies, centroid) | 0.02 / 0.02 / 0.02 s | 0.02 / 0.02 / 0.02 s |
| extraction: C-only, then R+C (+ ground-C correction) | 0.69 / 0.75 / 0.75 s | 0.88 / 0.83 / 0.83 s |
| **sign-off total (from generate to the last stage)** | 4.46 / 4.68 / 4.82 s | 3.42 / 3.41 / 3.42 s |
| **command wall time** | 4.63 / 4.86 / 5.01 s | 3.62 / 3.61 / 3.64 s |

The KLayout deck dominates; with two workers everything else runs beside it, so the total is the
KLayout time plus generation.

```sh
taskset -c 0,1 python -m fast_strobe.blocks.sense_amp.layout --out build/sense_amp --jobs 2 --no-sim
```

## With the extracted-netlist sanity transients

The full command (default: also the 4-cycle 100 MHz transient with ±20 mV input at tt on the
schematic, the C-only and the R+C netlists; 47 devices, 120 C in the C-only netlist, 935 C and
2349 R in the R+C one) took **21.3 s** wall on two cores (18.1 s in an earlier run): sign-off 3.4 s,
transients 0.6 s (schematic), 0.9 s (C-only), 14.4 s (R+C). All three decide correctly every cycle;
CLK-to-Q (CLK 50 % to Q 50 %, cycles 2–4) is 1.78 / 1.87 / 1.78 ns on the schematic, 3.30 / 3.53 /
3.30 ns C-only and 3.32 / 3.56 / 3.32 ns R+C. The extracted slow-down is wiring capacitance: OUTP/OUTN
carry ~8.4 fF each (ground + coupling) and DIP/DIN ~11.5 fF each besides the MIM; in the schematic
+8 fF on OUTP/OUTN alone adds ~0.8 ns and +16 fF on DIP/DIN ~0.76 ns (CLKB's ~16 fF changes little).

```sh
taskset -c 0,1 python -m fast_strobe.blocks.sense_amp.layout --out build/sense_amp --jobs 2 --record --png reports/figures/sa_layout.png
```

## Tests

`tests/test_4_sa_layout.py` (19 tests: clean cell through every stage, the six planted faults each
built and signed off, parser and check unit tests): **37.0 s** on two cores (35.0 s in an earlier run).

```sh
taskset -c 0,1 pytest tests/test_4_sa_layout.py -q
```
