"""Bitcell parameters: defaults from the hand analysis (fast_strobe.sizing: bitcell first cut), with
the diffusion geometry that sets the junction (ad/pd) of every device from the regular rules."""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, replace
from functools import lru_cache

from ... import pdk, sizing


def contacted_sd() -> float:
    """Length (along the channel) of a contacted source/drain between two gates: licon.11 + licon + licon.11."""
    return round(2 * pdk.DRM["licon.11"] + pdk.drc_rule("licon.3"), 3)


@dataclass(frozen=True)
class BitcellParams:
    """Sizes in um. PD = pull-down nfet, PG = pass-gate nfet, PU = pull-up pfet (see bitcell.sp.j2)."""
    w_pd: float
    w_pg: float
    w_pu: float
    l: float          # PD length
    l_pg: float       # PG length (long: limits the read current for the replica swing window)
    l_pu: float       # PU length
    sd: float = 0.28  # contacted source/drain length along the channel

    # Diffusion areas/perimeters. The bitline contact (PG drain) and the VDD/VSS contacts (PU/PD sources)
    # are shared with the mirrored neighbour row: half of that diffusion belongs to this cell. The
    # storage nodes Q/QB are one contacted diffusion per device, not shared.
    def ad_as(self, w: float, shared: bool) -> tuple[float, float]:
        if shared:
            return round(w * self.sd / 2, 5), round(w + self.sd, 4)
        return round(w * self.sd, 5), round(2 * (w + self.sd), 4)

    def with_(self, **kw) -> "BitcellParams":
        return replace(self, **kw)

    def to_json(self) -> str:
        return json.dumps(asdict(self))


@lru_cache(maxsize=1)
def default() -> BitcellParams:
    bc = sizing.cached().bitcell
    return BitcellParams(w_pd=bc["w_pd"], w_pg=bc["w_pg"], w_pu=bc["w_pu"], l=bc["l"], l_pg=bc["l_pg"],
                         l_pu=bc.get("l_pu", bc["l"]), sd=contacted_sd())
