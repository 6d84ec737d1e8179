# Offset benches: speed

Machine: shared 8-core `chip` host (other helpers' jobs running, load average 4–6), runs pinned to
two cores. Schematic as in the working tree on 2026-12-16 (fs_sense_amp from `params.default()`).
Both benches use `.tran 50p` with `.option reltol=1e-5 vntol=1e-8` (the default reltol moved Vos by
0.2–0.3 mV with the time step).

## SAR vs slow ramp at the same resolution and range (one tt mismatch sample)

Both resolve 0.1 mV over ±51.2 mV and give Vos,R and Vos,F.

| bench | clock cycles simulated | wall time | Vos,R / Vos,F |
|---|---|---|---|
| SRSAR (`rtl/sar_vos.v` in d_cosim, 10 bits × 2 directions × prime+trial) | 41 | 5.4 s | −0.350 / −0.250 mV |
| ramp up then down at 0.1 mV per cycle over ±51.2 mV | 2051 | 146.0 s | −0.350 / −0.250 mV |
| ratio ramp / SAR | 50.0 | 26.9 | |

The wall-time ratio is below the cycle ratio: each SAR run carries a fixed cost (ngspice start, model
load, the Verilator .so) and, presumably, its full-scale input steps every cycle cost more time steps
than the ramp's smooth motion (not separately measured).

```sh
FAST_STROBE_JOBS=2 taskset -c 0,1 python -m fast_strobe.blocks.sense_amp.offset speed --corner tt
```

## Full Monte Carlo: 40 samples × 3 corners on 2 cores

| run | wall time |
|---|---|
| 40 samples at tt, ss, ff (120 SAR transients, ~3.5 s each per core) | 430.5 s = 7.2 min |

```sh
FAST_STROBE_JOBS=2 taskset -c 0,1 python -m fast_strobe.blocks.sense_amp.offset mc -n 40 --corners tt,ss,ff
```

(ss was simulated in full but yields no offset: the present schematic makes no decision at
ss/−40 °C/1.62 V, see the helper report; the time includes those 40 transients.)
The CI form (`mc --short`, 6 samples, one corner) takes ~10 s with 3 jobs.
