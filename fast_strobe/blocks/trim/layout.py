"""Trim-bank layout generator (Python -> Magic Tcl): fs_trim_bank drawn to the regular sky130 rules.

The bank (trim_bank.sp.j2) is 32 PMOS varactors: for every enable net one device on Di+ and one on Di-,
of different lengths. Each enable is therefore one poly COLUMN crossing two diffusion rows, its gate
drawn at one length over one row and at the other length over the other row; the column narrows to a
0.15 um connector between the rows, where it is contacted (poly -> li -> met1 pad, the enable's pin).
Two such pair rows, stacked with the Di- rows facing an n+ tap strip (VDD):

    y ^  Di+ row    | ENP_N3 ENP3 ENP_N2 ENP2 ENP_N1 ENP1 ENP_N0 ENP0 columns (pair row A)
      |  Di- row    |
      |  VDD n+ tap
      |  Di- row    | ENN_N3 ENN3 ... ENN0 columns (pair row B)
      |  Di+ row    |
Every diffusion contact is its row's node (li strip + met1 strip); the two Di+ rows meet on a met2 strap
met1 strap left of the diffusion, the two Di- rows on one right of it (pins DIP / DIN on row A's met1
strips). No met2 or above: the tile runs bit lines over the bank.

Planted fault (generator option): `short_rows` draws a met1 bridge from DIP to DIN (LVS must fail).

`python -m fast_strobe.blocks.trim.layout --out build/trim_layout [--png F]`
"""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
import time
from dataclasses import asdict
from pathlib import Path

from ...layout.tile import Canvas, snap, tcl
from . import netlist
from .params import TrimParams, default, ports

CELL = netlist.NAME
LICON = 0.17
GATE_LICON = 0.055     # licon.11
DIFF_END = 0.06        # licon.5c
ENDCAP = 0.13          # poly.8
POLY_SP = 0.21         # poly.2
POLY_W = 0.15
PAD = (0.27, 0.33)     # poly pad over a poly contact (licon.8 / licon.8a)
LI_W = 0.17
LI_ENC1 = 0.08         # li.5
M1_PAD = (0.29, 0.32)
M1_STRIP = 0.29
STRAP_W = 0.29       # met1 straps joining the rows of one node
STRAP_OUT = 0.16     # strap to the diffusion edge (met1.2 0.14 to the other rows' strips)
ROWS_GAP = 0.50      # between the two pair rows: endcaps 0.13 + poly.2 0.21 (diffusions of the same node)
TAP_H = 0.29
ROW_TAP = 0.40         # diffusion row to an n+ tap strip
NW_ENC = 0.18          # nwell.5a over pdiff / tap


def _left(x: float, L: float) -> float:
    """Left edge of a gate of length L centred (to the grid) on x: both edges on the 5 nm grid."""
    return snap(x - math.floor(L / 2 / 0.005 + 1e-9) * 0.005)


def columns(p: TrimParams, side: str) -> list[tuple[str, float, float]]:
    """(enable net, gate length over the Di<side> row, gate length over the other row), MSB first."""
    out = []
    for i in reversed(range(p.bits)):
        if i == p.fault_dead_bit:
            continue
        out += [(f"EN{side}_N{i}", p.l_big(i), p.l_u), (f"EN{side}{i}", p.l_u, p.l_big(i))]
    return out


