"""Bitcell layout generator: our own 6T (fs_bitcell) drawn to the regular sky130 rules by painting layers
(no kit cell, no SRAM rules), designed to tile mirrored in x and y; a substrate/n-well tap row; a column
tile; sign-off (Magic drc(full), KLayout sky130A_mr.drc feol/beol/offgrid, netgen LVS, C-only extraction).

The cell is a pure function of BitcellParams + LayoutOptions (cell(), tap_row(), column(), array()).

Cell (normal orientation; pitch box [0, W] x [0, H], W, H from geometry(); diffusion vertical, gates
horizontal, point-symmetric: the right half is the left half rotated by 180 degrees about the centre):

    x:  ndiff L (PG_L, PD_L) | n-well: pdiff L (PU_L), pdiff R (PU_R) | ndiff R (PD_R, PG_R)
    ndiff L, bottom to top: BL contact (on y = 0) - PG_L (L = l_pg) - Q contact - PD_L - VSS contact (on y = H)
    pdiff L:                Q contact - PU_L (L = l_pu) - VDD contact (on y = H)
    ndiff R / pdiff R: the same rotated (VSS and VDD contacts on y = 0, BLB contact on y = H).
    Cross-coupling: the PD_L/PU_L gate poly runs right above pdiff R and is contacted onto the QB li strap;
    the PD_R/PU_R gate runs left below pdiff L onto the Q li strap (li only, no crossing).

Pins (leaf cell fs_bitcell, x from the cell's left edge, y along the whole cell):
    VSS  met2 vertical on x = 0 and x = W (shared with the x-mirrored neighbours)
    BL   met2 vertical on x = xn0 + w_pg/2 (0.445 um at the default sizes); BLB on x = W - that
    VDD  met2 vertical on x = W/2
    WL   met1 horizontal across the cell, centred on y = H/2, from y_w - 0.13 to H - y_w + 0.13 (the PG_L
         poly contact is at (xw, y_w), PG_R's at (W - xw, H - y_w); y_w = H/2 unless the PU gate is in
         the way: 0.745 .. 1.415 um at the default sizes)
    At the default sizes (w_pd/w_pg/w_pu 0.64/0.42/0.42, l/l_pg/l_pu 0.15/1.4/0.8) the pitch is
    W x H = 3.90 x 2.16 um; the tap row is TAP_H = 1.86 um.
Edges: y = 0 ("B" edge) carries the shared BL, VDD(pdiff R) and VSS(ndiff R) contacts; y = H ("T" edge)
the shared VSS(ndiff L), VDD(pdiff L) and BLB contacts. Every edge contact is drawn complete (its
diffusion overhangs the edge by 0.145 um) by both cells that share it, so a lone cell is self-contained
and an array paints each shared contact twice on the same place. The PG poly runs to x = 0 / x = W and
merges with the x-mirrored neighbour's (same word line).

Taps: NOT in the cell. A tap row (height TAP_H, a p+ tap strip outside the n-well and an n+ tap strip in
it, on VSS and VDD) sits between two cells' B edges every `tap_every` cells (even; default 8) and at both
ends of a column: every diffusion is within tap_every/2 cell pitches + a tap row (< 10 um at the default
sizes) of a tap, inside the 15 um latch-up limit (LU.2/LU.3). The leaf sign-off draws the cell on one tap row.

Planted faults (LayoutOptions): missize_pd (PD_L drawn at 0.75 x w_pd: LVS property error) and
spacing_cut (the two pdiff columns drawn 0.20 um apart, < difftap.3 0.27: DRC).

`python -m fast_strobe.blocks.bitcell.layout --out build/bitcell_layout [--record] [--png F]`.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from ... import sim, stopwatch
from ...layout.tile import Canvas, snap, tcl
from . import netlist
from .params import BitcellParams, default

CELL = netlist.NAME                     # leaf: fs_bitcell (cell + one tap row)
PORTS = ["BL", "BLB", "WL", "VDD", "VSS"]

# drawing rules (um); sign-off is by the two DRC decks, not by these numbers
LICON = 0.17          # licon / mcon cut
GATE_LICON = 0.055    # licon.11: licon on diff to gate
DIFF_ENC = 0.06       # licon.5c: diff over licon, end
ENDCAP = 0.13         # poly.8: poly past diffusion
POLY_SP = 0.21        # poly.2
POLY_DIFF = 0.075     # poly.4: poly to unrelated diffusion
DIFF_SP = 0.27        # difftap.3
NDIFF_NWELL = 0.34    # diff.? ndiff to nwell
NWELL_PDIFF = 0.18    # nwell over pdiff / n tap
PLICON_NDIFF = 0.19   # licon.14: poly licon to n+ diffusion
PLICON_PDIFF = 0.24   # poly licon to p+ diffusion (psdm 0.125 around pdiff + licon.9 0.11, rounded up)
PAD_ENC = 0.05        # licon.8: poly over poly licon
PAD_ENC1 = 0.08       # licon.8a: the same, one direction
LI_ENC1 = 0.08        # li.5
M1_PAD = (0.32, 0.29)  # met1 pad under mcon + via (x, y)
M2_PAD = (0.26, 0.32)  # met2 pad over via (x, y): via.4a/5a
M2_W = 0.14
WL_W = 0.26           # word-line met1
TAP_GAP = 0.64        # tap strip to the cells' edge diffusion: implants (0.125 each) >= 0.38 apart (no sliver)
TAP_STRIP = 0.29      # tap strip height (licon + 2 x 0.06)
VIA1 = 0.26           # Magic via1 drawn size (0.15 cut + 0.055 each side)
POLY_OVH = 0.25       # poly.7: diffusion past a gate
HALF = LICON / 2 + GATE_LICON   # edge contact centre to gate: half a shared contacted region (0.14)
STUB = LICON / 2 + DIFF_ENC     # edge contact's diffusion overhang beyond the edge (0.145)
TAP_H = round(2 * (STUB + TAP_GAP) + TAP_STRIP, 3)   # tap row height


@dataclass(frozen=True)
class LayoutOptions:
    """missize_pd: PD_L drawn at 0.75 x w_pd (LVS must report a property error).
    spacing_cut: pdiff L and pdiff R drawn 0.20 um apart (< difftap.3 0.27: DRC must fail).
    tap_every: cells between tap rows in a column (even, so that tap rows face B edges)."""
    missize_pd: bool = False
    spacing_cut: bool = False
    tap_every: int = 8

    @property
    def faults(self) -> list[str]:
        return [k for k in ("missize_pd", "spacing_cut") if getattr(self, k)]


FAULTS = ("missize_pd", "spacing_cut")


@dataclass(frozen=True)
class Geometry:
    W: float
    H: float
    xn0: float     # ndiff L outer edge
    xp0: float     # pdiff L left edge
    xb: float      # BL contact / met2 x
    xs: float      # VSS contact x (ndiff L, PD part)
    xpc: float     # pdiff L centre
    xw: float      # WL poly contact x
    y_stub: float  # gate-L contact y (above pdiff R)
    pd_bot: float  # pdiff L bottom
    gap: float     # pdiff L to pdiff R
    q_len: float   # Q region between PG_L and PD_L (longer than a contacted region if PD is wider)
    y_w: float     # WL poly contact y (PG_L; PG_R's is at H - y_w)


def geometry(p: BitcellParams, opts: "LayoutOptions | None" = None) -> Geometry:
    opts = opts or LayoutOptions()
    gap = 0.20 if opts.spacing_cut else DIFF_SP
    xn0 = ENDCAP + POLY_SP / 2                        # PD endcap clear of the mirrored neighbour's
    xp0 = snap(xn0 + max(p.w_pd, p.w_pg) + NDIFF_NWELL + NWELL_PDIFF)
    W = snap(2 * (xp0 + p.w_pu) + gap)
    # PD wider than PG: the PD-width diffusion must start POLY_OVH below PD and POLY_DIFF above PG's endcap
    q_len = 2 * HALF if p.w_pd <= p.w_pg else max(2 * HALF, POLY_DIFF + POLY_OVH)
    q_len = snap(q_len + (0.005 if round((2 * HALF + p.l_pg + p.l + q_len) / 0.005) % 2 else 0))  # H/2 on grid
    H = snap(2 * HALF + p.l_pg + p.l + q_len)
    pu_lo = H - HALF - p.l_pu
    # WL contact at mid-height unless the PU gate is in the way (then lower; the WL met1 covers both)
    y_w = snap(min(H / 2, pu_lo - POLY_SP - LICON / 2 - PAD_ENC))
    pd_bot = snap(H - 2 * HALF - p.l_pu - STUB)
    pr_top = H - pd_bot                               # pdiff R top
    y_stub = snap(pr_top + PLICON_PDIFF + LICON / 2)
    g = Geometry(W=W, H=H, xn0=xn0, xp0=xp0, xb=snap(xn0 + p.w_pg / 2), xs=snap(xn0 + p.w_pd / 2),
                 xpc=snap(xp0 + p.w_pu / 2), xw=snap(xn0 + p.w_pg + PLICON_NDIFF + LICON / 2),
                 y_stub=y_stub, pd_bot=pd_bot, gap=gap, q_len=q_len, y_w=y_w)
    # the sizes this floorplan needs (checked, not assumed)
    if not (y_stub - LICON / 2 - PAD_ENC >= max(pu_lo, HALF + p.l_pu + POLY_SP) - 1e-9):
        raise ValueError(f"floorplan: the gate-L contact at y={y_stub} does not fit (l_pu={p.l_pu} too short?)")
    if y_stub + LICON / 2 + PAD_ENC > H - HALF + 1e-9:
        raise ValueError("floorplan: gate-L contact above the PU gate")
    if not (HALF + p.l_pg >= y_w + LICON / 2 + PAD_ENC and HALF <= y_w - LICON / 2 - PAD_ENC):
        raise ValueError("floorplan: WL contact outside the PG gate")
    if pd_bot - POLY_DIFF < H - y_stub + LICON / 2 + PAD_ENC - 1e-9:
        raise ValueError("floorplan: gate-R stub too close to pdiff L")
    return g


def _half(p: BitcellParams, g: Geometry, opts: LayoutOptions, mirror: bool, tie: str | None = None) -> Canvas:
    """Left half (PG_L, PD_L, PU_L, their contacts and pins); the right half is its 180-degree rotation.
    mirror=True draws the right half's variant (only differs when a fault touches one device).
    tie (replica cells only; None = the 6T's cross-coupling): the other inverter's gate contact, which lands
    on this half's Q strap at (xpc, H - y_stub), is cut off the strap and tied instead to 'vdd' (li down to
    the VDD li on y = 0) or 'vss' (li to x = 0, mcon/via1 onto the VSS met2 at x = 0, at y = REPLICA_VSS_Y)."""
    cv = Canvas()
    W, H = g.W, g.H
    w_pd = snap(0.75 * p.w_pd) if (opts.missize_pd and not mirror) else p.w_pd
    y_pd = HALF + p.l_pg + g.q_len                      # PD gate bottom
    y_wide = snap(y_pd - POLY_OVH) if w_pd > p.w_pg else snap(HALF + p.l_pg)   # PD-width diffusion from here
    y_q = snap(HALF + p.l_pg + g.q_len / 2)             # Q contact (PG drain / PD drain)
    y_qp = snap(H - 2 * HALF - p.l_pu)                  # Q contact on pdiff L
    x_r = snap(W - g.xpc)                               # pdiff R centre
    # diffusion
    cv.r("ndiff", g.xn0, -STUB, g.xn0 + p.w_pg, y_wide)
    cv.r("ndiff", g.xn0, y_wide, g.xn0 + w_pd, H + STUB)
    cv.r("pdiff", g.xp0, g.pd_bot, g.xp0 + p.w_pu, H + STUB)
    cv.r("nwell", g.xp0 - NWELL_PDIFF, -STUB - NWELL_PDIFF, W - g.xp0 + NWELL_PDIFF, H + STUB + NWELL_PDIFF)
    # poly: PG (to the cell edge: merges with the x-neighbour's, same WL) + WL contact pad
    cv.r("poly", 0.0, HALF, g.xn0 + p.w_pg + ENDCAP, HALF + p.l_pg)
    cv.r("poly", g.xw - LICON / 2 - PAD_ENC1, g.y_w - LICON / 2 - PAD_ENC, g.xw + LICON / 2 + PAD_ENC1,
         g.y_w + LICON / 2 + PAD_ENC)
    cv.sq("polycont", g.xw, g.y_w, LICON)
    # PD_L + PU_L gate (input QB) and its stub to the contact above pdiff R
    top = H - HALF
    cv.r("poly", g.xn0 - ENDCAP, top - p.l, g.xp0, top)
    cv.r("poly", g.xp0 - ENDCAP, top - p.l_pu, g.xp0 + p.w_pu + ENDCAP, top)
    cv.r("poly", g.xp0 + p.w_pu, g.y_stub - LICON / 2 - PAD_ENC, x_r + LICON / 2 + PAD_ENC1,
         g.y_stub + LICON / 2 + PAD_ENC)
    cv.sq("polycont", x_r, g.y_stub, LICON)
    # diffusion contacts
    cv.sq("ndiffc", g.xb, 0.0, LICON)          # BL (shared with the cell below)
    cv.sq("ndiffc", g.xb, y_q, LICON)          # Q
    cv.sq("ndiffc", g.xs, H, LICON)            # VSS (shared with the cell above)
    cv.sq("pdiffc", g.xpc, y_qp, LICON)        # Q
    cv.sq("pdiffc", g.xpc, H, LICON)           # VDD (shared with the cell above)
    # li
    c2 = LICON / 2
    cv.r("locali", g.xb - c2, -c2 - LI_ENC1, g.xb + c2, c2 + LI_ENC1)                      # BL
    cv.r("locali", g.xw - c2, g.y_w - c2 - LI_ENC1, g.xw + c2, g.y_w + c2 + LI_ENC1)       # WL
    cv.r("locali", -c2, H - c2, g.xs + c2 + LI_ENC1, H + c2)                              # VSS
    cv.r("locali", g.xpc - c2 - LI_ENC1, H - c2, W / 2 + c2, H + c2)                      # VDD
    cv.r("locali", g.xb - c2 - LI_ENC1, y_q - c2, g.xpc + c2, y_q + c2)                   # Q strap
    y_rs = H - g.y_stub                                                                   # gate-R contact
    if tie is None:
        cv.r("locali", g.xpc - c2, y_rs - c2 - LI_ENC1, g.xpc + c2, y_q + c2)
        cv.label("Q", "locali", g.xpc, (y_rs + y_qp) / 2, port=False)
    else:
        _tie(cv, g, tie, y_rs, y_qp, y_q)
    # mcon / via stacks and metals
    for x, y in ((g.xb, 0.0), (0.0, H), (W / 2, H)):
        cv.sq("viali", x, y, LICON)
        cv.r("metal1", x - M1_PAD[0] / 2, y - M1_PAD[1] / 2, x + M1_PAD[0] / 2, y + M1_PAD[1] / 2)
        cv.sq("via", x, y, VIA1)
        cv.r("metal2", x - M2_PAD[0] / 2, y - M2_PAD[1] / 2, x + M2_PAD[0] / 2, y + M2_PAD[1] / 2)
    cv.sq("viali", g.xw, g.y_w, LICON)
    cv.r("metal1", 0.0, g.y_w - WL_W / 2, W, H - g.y_w + WL_W / 2)                         # WL
    for x in (0.0, g.xb, W / 2):                                                          # VSS, BL, VDD
        cv.r("metal2", x - M2_W / 2, -M2_PAD[1] / 2, x + M2_W / 2, H + M2_PAD[1] / 2)
    cv.label("BL", "metal2", g.xb, H / 2)
    cv.label("VSS", "metal2", 0.0, H / 2)
    return cv


REPLICA_VSS_Y = 0.44      # replica cell: y of the gate-to-VSS tie's mcon/via1 on the VSS met2 (x = 0)
REPLICA_RWL_X = 1.285     # replica cell: x of the RWL met2 (via1 onto the WL met1 of active cells)


def _tie(cv: Canvas, g: Geometry, tie: str, y_rs: float, y_qp: float, y_q: float):
    """Replica variant of the Q strap (see _half): Q keeps its pdiff contact and strap; the landing pad of
    the other gate's contact (xpc, y_rs) is separate and goes to VDD or VSS."""
    c2 = LICON / 2
    W = g.W
    cv.r("locali", g.xpc - c2, y_qp - c2 - LI_ENC1, g.xpc + c2, y_q + c2)                 # Q (pdiff contact up)
    cv.label("Q", "locali", g.xpc, y_q, port=False)
    cv.r("locali", g.xpc - c2 - LI_ENC1, y_rs - c2, g.xpc + c2 + LI_ENC1, y_rs + c2)      # gate pad (x-enclosed)
    if tie == "vdd":
        cv.r("locali", g.xpc - c2, -c2, g.xpc + c2, y_rs)
        cv.r("locali", g.xpc - c2, -c2, W / 2, c2)                                        # onto the VDD li (y = 0)
    elif tie == "vss":
        y = REPLICA_VSS_Y
        cv.r("locali", g.xpc - c2, y - c2, g.xpc + c2, y_rs)
        cv.r("locali", -c2, y - c2, g.xpc + c2, y + c2)
        cv.sq("viali", 0.0, y, LICON)
        cv.r("metal1", -M1_PAD[0] / 2, y - M1_PAD[1] / 2, M1_PAD[0] / 2, y + M1_PAD[1] / 2)
        cv.sq("via", 0.0, y, VIA1)
        cv.r("metal2", -M2_PAD[0] / 2, y - M2_PAD[1] / 2, M2_PAD[0] / 2, y + M2_PAD[1] / 2)
    else:
        raise ValueError(f"tie must be 'vdd' or 'vss', not {tie!r}")


