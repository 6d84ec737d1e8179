"""Trim-bank layout generator (Python -> Magic Tcl): fs_trim_bank drawn to the regular sky130 rules.

Two rows of PMOS varactors in one n-well, Di+ row on top, Di- row mirrored below, an n+ tap strip (VDD)
between them. A row is one p+ diffusion with 2**bits - 1 gate fingers at contacted pitch; every
diffusion contact is the drain node (li strip + met1 strip, pin DIP / DIN), so each finger is a
varactor with source = drain = Di. Fingers are grouped by bit, MSB first (8, 4, 2, 1 at 4 bits): a
group's fingers are tied by a poly bar beyond the diffusion and contacted once (poly -> li -> met1 pad,
pin ENP_N<i> / ENN_N<i>). Identical fingers make the binary weights (matching by construction).

    y  ^   ENP_N3   ENP_N2  ENP_N1 ENP_N0      met1 pads on the poly bars
       |   ||||||||  ||||   ||     |           fingers over the Di+ diffusion (met1 strip DIP)
       |   ==========  VDD n+ tap  =========   (met1 strip VDD)
       |   ||||||||  ||||   ||     |           fingers over the Di- diffusion (met1 strip DIN)
       |   ENN_N3   ENN_N2  ENN_N1 ENN_N0

Planted fault (generator option): `short_rows` draws a met1 bridge from DIP to DIN (LVS must fail).

`python -m fast_strobe.blocks.trim.layout --out build/trim_layout [--png F]`
"""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from dataclasses import asdict
from pathlib import Path

from ...layout.tile import Canvas, tcl
from . import netlist
from .params import TrimParams, default

CELL = netlist.NAME
LICON = 0.17
GATE_LICON = 0.055     # licon.11
DIFF_END = 0.06        # licon.5c
ENDCAP = 0.13          # poly.8
BAR_GAP = 0.08         # poly bar beyond the endcap: poly.4 (0.075) to the diffusion
POLY_W = 0.15
PC_ENC = 0.05          # licon.8
PC_ENC1 = 0.08         # licon.8a
LI_W = 0.17
LI_ENC1 = 0.08         # li.5
M1_PAD = (0.29, 0.32)
TAP_H = 0.29
ROW_TAP = 0.40         # pdiff row to the n+ tap strip (difftap.3 0.27 and the implants' 0.125 each)
NW_ENC = 0.18          # nwell.5a over pdiff / tap


def ports(p: TrimParams) -> list[str]:
    return (["VDD", "DIP", "DIN"] + [f"ENP_N{i}" for i in range(p.bits)] + [f"ENN_N{i}" for i in range(p.bits)])


def _row(p: TrimParams, side: str) -> tuple[Canvas, float]:
    """One varactor row, diffusion on y [0, w_u], bars and pads above it. Returns (canvas, width)."""
    cv = Canvas()
    pitch = LICON + 2 * GATE_LICON + p.l_u
    n = 2 ** p.bits - 1
    x0 = DIFF_END + LICON / 2                       # first contact centre
    xs = [x0 + k * pitch for k in range(n + 1)]     # contact centres
    width = xs[-1] + LICON / 2 + DIFF_END
    w = p.w_u
    cv.r("pdiff", 0, 0, width, w)
    for x in xs:
        cv.sq("pdiffc", x, w / 2, LICON)
    cv.r("locali", xs[0] - LICON / 2 - LI_ENC1, w / 2 - LI_W / 2, xs[-1] + LICON / 2 + LI_ENC1, w / 2 + LI_W / 2)
    for x in xs[:: max(1, len(xs) // 4)] + [xs[-1]]:
        cv.sq("viali", x, w / 2, LICON)
    cv.r("metal1", xs[0] - 0.115, w / 2 - 0.145, xs[-1] + 0.115, w / 2 + 0.145)
    cv.label(f"DI{side}", "metal1", xs[len(xs) // 2], w / 2)
    bar_lo = w + ENDCAP + BAR_GAP
    bar_hi = bar_lo + POLY_W
    k = 0
    for b in reversed(range(p.bits)):              # MSB first
        g = [xs[k + j] + LICON / 2 + GATE_LICON for j in range(2 ** b)]   # finger left edges
        k += 2 ** b
        if b == p.fault_dead_bit:
            continue
        for gx in g:
            cv.r("poly", gx, -ENDCAP, gx + p.l_u, bar_hi)
        cv.r("poly", g[0], bar_lo, g[-1] + p.l_u, bar_hi)
        cx = 0.5 * (g[0] + g[-1] + p.l_u)
        yc = bar_hi + LICON / 2 + PC_ENC
        cv.r("poly", cx - LICON / 2 - PC_ENC, yc - LICON / 2 - PC_ENC1, cx + LICON / 2 + PC_ENC, yc + LICON / 2 + PC_ENC1)
        cv.sq("polycont", cx, yc, LICON)
        cv.r("locali", cx - LI_W / 2, yc - LICON / 2 - LI_ENC1, cx + LI_W / 2, yc + LICON / 2 + LI_ENC1)
        cv.sq("viali", cx, yc, LICON)
        cv.r("metal1", cx - M1_PAD[0] / 2, yc - M1_PAD[1] / 2, cx + M1_PAD[0] / 2, yc + M1_PAD[1] / 2)
        cv.label(f"EN{side}_N{b}", "metal1", cx, yc)
    return cv, width


def bank(p: TrimParams | None = None, short_rows: bool = False) -> Canvas:
    p = p or default()
    top, width = _row(p, "P")
    bot, _ = _row(p, "N")
    cv = Canvas()
    yt = TAP_H / 2 + ROW_TAP                        # Di+ diffusion bottom; tap strip centred on y = 0
    cv.place(top, 0, yt)
    cv.place(bot, 0, -yt, my=True)
    # n+ tap strip (VDD) between the rows
    cv.r("nsubdiff", 0, -TAP_H / 2, width, TAP_H / 2)
    xs = [0.3 + 0.5 * i for i in range(int((width - 0.6) / 0.5) + 1)]
    for x in xs:
        cv.sq("nsubdiffcont", x, 0, LICON)
        cv.sq("viali", x, 0, LICON)
    cv.r("locali", xs[0] - 0.165, -LI_W / 2, xs[-1] + 0.165, LI_W / 2)
    cv.r("metal1", xs[0] - 0.115, -0.145, xs[-1] + 0.115, 0.145)
    cv.label("VDD", "metal1", xs[len(xs) // 2], 0)
    if short_rows:   # planted fault: DIP and DIN bridged on met1 at the left end, over the tap strip
        cv.r("metal1", -0.6, -yt - p.w_u / 2, -0.3, yt + p.w_u / 2)
        cv.r("metal1", -0.6, yt + p.w_u / 2 - 0.145, 0.2, yt + p.w_u / 2 + 0.145)
        cv.r("metal1", -0.6, -yt - p.w_u / 2 - 0.145, 0.2, -yt - p.w_u / 2 + 0.145)
    x1, y1, x2, y2 = cv.bbox()
    ytop = yt + p.w_u
    cv.r("nwell", -NW_ENC, -ytop - NW_ENC, width + NW_ENC, ytop + NW_ENC)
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
    magic.run(tcl(cv, CELL, ports(p), gds=gds.name), out, "generate")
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
