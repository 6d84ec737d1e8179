"""Bitcell benches: hold/read static noise margin (butterfly curves), write margin (WL-sweep write trip
point), read current, bitline capacitance per cell; nominal and Monte Carlo (local mismatch, fixed seed
per sample) at the acceptance corners. `python -m fast_strobe.blocks.bitcell.margins [--full] [--plot]`.

Definitions
- SNM (hold: WL=0; read: WL=VDD, BL=BLB=VDD): the cell is opened (each inverter's input brought out)
  and both inverters' transfer curves are swept with one source; in the (Q, QB) plane the two curves form
  the butterfly. Each lobe's SNM is the side of the largest square between the curves (Seevinck: axes
  rotated 45°, side = largest vertical distance between the curves in the lobe / √2). SNM = smaller lobe;
  0 if the curves cross only once (the cell is monostable: it has lost its data).
- Write margin: Q holds 1, BL = 0, BLB = VDD, WL ramped slowly from 0 (quasi-static); the trip point is
  the WL voltage at which Q = QB. Write margin = VDD − trip voltage, the worse of writing either side.
  Negative: the cell cannot be written with WL = VDD (it needs a boosted word line). If it does not flip
  even at WL = 2·VDD the margin is recorded as −VDD (a bound) and flagged.
- Read current: Q = 1, QB = 0, WL = VDD, BLB held at VDD: the current the cell sinks from BLB.
- Bitline capacitance: small-signal C (AC, 1 MHz) seen at BL of one cell with WL = 0, from its devices
  only (PG drain junction with ad/pd for half a shared contacted drain, overlaps): no wiring.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field

import numpy as np

from ... import figures, pdk, sim
from . import netlist
from .params import BitcellParams, default

BLOCK = "bitcell"
CORNERS = ("tt", "ss", "ff")
SEED = 5005
N_SHORT, N_FULL = 5, 40
DC_STEP = 0.002     # V, butterfly sweep step
T_RAMP_NS = 500     # WL ramp 0 -> 2 VDD: ~7 mV/ns at 1.8 V (quasi-static; checked against 1000 ns)
SIG_V = 1e-4       # V: curve distances below this count as touching
WL_MAX_X = 2.0      # WL ramp end, in VDD


header = sim.header  # one deck header for every bench


def snm_deck(corner: str, p: BitcellParams | None = None, mismatch: bool = False, seed: int | None = None) -> str:
    return sim.render("blocks/bitcell/benches/snm.sp.j2", header=header(corner, mismatch, seed),
                      dut=netlist.subckt_open(p), name=netlist.NAME_OPEN, vdd=pdk.corner(corner).vdd, step=DC_STEP)


def write_deck(corner: str, p: BitcellParams | None = None, mismatch: bool = False, seed: int | None = None,
               wl_on: bool = True, t_ramp_ns: float = T_RAMP_NS) -> str:
    v = pdk.corner(corner).vdd
    return sim.render("blocks/bitcell/benches/write.sp.j2", header=header(corner, mismatch, seed),
                      dut=netlist.subckt(p), name=netlist.NAME, vdd=v, vdd_wl_read=v if wl_on else 0,
                      wl_max=round(WL_MAX_X * v, 4) if wl_on else 0, t_ramp=t_ramp_ns)


def blcap_deck(corner: str, p: BitcellParams | None = None, q: bool = True, f: float = 1e6) -> str:
    return sim.render("blocks/bitcell/benches/blcap.sp.j2", header=header(corner), dut=netlist.subckt(p),
                      name=netlist.NAME, vdd=pdk.corner(corner).vdd, q=q, f=f)


# ---------------- butterfly / SNM ----------------

def lobes(g: np.ndarray, q: np.ndarray, qb: np.ndarray) -> tuple[float, float]:
    """Largest-square side (V) of each butterfly lobe (left: Q = 0, right: Q = 1). Curve A: QB = fR(g) at Q = g; curve B: Q = fL(g)
    at QB = g. Rotated by 45°: u = (x − y)/√2, v = (x + y)/√2; both curves are single-valued in u
    (monotonic inverters). Lobes are the runs of one sign of the distance either side of the metastable
    crossing; (0, 0) if there is none (monostable)."""
    s2 = math.sqrt(2.0)
    ua, va = (g - qb) / s2, (g + qb) / s2
    ub, vb = (q - g) / s2, (q + g) / s2
    ia, ib = np.argsort(ua), np.argsort(ub)
    ua, va, ub, vb = ua[ia], va[ia], ub[ib], vb[ib]
    lo, hi = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    u = np.linspace(lo, hi, 4001)
    d = np.interp(u, ua, va) - np.interp(u, ub, vb)
    sig = np.abs(d) > SIG_V          # ignore the curves' touching tails
    d = d[sig]
    if d.size == 0:
        return 0.0, 0.0
    # runs of one sign; the left (data 0) lobe lies above in v (d > 0), the right lobe below: a + run
    # followed by a - run meet at the metastable crossing. No such pair: monostable, SNM 0.
    edges = np.nonzero(np.diff(np.sign(d)))[0] + 1
    runs = np.split(d, edges)
    best = (0.0, 0.0)
    for a, b in zip(runs, runs[1:]):
        if a[0] > 0 and b[0] < 0:
            cand = (a.max() / s2, -b.min() / s2)
            if min(cand) > min(best):
                best = cand
    return float(best[0]), float(best[1])


@dataclass
class Sample:
    hold: float                # V (min of the two lobes)
    read: float
    hold_lobes: tuple
    read_lobes: tuple
    iread: float               # A (write bench, closed cell)
    iread_open: float          # A (snm bench, ideal '1' on the PD gate)
    write_margin: float        # V (worse side)
    trips: tuple               # WL trip voltages of both writes (nan: no flip)
    read_upset: bool
    curves: dict = field(default_factory=dict, repr=False)


def _snm_of(res: sim.Result) -> tuple[tuple, tuple, dict]:
    curves = {}
    out = []
    for k, plot in (("hold", 0), ("read", 1)):
        w = res.waves("v(g)", "v(xc.q)", "v(xc.qb)", plot=plot)
        g, q, qb = w["v(g)"], w["v(xc.q)"], w["v(xc.qb)"]
        curves[k] = (g, q, qb)
        out.append(lobes(g, q, qb))
    return out[0], out[1], curves


def _write_of(res: sim.Result, vdd: float) -> tuple[float, tuple, bool, float]:
    m = res.measures
    trips = (m.get("vwl_w1", math.nan), m.get("vwl_w2", math.nan))
    t_ramp0 = 40e-9
    # a flip during the read phase is a read upset, not a write
    upset = m["q_read"] < m["qb_read"] or (not math.isnan(m.get("t_w1", math.nan)) and m["t_w1"] < t_ramp0)
    if any(math.isnan(t) for t in trips):
        wm = -vdd
    else:
        wm = vdd - max(trips)
    return wm, trips, upset, -m["iread"]


_WRITE_OPT = ("t_w1", "vwl_w1", "t_w2", "vwl_w2")


def measure(corner: str, p: BitcellParams | None = None, n: int = 0, seed: int = SEED,
            group: str | None = None, t_ramp_ns: float = T_RAMP_NS) -> list[Sample]:
    """n = 0: one nominal sample (no mismatch). n > 0: n Monte Carlo samples, sample i seeded
    sim.mc_seed(seed, i) in both decks (the same draws: same devices in the same order)."""
    vdd = pdk.corner(corner).vdd
    group = group or f"bitcell_{corner}_{'nom' if n == 0 else f'mc{n}'}"
    specs = [(None, False)] if n == 0 else [(sim.mc_seed(seed, i), True) for i in range(n)]
    decks = []
    for i, (s, mm) in enumerate(specs):
        decks.append((f"s{i:03d}_snm", snm_deck(corner, p, mm, s)))
        decks.append((f"s{i:03d}_wr", write_deck(corner, p, mm, s, t_ramp_ns=t_ramp_ns)))
    res = sim.run_many(decks, group, expect=(), optional=_WRITE_OPT)
    out = []
    for i in range(len(specs)):
        rs, rw = res[2 * i], res[2 * i + 1]
        hl, rl, curves = _snm_of(rs)
        wm, trips, upset, iread = _write_of(rw, vdd)
        out.append(Sample(min(hl), min(rl), hl, rl, iread, rs["iread_open"], wm, trips, upset, curves))
    return out


def write_wl_off(corner: str, p: BitcellParams | None = None) -> dict:
    """Same write bench with the word line held at 0: Q must keep its 1 through both write attempts."""
    r = sim.run(write_deck(corner, p, wl_on=False), f"bitcell_{corner}_wloff", optional=_WRITE_OPT)
    return dict(r.measures)


def bl_cap(corner: str, p: BitcellParams | None = None) -> dict:
    """Per-cell BL capacitance (F) with the BL side storing 1 and storing 0."""
    res = sim.run_many([(f"q{int(q)}", blcap_deck(corner, p, q)) for q in (True, False)],
                       f"bitcell_{corner}_blcap", expect=("cbl", "qop"))
    vdd = pdk.corner(corner).vdd
    if not (res[0]["qop"] > 0.9 * vdd and res[1]["qop"] < 0.1 * vdd):
        raise sim.SimulationError(f"bitcell_{corner}_blcap", f"cell did not hold the set states: Q = "
                                  f"{res[0]['qop']:.3f} / {res[1]['qop']:.3f} V")
    return {"q1": res[0]["cbl"], "q0": res[1]["cbl"], "qop": (res[0]["qop"], res[1]["qop"])}


# ---------------- recording and plotting ----------------

def record(figure: str, corner: str, value: float, unit: str, samples: int, command: str,
           condition: str = "", path=None, **extra) -> dict:
    return figures.record(figure, BLOCK, corner, "schematic", value, unit, samples, command, condition,
                          path=path, **extra)


def _stats(vals: list[float]) -> tuple[float, float, float]:
    a = np.asarray(vals, float)
    return float(a.min()), float(a.mean()), float(a.std(ddof=1)) if len(a) > 1 else 0.0


def record_corner(corner: str, nom: Sample, mc: list[Sample], cap: dict, command: str,
                  condition: str = "", path=None) -> None:
    n = len(mc)
    rec = lambda *a, **k: record(*a, path=path, **k)  # noqa: E731
    for fig, attr in (("hold_snm", "hold"), ("read_snm", "read"), ("write_margin", "write_margin")):
        vals = [getattr(s, attr) * 1e3 for s in mc]
        mn, mean, sd = _stats(vals)
        extra = {}
        if fig == "write_margin":
            extra["unwritable_samples"] = sum(any(math.isnan(t) for t in s.trips) for s in mc)
            extra["negative_samples"] = sum(s.write_margin < 0 for s in mc)
        rec(fig, corner, mn, "mV", n, command, condition, nominal=round(getattr(nom, attr) * 1e3, 2), **extra)
        rec(f"{fig}_mean", corner, mean, "mV", n, command, condition)
        rec(f"{fig}_sigma", corner, sd, "mV", n, command, condition)
    ir = [s.iread * 1e6 for s in mc]
    rec("cell_read_current", corner, nom.iread * 1e6, "uA", 1, command, condition, mc_min=round(min(ir), 3),
          mc_max=round(max(ir), 3), mc_samples=n)
    rec("cell_bl_cap_devices", corner, max(cap["q1"], cap["q0"]) * 1e15, "fF", 1, command, condition,
        q1_fF=round(cap["q1"] * 1e15, 4), q0_fF=round(cap["q0"] * 1e15, 4))


def plot_butterfly(data: dict, path, title: str = "") -> None:
    """data: corner -> (nominal Sample, MC samples). Hold and read butterflies, nominal bold."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(2, len(data), figsize=(4.2 * len(data), 8.4), squeeze=False)
    for j, (corner, (nom, mc)) in enumerate(data.items()):
        for i, mode in enumerate(("hold", "read")):
            ax = axes[i][j]
            for s, kw in [(x, dict(color="0.7", lw=0.5)) for x in mc] + [(nom, dict(color="C0", lw=1.6))]:
                g, q, qb = s.curves[mode]
                ax.plot(g, qb, **kw)
                ax.plot(q, g, **({**kw, "color": "C3"} if s is nom else kw))
            snm = [getattr(x, mode) * 1e3 for x in mc]
            ax.set_title(f"{corner} {mode}: SNM nom {getattr(nom, mode) * 1e3:.0f} mV, "
                         f"MC min {min(snm):.0f} mV (n={len(mc)})", fontsize=9)
            ax.set_xlabel("Q (V)")
            ax.set_ylabel("QB (V)")
            ax.set_aspect("equal")
            ax.grid(alpha=0.3)
    fig.suptitle(f"bitcell butterflies (Q-QB), schematic, nominal in colour, MC grey{': ' + title if title else ''}",
                 fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m fast_strobe.blocks.bitcell.margins")
    ap.add_argument("--full", action="store_true", help=f"{N_FULL} Monte Carlo samples (default {N_SHORT})")
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--seed", type=int, default=SEED)
    ap.add_argument("--plot", default=str(pdk.REPO / "reports" / "figures" / "bitcell_butterfly.png"))
    ap.add_argument("--no-record", action="store_true")
    ap.add_argument("--set", action="append", default=[], metavar="PARAM=UM",
                    help="evaluate a sizing proposal (e.g. l_pu=0.8); recorded under condition 'proposal ...'")
    a = ap.parse_args(argv)
    n = N_FULL if a.full else N_SHORT
    over = {k: float(v) for k, v in (x.split("=", 1) for x in a.set)}
    condition = ("proposal " + " ".join(f"{k}={v:g}" for k, v in over.items())) if over else ""
    command = (f"python -m fast_strobe.blocks.bitcell.margins{' --full' if a.full else ''} --seed {a.seed}"
               + "".join(f" --set {x}" for x in a.set))
    p = default().with_(**over)
    print(f"bitcell {p}")
    data = {}
    for corner in a.corners.split(","):
        nom = measure(corner, p)[0]
        mc = measure(corner, p, n=n, seed=a.seed)
        cap = bl_cap(corner, p)
        data[corner] = (nom, mc)
        print(f"{corner}: nominal hold {nom.hold * 1e3:.1f} read {nom.read * 1e3:.1f} mV (lobes "
              f"{nom.read_lobes[0] * 1e3:.1f}/{nom.read_lobes[1] * 1e3:.1f}), write margin "
              f"{nom.write_margin * 1e3:.1f} mV (trips {nom.trips[0]:.3f}/{nom.trips[1]:.3f} V), "
              f"Iread {nom.iread * 1e6:.2f} uA, C_BL {cap['q1'] * 1e15:.3f}/{cap['q0'] * 1e15:.3f} fF")
        for fig, attr in (("hold", "hold"), ("read", "read"), ("write", "write_margin")):
            mn, mean, sd = _stats([getattr(s, attr) * 1e3 for s in mc])
            print(f"   MC n={n} {fig:<5}: min {mn:.1f} mean {mean:.1f} sigma {sd:.1f} mV")
        ir = [s.iread * 1e6 for s in mc]
        print(f"   MC Iread {min(ir):.2f}..{max(ir):.2f} uA; read upsets {sum(s.read_upset for s in mc)}")
        if not a.no_record:
            record_corner(corner, nom, mc, cap, command, condition)
    if a.plot:
        from pathlib import Path
        Path(a.plot).parent.mkdir(parents=True, exist_ok=True)
        plot_butterfly(data, a.plot, condition)
        print(f"wrote {a.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