def replica_cell(p: BitcellParams | None = None, opts: LayoutOptions | None = None,
                 active: bool = True, rwl_x: float = REPLICA_RWL_X) -> tuple[Canvas, Geometry]:
    """The replica cell (fs_bitcell_replica: the 6T with the inverters' gates GL/GR brought out), same
    pitch and devices as cell(): only the cross-coupling li differs. active: GL = VDD, GR = VSS (Q forced
    to 0) and a via1 + met2 pad at (rwl_x, H/2) onto the WL met1 for its wordline's met2 (REPLICA_RWL_X,
    or a replica-trim group's track); inactive:
    GL = VSS, GR = VDD (Q forced to 1) and the WL met1 tied to the VSS met2 at x = 0 (via1 at (0, H/2)).
    Ports as cell(): BL BLB WL VDD VSS (WL is VSS in an inactive cell)."""
    p, opts = p or default(), opts or LayoutOptions()
    g = geometry(p, opts)
    left, right = ("vss", "vdd") if active else ("vdd", "vss")     # left half lands GR, right half lands GL
    cv = Canvas()
    cv.place(_half(p, g, opts, False, tie=left))
    cv.place(_half(p, g, opts, True, tie=right).rotate180(g.W / 2, g.H / 2),
             rename={"BL": "BLB", "Q": "QB", "VSS": None})
    y = g.H / 2
    if active:
        cv.sq("via", rwl_x, y, VIA1)
        cv.r("metal2", rwl_x - M2_PAD[0] / 2, y - M2_PAD[1] / 2, rwl_x + M2_PAD[0] / 2, y + M2_PAD[1] / 2)
    else:
        cv.r("metal1", -M1_PAD[0] / 2, y - M1_PAD[1] / 2, M1_PAD[0] / 2, y + M1_PAD[1] / 2)
        cv.sq("via", 0.0, y, VIA1)
        cv.r("metal2", -M2_PAD[0] / 2, y - M2_PAD[1] / 2, M2_PAD[0] / 2, y + M2_PAD[1] / 2)
    cv.label("WL", "metal1", g.W / 2 - 0.4, g.H / 2)
    cv.label("VDD", "metal2", g.W / 2, g.H / 4)
    return cv, g