def pair_row(p: TrimParams, side: str, near: str, far: str) -> tuple[Canvas, float, float]:
    """Pair row of side `side`'s enables: diffusion of node `near` on y [0, W] (gates at the 'other' length
    when near is not Di<side>), of node `far` on top. Returns (canvas, width, height)."""
    cv = Canvas()
    W = p.w_u
    cols = columns(p, side)
    # gate lengths: bottom (near) row and top (far) row
    own = f"DI{side}"
    lb = [lo if near == own else lx for _, lo, lx in cols]
    lt = [lo if far == own else lx for _, lo, lx in cols]
    # column centres: contacted gaps on both rows; narrow connectors and staggered pads in the middle
    xs = [snap(DIFF_END + LICON + GATE_LICON + max(lb[0], lt[0]) / 2 + 0.005)]
    for k in range(1, len(cols)):
        gap = max((lb[k - 1] + lb[k]) / 2, (lt[k - 1] + lt[k]) / 2) + LICON + 2 * GATE_LICON
        xs.append(snap(xs[-1] + gap + 0.01))     # + 2 grid steps: room to put every contact on the grid
    width = snap(xs[-1] + max(lb[-1], lt[-1]) / 2 + GATE_LICON + LICON + DIFF_END)
    y_pad1 = snap(W + ENDCAP + POLY_SP + PAD[1] / 2)
    y_pad2 = snap(y_pad1 + PAD[1] + POLY_SP)
    y_top = snap(y_pad2 + PAD[1] / 2 + POLY_SP + ENDCAP)        # far row's bottom edge
    height = snap(y_top + W)
    for y0, ls, net in ((0.0, lb, near), (y_top, lt, far)):
        cv.r("pdiff", 0, y0, width, y0 + W)
        # contacts in every gap and at both ends
        edges = [(_left(xs[k], ls[k]), snap(_left(xs[k], ls[k]) + ls[k])) for k in range(len(cols))]
        cxs = [snap(edges[0][0] - GATE_LICON - LICON / 2 - 0.0025)]
        cxs += [snap((edges[k][1] + edges[k + 1][0]) / 2 - 0.0025) for k in range(len(cols) - 1)]
        cxs.append(snap(edges[-1][1] + GATE_LICON + LICON / 2 + 0.0025))
        cxs = [c + (0.005 if round(c / 0.005) % 1 else 0) for c in cxs]
        yc = y0 + W / 2
        for x in cxs:
            cv.sq("pdiffc", x, yc, LICON)
            cv.sq("viali", x, yc, LICON)
        cv.r("locali", cxs[0] - LICON / 2 - LI_ENC1, yc - LI_W / 2, cxs[-1] + LICON / 2 + LI_ENC1, yc + LI_W / 2)
        cv.r("metal1", cxs[0] - 0.115, yc - M1_STRIP / 2, cxs[-1] + 0.115, yc + M1_STRIP / 2)
    for k, (en, _, _) in enumerate(cols):
        x = xs[k]
        cv.r("poly", _left(x, lb[k]), -ENDCAP, _left(x, lb[k]) + lb[k], W + ENDCAP)                 # near-row gate
        cv.r("poly", _left(x, lt[k]), y_top - ENDCAP, _left(x, lt[k]) + lt[k], height + ENDCAP)     # far-row gate
        cv.r("poly", _left(x, POLY_W), W, _left(x, POLY_W) + POLY_W, y_top)                          # connector
        yp = y_pad1 if k % 2 == 0 else y_pad2
        cv.r("poly", x - PAD[0] / 2, yp - PAD[1] / 2, x + PAD[0] / 2, yp + PAD[1] / 2)
        cv.sq("polycont", x, yp, LICON)
        cv.r("locali", x - LI_W / 2, yp - LICON / 2 - LI_ENC1, x + LI_W / 2, yp + LICON / 2 + LI_ENC1)
        cv.sq("viali", x, yp, LICON)
        cv.r("metal1", x - M1_PAD[0] / 2, yp - M1_PAD[1] / 2, x + M1_PAD[0] / 2, yp + M1_PAD[1] / 2)
        cv.label(en, "metal1", x, yp)
    return cv, width, height


def bank(p: TrimParams | None = None, short_rows: bool = False) -> Canvas:
    p = p or default()
    a, wa, ha = pair_row(p, "P", "DIN", "DIP")      # pair row A (ENP*): Di- at the bottom, Di+ on top
    b, wb, hb = pair_row(p, "N", "DIN", "DIP")      # pair row B (ENN*): the same order
    width = max(wa, wb)
    W = p.w_u
    cv = Canvas()
    pitch = ha + 2 * ROW_TAP + TAP_H                # A, then a tap strip, then B: the two nodes see the same
    yb = pitch                                      # surroundings (each has one row above and one below a tap)
    cv.place(a, 0, 0)
    cv.place(b, 0, yb)
    rows = {"DIN": [W / 2, yb + W / 2], "DIP": [ha - W / 2, yb + hb - W / 2]}
    x1, x2 = width + STRAP_OUT, width + STRAP_OUT + STRAP_W
    xs = {"DIN": (x1, x2), "DIP": (width - x2, width - x1)}     # Di- strap right, Di+ strap left (mirror)
    for net, ys in rows.items():
        l, r = xs[net]
        cv.r("metal1", l, ys[0] - M1_STRIP / 2, r, ys[1] + M1_STRIP / 2)
        for y in ys:
            if net == "DIN":
                cv.r("metal1", width - 0.3, y - M1_STRIP / 2, r, y + M1_STRIP / 2)
            else:
                cv.r("metal1", l, y - M1_STRIP / 2, 0.3, y + M1_STRIP / 2)
        # pins on row A's strips (full width: the tile lands the sense amp's wires on them)
        cv.label(net, "metal1", width / 2, ys[0])
    # n+ tap strips (VDD): below A and above B with met1 (the tile's VDD lands on the bottom one), and
    # between A and B on li only (both straps cross its level on met1); the n-well joins them
    y_t = {"bot": -ROW_TAP - TAP_H / 2, "mid": ha + ROW_TAP + TAP_H / 2, "top": yb + hb + ROW_TAP + TAP_H / 2}
    txs = [0.3 + 0.5 * i for i in range(int((width - 0.6) / 0.5) + 1)]
    for k, yt in y_t.items():
        cv.r("nsubdiff", 0, yt - TAP_H / 2, width, yt + TAP_H / 2)
        for x in txs:
            cv.sq("nsubdiffcont", x, yt, LICON)
            if k != "mid":
                cv.sq("viali", x, yt, LICON)
        cv.r("locali", txs[0] - 0.165, yt - LI_W / 2, txs[-1] + 0.165, yt + LI_W / 2)
        if k != "mid":
            cv.r("metal1", txs[0] - 0.115, yt - 0.145, txs[-1] + 0.115, yt + 0.145)
    cv.label("VDD", "metal1", width / 2, y_t["bot"])
    if short_rows:   # planted fault: a met1 bridge from the Di+ strap to the Di- strap over the li-only tap
        cv.r("metal1", xs["DIP"][0], y_t["mid"] - 0.1, xs["DIN"][1], y_t["mid"] + 0.1)
    cv.r("nwell", -NW_ENC, y_t["bot"] - TAP_H / 2 - NW_ENC, width + NW_ENC, y_t["top"] + TAP_H / 2 + NW_ENC)
    return cv


