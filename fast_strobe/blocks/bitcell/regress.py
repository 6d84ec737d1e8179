"""The bitcell's part of the regression: leaf, tiling array and 16-cell column through both DRC decks,
LVS and extraction (pitch, bitline capacitance per cell recorded), and its two planted layout faults."""
from __future__ import annotations

from ... import pdk, regress
from . import layout

CMD = "python -m fast_strobe regress --only 'bitcell layout'"


def stage(full: bool) -> list[regress.Line]:
    s = layout.build_all(pdk.BUILD / "bitcell_signoff")
    layout.record(s, CMD)
    out = []
    for unit in ("leaf", "tiling", "column"):
        u = s[unit]
        out.append(regress.Line(f"{unit}: DRC magic / KLayout", f"{u['drc_magic']} / {u['drc_klayout']} errors", "0 / 0",
                                "PASS" if u["drc_magic"] == 0 and u["drc_klayout"] == 0 else "FAIL"))
        if "lvs" in u:
            ok = u["lvs"] == "PASS" and u["lvs_property_errors"] == 0
            out.append(regress.Line(f"{unit}: LVS netgen", "match uniquely" if ok else "; ".join(u["lvs_reasons"])[:80],
                                    "unique match, 0 property errors", "PASS" if ok else "FAIL"))
    out.append(regress.Line("bitcell pitch (drawn, measured on the tiling array)",
                            f"{s['pitch']['x']} x {s['pitch']['y']} um", "measured", "INFO"))
    out.append(regress.Line("bitline capacitance per cell (C-only extraction, tt)",
                            f"{s['bl_cap_per_cell_fF']['value']} fF", "measured", "INFO"))
    return out


def _fault(name: str, check: str, caught):
    def run(_scratch):
        s = layout.build_all(pdk.BUILD / f"bitcell_signoff_{name}", opts=layout.LayoutOptions(**{name: True}),
                             tiling=False, column_too=False, cap=False)
        leaf = s["leaf"]
        return caught(leaf), (f"DRC {leaf['drc_magic']}/{leaf['drc_klayout']}, LVS {leaf.get('lvs')} "
                              f"({leaf.get('lvs_property_errors', 0)} property)")
    return regress.Fault(f"bitcell {name}", check, run)


regress.STAGES.append(regress.Stage("bitcell layout", stage))
regress.register_fault(_fault("missize_pd", "LVS property error", lambda u: u.get("lvs_property_errors", 0) > 0))
regress.register_fault(_fault("spacing_cut", "DRC (both decks)", lambda u: u["drc_magic"] > 0 and u["drc_klayout"] > 0))