def cell(p: BitcellParams | None = None, opts: LayoutOptions | None = None) -> tuple[Canvas, Geometry]:
    """The 6T in normal orientation (B edge at y = 0). Labels: BL BLB WL VDD VSS (ports), Q QB (internal)."""
    p, opts = p or default(), opts or LayoutOptions()
    g = geometry(p, opts)
    cv = Canvas()
    cv.place(_half(p, g, opts, False))
    cv.place(_half(p, g, opts, True).rotate180(g.W / 2, g.H / 2), rename={"BL": "BLB", "Q": "QB", "VSS": None})
    cv.label("WL", "metal1", g.W / 2 - 0.4, g.H / 2)
    cv.label("VDD", "metal2", g.W / 2, g.H / 4)
    return cv, g


def tap_row(p: BitcellParams | None = None, opts: LayoutOptions | None = None) -> Canvas:
    """Tap row of height TAP_H between two cells' B edges (y = 0 and y = TAP_H): p+ tap strips outside the
    n-well on VSS (met2 at x = 0, W), an n+ tap strip inside it on VDD (met2 at W/2); BL/BLB run through."""
    p, opts = p or default(), opts or LayoutOptions()
    g = geometry(p, opts)
    W, yt, cv = g.W, TAP_H / 2, Canvas()
    y0, y1 = yt - TAP_STRIP / 2, yt + TAP_STRIP / 2
    nw0, nw1 = g.xp0 - NWELL_PDIFF, W - g.xp0 + NWELL_PDIFF
    cv.r("nwell", nw0, 0.0, nw1, TAP_H)
    xpt = snap(nw0 - NDIFF_NWELL)                       # p tap ends here
    for xa, xb_ in ((0.0, xpt), (W - xpt, W)):
        cv.r("psubdiff", xa, y0, xb_, y1)
    cv.r("nsubdiff", nw0 + NWELL_PDIFF, y0, nw1 - NWELL_PDIFF, y1)
    c2 = LICON / 2
    x = snap(xpt - 0.12 - c2)
    while x - c2 >= 0.12 - 1e-9:                       # p tap contacts, from the n-well side outwards
        cv.sq("psubdiffcont", x, yt, LICON)
        cv.sq("psubdiffcont", W - x, yt, LICON)
        x = snap(x - 0.34)
    xa, xb_ = nw0 + NWELL_PDIFF + 0.12 + c2, nw1 - NWELL_PDIFF - 0.12 - c2
    n = int((xb_ - xa) // 0.34) + 1
    x0 = snap((xa + xb_) / 2 - (n - 1) * 0.34 / 2)
    for k in range(n):
        cv.sq("nsubdiffcont", x0 + k * 0.34, yt, LICON)
    cv.r("locali", -c2, yt - c2, xpt, yt + c2)
    cv.r("locali", W - xpt, yt - c2, W + c2, yt + c2)
    cv.r("locali", nw0 + NWELL_PDIFF, yt - c2, nw1 - NWELL_PDIFF, yt + c2)
    for x in (0.0, W / 2, W):
        cv.sq("viali", x, yt, LICON)
        cv.r("metal1", x - M1_PAD[0] / 2, yt - M1_PAD[1] / 2, x + M1_PAD[0] / 2, yt + M1_PAD[1] / 2)
        cv.sq("via", x, yt, VIA1)
        cv.r("metal2", x - M2_PAD[0] / 2, yt - M2_PAD[1] / 2, x + M2_PAD[0] / 2, yt + M2_PAD[1] / 2)
    for x in (0.0, g.xb, W / 2, W - g.xb, W):
        cv.r("metal2", x - M2_W / 2, 0.0, x + M2_W / 2, TAP_H)
    return cv


@dataclass
class Placed:
    canvas: Canvas
    geometry: Geometry
    rows: list[tuple[str, float, bool]]   # ("cell"|"tap", y0, mirrored)
    height: float


def column(p: BitcellParams | None = None, n: int = 16, opts: LayoutOptions | None = None,
           wl_names: list[str] | None = None, labels: bool = True) -> Placed:
    """n cells stacked, mirrored in y (cell 0 normal), a tap row below cell 0, after every opts.tap_every
    cells and on top. Labels: BL BLB VDD VSS, WL<i> (row i from the bottom), Q<i>/QB<i> (internal)."""
    p, opts = p or default(), opts or LayoutOptions()
    if opts.tap_every % 2 or opts.tap_every < 2:
        raise ValueError("tap_every must be even: tap rows must face B edges")
    c, g = cell(p, opts)
    t = tap_row(p, opts)
    cv, y, rows = Canvas(), 0.0, []
    wl_names = wl_names or [f"WL{i}" for i in range(n)]
    for i in range(n):
        if i % opts.tap_every == 0:
            cv.place(t, 0.0, y, labels=False)
            rows.append(("tap", y, False))
            y = snap(y + TAP_H)
        mirrored = i % 2 == 1
        ren = {"WL": wl_names[i], "Q": f"Q{i}", "QB": f"QB{i}"}
        if i > 0:
            ren.update({"BL": None, "BLB": None, "VDD": None, "VSS": None})
        if mirrored:
            cv.place(c, 0.0, snap(y + g.H), my=True, rename=ren, labels=labels)
        else:
            cv.place(c, 0.0, y, rename=ren, labels=labels)
        rows.append(("cell", y, mirrored))
        y = snap(y + g.H)
    cv.place(t, 0.0, y, labels=False)
    rows.append(("tap", y, False))
    y = snap(y + TAP_H)
    return Placed(cv, g, rows, y)


def leaf(p: BitcellParams | None = None, opts: LayoutOptions | None = None) -> Placed:
    """The cell on one tap row (its B edge on the tap row): the smallest DRC-clean, LVS-able unit."""
    p, opts = p or default(), opts or LayoutOptions()
    c, g = cell(p, opts)
    cv = Canvas()
    cv.place(tap_row(p, opts), labels=False)
    cv.place(c, 0.0, TAP_H)
    return Placed(cv, g, [("tap", 0.0, False), ("cell", TAP_H, False)], snap(TAP_H + g.H))


def array(p: BitcellParams | None = None, rows: int = 4, cols: int = 3, opts: LayoutOptions | None = None) -> Placed:
    """cols x-mirrored columns of `rows` cells (tap rows at both ends): checks tiling in x and y."""
    col = column(p, rows, opts, labels=False)
    cv, W = Canvas(), col.geometry.W
    for j in range(cols):
        if j % 2:
            cv.place(col.canvas, snap((j + 1) * W), 0.0, mx=True, labels=False)
        else:
            cv.place(col.canvas, snap(j * W), 0.0, labels=False)
    return Placed(cv, col.geometry, col.rows, col.height)


# ----------------------------------------------------------------------------------------------------
# schematic of a column, measured pitch, bitline capacitance from the extracted column
# ----------------------------------------------------------------------------------------------------
def col_name(n: int) -> str:
    return f"fs_bitcell_col{n}"


def column_subckt(p: BitcellParams | None = None, n: int = 16, name: str | None = None) -> str:
    """The N-cell column netlist (column.sp.j2): the fs_bitcell subckt and the column of N instances."""
    return sim.render("blocks/bitcell/column.sp.j2", cell=netlist.subckt(p or default()), n=n,
                      name=name or col_name(n), bitcell=netlist.NAME)


def measured_pitch(gds: Path, cell_name: str) -> dict:
    """Pitch read from a GDS of array(): x from the PD gates of columns 0 and 2 (same orientation),
    y from those of rows 0 and 2 of column 0. The PD gates are the nfet gates of L = p.l (narrowest)."""
    import gdstk
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.top_level() if c.name == cell_name).copy("flat").flatten()
    diff = [q for q in top.polygons if (q.layer, q.datatype) == (65, 20)]
    poly = [q for q in top.polygons if (q.layer, q.datatype) == (66, 20)]
    nw = [q for q in top.polygons if (q.layer, q.datatype) == (64, 20)]
    gates = gdstk.boolean(diff, poly, "and", precision=1e-4)
    gs = []
    for q in gates:
        (x0, y0), (x1, y1) = q.bounding_box()
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        if any(w.contain((cx, cy)) for w in nw):
            continue
        gs.append((round(y1 - y0, 4), round(cx, 4), round(cy, 4)))
    lmin = min(g[0] for g in gs)
    pd = sorted((g[1], g[2]) for g in gs if g[0] == lmin)
    xs = sorted({x for x, _ in pd})
    ys = sorted({y for x, y in pd if x == xs[0]})
    # two PD gates (PD_L, PD_R) per column; the same orientation repeats every second column / row:
    # x from PD_L of columns 0 and 2, y from PD_L of rows 0 and 2 in column 0
    if len(xs) < 6 or len(ys) < 3:
        raise ValueError(f"measured_pitch needs 3 columns x 3 rows of cells (PD gate x {xs}, y {ys})")
    px = (xs[4] - xs[0]) / 2
    py = (ys[2] - ys[0]) / 2
    return {"x": round(px, 4), "y": round(py, 4), "pd_gate_x": xs, "pd_gate_y_col0": ys}