def build(out: Path, p: TrimParams | None = None, short_rows: bool = False, jobs: int | None = None,
          cap: bool = True) -> dict:
    """Generate and sign off: Magic drc(full), KLayout sky130A_mr.drc (feol/beol/offgrid), netgen LVS
    against the trim-bank subckt, C-only extraction (drain-node capacitance). Writes out/summary.json."""
    from concurrent.futures import ThreadPoolExecutor

    from ...layout import drc, extract, lvs, magic
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    p = p or default()
    jobs = jobs or int(os.environ.get("FAST_STROBE_JOBS", "2") or 2)
    t0 = time.perf_counter()
    cv = bank(p, short_rows)
    gds = out / f"{CELL}.gds"
    magic.run(tcl(cv, CELL, ports(p.bits), gds=gds.name), out, "generate")
    sch = out / "schematic.spice"
    sch.write_text(netlist.subckt(p))
    t_gen = time.perf_counter() - t0

    def do_lvs():
        return lvs.run(extract.extract(out, CELL, "lvs"), sch, CELL, out / "lvs")

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        f_kl = ex.submit(drc.klayout_drc, gds)
        f_mg = ex.submit(drc.magic_drc, out, CELL)
        f_lv = ex.submit(do_lvs)
        f_c = ex.submit(extract.extract, out, CELL, "c") if cap else None
        kl, mg, lv = f_kl.result(), f_mg.result(), f_lv.result()
        c_sp = f_c.result() if f_c else None
    x1, y1, x2, y2 = cv.bbox()
    s = {"params": asdict(p), "short_rows": short_rows, "gds": str(gds), "size_um": [round(x2 - x1, 3), round(y2 - y1, 3)],
         "drc_magic": mg.count, "drc_magic_rules": mg.by_rule, "drc_klayout": kl.count, "drc_klayout_rules": kl.by_rule,
         "lvs": lv.verdict, "lvs_reasons": lv.reasons, "lvs_report": str(lv.report),
         "c_spice": str(c_sp) if c_sp else None, "seconds": {"generate": round(t_gen, 2),
                                                             "total": round(time.perf_counter() - t0, 2)}}
    if c_sp:
        gnd, pairs = extract.cap_totals(c_sp)
        # wiring + junction capacitance on each drain node: to ground and to every other net
        s["cap_fF"] = {n: round((gnd.get(n, 0) + sum(v for k, v in pairs.items() if n in k)) * 1e15, 3)
                       for n in ("DIP", "DIN")}
    s["clean"] = mg.count == 0 and kl.count == 0 and lv.verdict == "PASS"
    (out / "summary.json").write_text(json.dumps(s, indent=1, default=str))
    return s


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Generate the trim-bank layout and sign it off.")
    ap.add_argument("--out", default="build/trim_layout")
    ap.add_argument("--short-rows", action="store_true", help="planted fault: DIP-DIN bridge")
    ap.add_argument("--png")
    a = ap.parse_args(argv)
    s = build(Path(a.out), short_rows=a.short_rows)
    print(f"{CELL}: {s['size_um'][0]} x {s['size_um'][1]} um | DRC magic {s['drc_magic']} {s['drc_magic_rules'] or ''}"
          f" | klayout {s['drc_klayout']} {s['drc_klayout_rules'] or ''} | LVS {s['lvs']} {'; '.join(s['lvs_reasons'])}"
          f" | C {s.get('cap_fF')} | {s['seconds']}")
    if a.png:
        from ...layout import render
        render.png(Path(s["gds"]), Path(a.png), 1200, 700)
    return 0 if s["clean"] else 1


if __name__ == "__main__":
    sys.exit(main())
