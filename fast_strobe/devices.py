"""Device numbers from the kit's own models at run time: one ngspice operating point per question.

The hand analysis asks the models (not a textbook) for Vth, gm/Id, Id and gate capacitance of the
sizes it proposes, at the corner it cares about.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

from . import pdk, sim

_NAMES = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8", "plvt": "sky130_fd_pr__pfet_01v8_lvt"}


@dataclass(frozen=True)
class OP:
    id: float    # A (magnitude)
    gm: float    # S
    vth: float   # V (magnitude)
    cgg: float   # F
    gm_id: float


@lru_cache(maxsize=None)
def op(kind: str, w: float, l: float, vgs: float, vds: float, vsb: float = 0.0,
       corner: str = "tt") -> OP:
    """Operating point of one device (kind n, p or plvt; magnitudes: for a pfet give positive |Vgs|, |Vds|, |Vsb|)."""
    c = pdk.corner(corner)
    dev = _NAMES[kind]
    s = 1 if kind.startswith("n") else -1
    # source at vsb above bulk (n) / below bulk (p); bulk at 0 (n) or at vb (p)
    vb = 0.0 if kind.startswith("n") else 3.0
    vs = vb + s * vsb
    deck = f"""* device op {kind} w={w} l={l}
{sim.models(c.process)}
.temp {c.temp}
VB b 0 {vb}
VS s 0 {vs}
VG g 0 {vs + s * vgs}
VD d 0 {vs + s * vds}
X1 d g s b {dev} w={w} l={l}
.control
op
let gm=@m.x1.m{dev}[gm]
let id=@m.x1.m{dev}[id]
let vth=@m.x1.m{dev}[vth]
let cgg=@m.x1.m{dev}[cgg]
print gm id vth cgg
.endc
.end
"""
    key = f"op_{kind}_{w:g}_{l:g}_{vgs:g}_{vds:g}_{vsb:g}_{corner}".replace("-", "m")
    r = sim.run(deck, key, expect=("gm", "id", "vth", "cgg"))
    i = abs(r["id"])
    return OP(i, abs(r["gm"]), abs(r["vth"]), abs(r["cgg"]), abs(r["gm"]) / i if i else 0.0)


@lru_cache(maxsize=None)
def vgs_for(kind: str, w: float, l: float, current: float, vds: float, vsb: float = 0.0,
            corner: str = "tt") -> float:
    """|Vgs| at which the device carries `current` (bisection on the model)."""
    lo, hi = 0.0, 2.0
    for _ in range(30):
        mid = 0.5 * (lo + hi)
        if op(kind, w, l, round(mid, 6), vds, vsb, corner).id < current:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)