BLCAP_F = 1e6


def blcap_deck(dut: str, ports: list[str], n: int, corner: str, q: bool, cell_name: str) -> str:
    """AC deck: BL of the extracted column (all WL = 0, every cell storing q on its BL side), BLB at VDD.
    Returns the total BL capacitance (print cbl)."""
    from . import margins
    from ... import pdk
    vdd = pdk.corner(corner).vdd
    conn = {"BL": "bl", "BLB": "blb", "VDD": "vdd", "VSS": "0"}
    conn.update({f"WL{i}": "0" for i in range(n)})
    nodes = " ".join(conn[pn] for pn in ports)
    ns = " ".join(f"v(xc.q{i})={vdd if q else 0} v(xc.qb{i})={0 if q else vdd}" for i in range(n))
    probe = " ".join(f"v(xc.q{i})" for i in range(n))
    return f"""* BL capacitance of the extracted column {cell_name} ({corner}, Q={int(q)})
{margins.header(corner)}
{dut}
VDD vdd 0 {vdd}
VBL bl 0 dc {vdd} ac 1
VBLB blb 0 dc {vdd} ac 0
XC {nodes} {cell_name}
.nodeset {ns}
.control
op
let qsum = 0
{chr(10).join(f"let qsum = qsum + {v}" for v in probe.split())}
let qavg = qsum / {n}
print qavg
ac lin 1 {BLCAP_F} {BLCAP_F}
let cbl = -imag(i(VBL)) / (2 * 3.141592653589793 * {BLCAP_F})
print cbl
.endc
.end
"""


