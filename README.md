# fast-strobe

A read-timing periphery compiler for SKY130 SRAM blocks: a row of dynamic-bias latch sense amplifiers,
a replica-bitline self-timing column and an offset/replica trim bank, generated at the size a product
team asks for, with SPICE, GDS, LEF, Liberty per corner, behavioural Verilog and a datasheet.

## The two commands

```sh
make        # creates .venv, installs the package, builds the default macro's views into build/
make test   # the short regression (what CI runs: .ci/run calls it)
```

Both need the `chip` machine's tools on PATH (ngspice 45, Magic, netgen, KLayout, Verilator, Icarus)
and sky130A under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` installs what is missing with apt/pip.

Other targets: `make signoff` (every bench, every sign-off corner, full Monte Carlo, strict spec
check, reports under `reports/`), `make review` (rewrites `reports/spec-review.md` from the hand
analysis), `make spec` (strict spec check of `reports/figures.json`).

## Where things are

| path | what |
|---|---|
| `spec/spec.toml` | the specification table: brief's limit, limit in force, written reason, corners, views |
| `fast_strobe/pdk.py` | corner table (3 acceptance + 22 sign-off corners), per-corner model files generated under `build/pdk/`, numbers read from the kit (mismatch law, rule values, MIM density) |
| `fast_strobe/sim.py` | jinja2 decks, ngspice runner (parallel, one thread per process), raw reader, Monte Carlo with fixed seeds; every ngspice failure is a `SimulationError` naming the deck |
| `fast_strobe/devices.py` | operating points of sky130 devices from the models, for the hand analysis |
| `fast_strobe/sizing.py` | hand analysis as code: sizes every block from the limits in force |
| `fast_strobe/review.py` | writes `reports/spec-review.md` (milestone-1 spec review) |
| `fast_strobe/spec.py`, `figures.py` | `python -m fast_strobe spec [FIGURES]`: measured figures (`reports/figures.json`) against the table |
| `tests/` | numbered levels as OpenRAM's: `test_0_*` PDK, `test_1_*` harness and spec, `test_2_*` sizing; `tests/cases/` our own test inputs |

## Status

Milestone 1 (foundation) is in: harness, corners, specification, hand analysis and spec review.
The sense amp, its layout, the bitcell/replica column, the trims and the compiler arrive with their
issues; until then `make` builds only the model files and `build/sizing.json`, and the CI spec check
marks their rows PENDING with the issue that delivers them (`delivered` in `spec/spec.toml`).

## Corners

| name | process | T | VDD |
|---|---|---|---|
| tt | tt | 27 °C | 1.80 V |
| ss | ss | −40 °C | 1.62 V |
| ff | ff | 125 °C | 1.98 V |

Sign-off adds every process (tt ss ff sf fs) at 27 °C/1.8 V, −40 °C/1.62 V, 125 °C/1.98 V,
−40 °C/1.98 V and 125 °C/1.62 V (`python -m fast_strobe pdk` lists them).

## CI time budget (2 cores, `taskset -c 0,1`)

| stage | budget | measured |
|---|---|---|
| set-up (venv, pip) | 3 min | see below |
| unit tests (harness, spec, sizing) | 2 min | see below |
| spec check | 10 s | |

## Packages

numpy, scipy, gdstk, jinja2, pytest, spicelib and matplotlib, all from PyPI as named. ngspice runs
as a subprocess (spicelib's runner forces `ngbehavior=kiltpsa`, which breaks the kit's `.lib`); raw
files are read by our numpy reader, which a test holds bit-equal to spicelib's `RawRead`.
