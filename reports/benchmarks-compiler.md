# Compiler speed (`fast-strobe build`)

Each build on 2 cores (`taskset -c 6,7`, `FAST_STROBE_JOBS=2`) on this machine, at the same time as a
sign-off run on the other 6 cores, fresh characterization (no cache), session 2:

`/usr/bin/time -v taskset -c 6,7 env FAST_STROBE_JOBS=2 python -m fast_strobe build --rows R --cols C --out DIR`

| stage (s) | 16 × 8 | 64 × 32 | 128 × 64 |
|---|---|---|---|
| layout (make: tile, replica column, join; each block's own DRC ×2, LVS, C extraction) | 9.8 | 28.1 | 63.7 |
| macro DRC (Magic + KLayout) and LVS (hierarchical extraction + netgen) | 7.5 | 23.9 | 63.4 |
| LEF | 0.2 | 1.9 | 13.4 |
| characterization tt | 15.4 | 34.0 | 74.9 |
| characterization ss | 19.8 | 44.0 | 89.5 |
| characterization ff | 17.0 | 41.5 | 74.5 |
| layout picture, datasheet | 1.8 | 2.0 | 1.6 |
| **wall** | **72** | **176** | **381** |
| peak RSS | 0.41 GB | — | 0.73 GB |

All three macros: Magic drc(full) 0, KLayout sky130A_mr.drc (feol, beol, offgrid) 0, netgen "match
uniquely" (hierarchical; fs_sense_amp, fs_trim_bank, the tile, the replica column and the macro compared,
only the kit's device models are black boxes). The characterization sims of one corner run in parallel
(`sim.run_many`); a second build of the same size reads them from `build/cache/` (checksummed).