def bl_cap_per_cell(c_spice: Path, n: int, cell_name: str, corner: str = "tt", workdir: Path | None = None) -> dict:
    """Per-cell BL capacitance (F) of the extracted (C-only) column: AC at BL with every cell holding 1,
    and holding 0, on its BL side; divided by n. Also the wiring part (extracted C on BL) per cell."""
    from ...layout import extract
    from ... import pdk
    dut = Path(c_spice).read_text()
    ports = extract.ports(c_spice, cell_name)
    out = {}
    vdd = pdk.corner(corner).vdd
    for q in (True, False):
        r = sim.run(blcap_deck(dut, ports, n, corner, q, cell_name), f"bitcell_col_blcap_q{int(q)}",
                    (Path(workdir) / f"q{int(q)}") if workdir else None, expect=("cbl", "qavg"))
        qa = r.measures["qavg"]
        if not ((qa > 0.9 * vdd) if q else (qa < 0.1 * vdd)):
            raise sim.SimulationError("bitcell_col_blcap", f"cells did not hold Q={int(q)} (mean Q {qa:.3f} V)")
        out[f"q{int(q)}"] = r.measures["cbl"] / n
    gnd, cpl = extract.cap_totals(c_spice, "VSS")
    wire = gnd.get("BL", 0.0) + sum(v for k, v in cpl.items() if "BL" in k)
    out["wire"] = wire / n
    out["value"] = max(out["q1"], out["q0"])
    return out


# ----------------------------------------------------------------------------------------------------
# sign-off
# ----------------------------------------------------------------------------------------------------
def _write(out: Path, placed: Placed, name: str, ports: list[str]) -> Path:
    from ...layout import magic
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{name}.gds"
    magic.run(tcl(placed.canvas, name, ports, gds=gds.name), out, "generate")
    return gds


def build_all(out: Path, p: BitcellParams | None = None, opts: LayoutOptions | None = None, n: int = 16,
              jobs: int | None = None, column_too: bool = True, tiling: bool = True, cap: bool = True) -> dict:
    """Generate and sign off: leaf (cell + tap row: DRC x2, LVS vs fs_bitcell), tiling array (3 columns x
    4 rows: DRC x2, measured pitch), column of n (DRC x2, LVS vs column.sp.j2, C-only extraction, BL cap).
    Writes out/summary.json; returns it."""
    from concurrent.futures import ThreadPoolExecutor

    from ...layout import drc, extract, lvs
    out = Path(out).resolve()
    p, opts = p or default(), opts or LayoutOptions()
    jobs = jobs or int(os.environ.get("FAST_STROBE_JOBS", "2") or 2)
    times: dict[str, float] = {}
    t_all = time.perf_counter()

    timed = stopwatch.into(times, 2)

    units = {"leaf": (leaf(p, opts), CELL, PORTS, netlist.subckt(p))}
    if tiling:
        units["tiling"] = (array(p, 4, 3, opts), "fs_bitcell_tiling", [], None)
    if column_too:
        col = column(p, n, opts)
        units["column"] = (col, col_name(n), ["BL", "BLB"] + [f"WL{i}" for i in range(n)] + ["VDD", "VSS"],
                           column_subckt(p, n))
    gds = {}
    for k, (pl, name, ports, _) in units.items():
        gds[k] = timed(f"generate_{k}", lambda: _write(out / k, pl, name, ports))

    def do_lvs(k):
        pl, name, ports, sch_text = units[k]
        sch = out / k / "schematic.spice"
        sch.write_text(sch_text)
        lay = extract.extract(out / k, name, "lvs")
        return lvs.run(lay, sch, name, out / k / "lvs")

    def do_cap():
        name = units["column"][1]
        c = extract.extract(out / "column", name, "c")
        return c, bl_cap_per_cell(c, n, name, "tt", out / "column" / "sim")

    futs = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        for k, (pl, name, ports, sch) in units.items():
            futs[f"drc_klayout_{k}"] = ex.submit(timed, f"drc_klayout_{k}", lambda g_=gds[k]: drc.klayout_drc(g_))
            futs[f"drc_magic_{k}"] = ex.submit(timed, f"drc_magic_{k}",
                                               lambda k_=k, n_=name: drc.magic_drc(out / k_, n_))
            if sch is not None:
                futs[f"lvs_{k}"] = ex.submit(timed, f"lvs_{k}", lambda k_=k: do_lvs(k_))
        if cap and column_too:
            futs["cap"] = ex.submit(timed, "extract_c_and_blcap", do_cap)
        res = {k: f.result() for k, f in futs.items()}
    s: dict = {"options": asdict(opts), "faults": opts.faults, "params": asdict(p)}
    g = units["leaf"][0].geometry
    s["drawn"] = {"W": g.W, "H": g.H, "tap_row_h": TAP_H, "tap_every": opts.tap_every}
    for k in units:
        d_mg, d_kl = res[f"drc_magic_{k}"], res[f"drc_klayout_{k}"]
        s[k] = {"gds": str(gds[k]), "drc_magic": d_mg.count, "drc_magic_rules": d_mg.by_rule,
                "drc_klayout": d_kl.count, "drc_klayout_rules": d_kl.by_rule}
        if f"lvs_{k}" in res:
            r = res[f"lvs_{k}"]
            n_prop = 0
            for why in r.reasons:
                m = re.match(r"property errors(?: \((\d+)\))?", why)
                if m:
                    n_prop = max(n_prop, int(m.group(1) or 1))
            s[k].update(lvs=r.verdict, lvs_reasons=r.reasons, lvs_report=str(r.report), lvs_property_errors=n_prop)
    if tiling:
        s["pitch"] = measured_pitch(gds["tiling"], units["tiling"][1])
    if "cap" in res:
        c_sp, bc = res["cap"]
        s["column"]["c_spice"] = str(c_sp)
        s["bl_cap_per_cell_fF"] = {k: round(v * 1e15, 4) for k, v in bc.items()}
    s["seconds"] = {**times, "total": round(time.perf_counter() - t_all, 2)}
    s["clean"] = all(s[k]["drc_magic"] == 0 and s[k]["drc_klayout"] == 0 and s[k].get("lvs", "PASS") == "PASS"
                     for k in units)
    (out / "summary.json").write_text(json.dumps(s, indent=1, default=str))
    return s


def record(s: dict, command: str) -> list[dict]:
    """Record bitcell_pitch_x / _y (um) and cell_bl_cap_extracted (fF per cell, tt) from a build_all summary."""
    from ... import figures
    recs = []
    px, py = s["pitch"]["x"], s["pitch"]["y"]
    recs.append(figures.record("bitcell_pitch_x", "bitcell", "-", "extracted", px, "um", 1, command,
                               drawn_um=s["drawn"]["W"]))
    recs.append(figures.record("bitcell_pitch_y", "bitcell", "-", "extracted", py, "um", 1, command,
                               drawn_um=s["drawn"]["H"], tap_row_um=TAP_H, tap_every=s["drawn"]["tap_every"]))
    bc = s["bl_cap_per_cell_fF"]
    recs.append(figures.record("cell_bl_cap_extracted", "bitcell", "tt", "extracted", bc["value"], "fF", 1, command,
                               q1_fF=bc["q1"], q0_fF=bc["q0"], wiring_fF=bc["wire"],
                               cells=int(re.search(r"col(\d+)", s["column"]["gds"]).group(1)),
                               note="AC (1 MHz) BL capacitance of the C-only extracted column (devices with their "
                                    "extracted ad/pd + all wiring C, tap rows included) / cells; WL = 0"))
    return recs


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Generate the bitcell layout (leaf, tiling array, column) and sign it off.")
    ap.add_argument("--out", default="build/bitcell_layout")
    ap.add_argument("--n", type=int, default=16, help="cells in the column tile")
    ap.add_argument("--tap-every", type=int, default=8)
    ap.add_argument("--fault", action="append", default=[], choices=FAULTS)
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--record", action="store_true", help="record pitch and BL cap (FAST_STROBE_FIGURES redirects)")
    ap.add_argument("--png", help="PNG of the tiling array (klayout)")
    a = ap.parse_args(argv)
    opts = LayoutOptions(tap_every=a.tap_every, **{f: True for f in a.fault})
    s = build_all(Path(a.out), opts=opts, n=a.n, jobs=a.jobs)
    d = s["drawn"]
    print(f"{CELL}: drawn {d['W']} x {d['H']} um, tap row {d['tap_row_h']} um every {d['tap_every']} cells; "
          f"faults {s['faults'] or 'none'}")
    for k in ("leaf", "tiling", "column"):
        if k in s:
            v = s[k]
            print(f"  {k}: DRC magic {v['drc_magic']} {v['drc_magic_rules'] or ''} | klayout {v['drc_klayout']} "
                  f"{v['drc_klayout_rules'] or ''}" + (f" | LVS {v['lvs']} {'; '.join(v['lvs_reasons'])}" if 'lvs' in v else ""))
    if "pitch" in s:
        print(f"  measured pitch: x {s['pitch']['x']} um, y {s['pitch']['y']} um")
    if "bl_cap_per_cell_fF" in s:
        print(f"  BL cap per cell (tt, extracted column): {s['bl_cap_per_cell_fF']}")
    print(f"  seconds: {s['seconds']}")
    if a.record:
        cmd = "python -m fast_strobe.blocks.bitcell.layout --out " + a.out + " --record"
        for r in record(s, cmd):
            print(f"  recorded {r['figure']} = {r['value']:.4g} {r['unit']}")
    if a.png:
        from ...layout import render
        render.png(Path(s["tiling"]["gds"]), Path(a.png), 1400, 1100)
        print(f"  PNG {a.png}")
    return 0 if s["clean"] else 1


if __name__ == "__main__":
    sys.exit(main())
