"""LEF 5.8 abstract of a GDS cell: SIZE from the GDS bounding box, pins from the GDS labels, OBS from the
drawn metal.

sky130 GDS layers used (from $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.map, the kit's GDS map):

  LEF layer  drawing  pin     label
  li1        67/20    67/16   67/5
  met1       68/20    68/16   68/5
  met2       69/20    69/16   69/5
  met3       70/20    70/16   70/5
  met4       71/20    71/16   71/5
  met5       72/20    72/16   72/5

A pin's PORT is every pin shape (L/16) and every drawn shape (L/20) under one of its labels (L/5) (the pin
boxes Magic writes are label-sized; the drawn shape under them is the rail or wire the router can reach). A pin named in `pins` without a label is an error. OBS: every
drawn shape (L/20) of each metal layer the cell uses, except the drawn shapes that carry a pin's label
(those are the pin). Coordinates are written relative to the bounding box's lower-left corner
(ORIGIN = -lower-left, as Magic's `lef write` does).

Pin names: a label's text is the LEF pin name unless `rename` maps it (GDS label text -> LEF name, e.g. the
periphery tile's BL_3 -> BL[3], ENP_N_3_2 -> ENP_N[14]: bus_names()); BUSBITCHARS "[]" makes such names bus
bits for the reader.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
DRAWING, PIN, LABEL = 20, 16, 5
POWER = {"VDD": "POWER", "VPWR": "POWER", "VCC": "POWER", "VSS": "GROUND", "VGND": "GROUND", "GND": "GROUND"}
GRID = 0.005  # sky130 manufacturing grid (um)


def _use(name: str) -> str:
    return POWER.get(name.upper(), "SIGNAL")


def _fmt(v: float) -> str:
    return f"{round(v / GRID) * GRID:.3f}"


def _shape(poly: gdstk.Polygon, dx: float, dy: float, scale: float) -> str:
    pts = [(x * scale + dx, y * scale + dy) for x, y in poly.points]
    (x0, y0), (x1, y1) = poly.bounding_box()
    x0, y0, x1, y1 = x0 * scale + dx, y0 * scale + dy, x1 * scale + dx, y1 * scale + dy
    rect = len(pts) == 4 and all(x in (x0, x1) and y in (y0, y1) for x, y in pts) or \
        abs(poly.area() * scale * scale - (x1 - x0) * (y1 - y0)) < 1e-9
    if rect:
        return f"RECT {_fmt(x0)} {_fmt(y0)} {_fmt(x1)} {_fmt(y1)} ;"
    return "POLYGON " + " ".join(f"{_fmt(x)} {_fmt(y)}" for x, y in pts) + " ;"


TILE_BUSES = ("BL", "BLB", "Q", "QB")          # tile label <bus>_<i> -> <bus>[i]
TILE_EN_BUSES = ("ENP_N", "ENN_N", "ENP", "ENN")  # tile label <bus>_<i>_<b> -> <bus>[bits*i+b]


def bus_names(cols: int, bits: int = 4) -> dict[str, str]:
    """GDS label text -> LEF pin name for the periphery tile (fast_strobe.blocks.periphery): BL_i -> BL[i]
    (also BLB, Q, QB), ENP_N_i_b -> ENP_N[bits*i+b] (also ENN_N, ENP, ENN). Labels not in the map (VDD, VSS,
    SAE, RBL_PRE_N, WLE, RSAE) keep their text."""
    out = {}
    for i in range(cols):
        out.update({f"{bus}_{i}": f"{bus}[{i}]" for bus in TILE_BUSES})
        out.update({f"{bus}_{i}_{b}": f"{bus}[{bits * i + b}]" for bus in TILE_EN_BUSES for b in range(bits)})
    return out


def write_lef(gds: Path, cell: str, pins: dict[str, str], out: Path, rename: dict[str, str] | None = None) -> Path:
    """Write a LEF 5.8 MACRO for `cell` of `gds`. `pins`: LEF pin name -> "INPUT"/"OUTPUT"/"INOUT".
    `rename`: GDS label text -> LEF pin name (labels not in it keep their text); `pins` keys are LEF names."""
    rename = rename or {}
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    if cell not in cells:
        raise KeyError(f"{gds}: no cell {cell!r} (has {sorted(cells)})")
    top = cells[cell]
    scale = lib.unit / 1e-6  # GDS user units -> um
    bb = top.bounding_box()
    if bb is None:
        raise ValueError(f"{gds}:{cell} is empty")
    (llx, lly), (urx, ury) = bb
    llx, lly, urx, ury = llx * scale, lly * scale, urx * scale, ury * scale
    dx, dy = -llx, -lly
    layer_of = {n: name for name, n in METALS.items()}

    polys: dict[tuple[int, int], list[gdstk.Polygon]] = {}
    for p in top.get_polygons(depth=None):
        polys.setdefault((p.layer, p.datatype), []).append(p)
    labels = [lb for lb in top.get_labels(depth=None) if lb.layer in layer_of and lb.texttype == LABEL]

    pin_shapes: dict[str, list[tuple[str, gdstk.Polygon]]] = {n: [] for n in pins}
    pin_drawn: set[int] = set()  # ids of drawn polygons that are pins (left out of OBS)
    for lb in labels:
        name = rename.get(lb.text, lb.text)
        if name not in pins:
            continue
        found = [p for dt in (PIN, DRAWING) for p in polys.get((lb.layer, dt), []) if p.contain(lb.origin)]
        if not found:
            raise ValueError(f"{gds}:{cell}: label {lb.text} (pin {name}) at {lb.origin} on "
                             f"{lb.layer}/{lb.texttype} has no shape under it")
        for p in found:
            if all(p is not q for _, q in pin_shapes[name]):
                pin_shapes[name].append((layer_of[lb.layer], p))
        for p in polys.get((lb.layer, DRAWING), []):
            if p.contain(lb.origin):
                pin_drawn.add(id(p))
    missing = [n for n, s in pin_shapes.items() if not s]
    if missing:
        back = {v: k for k, v in rename.items()}
        raise ValueError(f"{gds}:{cell}: no label for pin(s) "
                         + ", ".join(f"{n} (label {back[n]})" if n in back else n for n in missing))

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell}", "  CLASS BLOCK ;", f"  FOREIGN {cell} ;",
             f"  ORIGIN {_fmt(dx)} {_fmt(dy)} ;", f"  SIZE {_fmt(urx - llx)} BY {_fmt(ury - lly)} ;",
             "  SYMMETRY X Y ;"]
    for name, direction in pins.items():
        d = direction.upper()
        if d not in ("INPUT", "OUTPUT", "INOUT"):
            raise ValueError(f"pin {name}: direction {direction!r}")
        lines += [f"  PIN {name}", f"    DIRECTION {d} ;", f"    USE {_use(name)} ;"]
        if _use(name) != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer in METALS:
            shapes = [p for lyr, p in pin_shapes[name] if lyr == layer]
            if shapes:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        {_shape(p, dx, dy, scale)}" for p in shapes]
        lines += ["    END", f"  END {name}"]
    obs = []
    for layer, num in METALS.items():
        shapes = [p for p in polys.get((num, DRAWING), []) if id(p) not in pin_drawn]
        if shapes:
            obs.append(f"    LAYER {layer} ;")
            obs += [f"      {_shape(p, dx, dy, scale)}" for p in shapes]
    if obs:
        lines += ["  OBS", *obs, "  END"]
    lines += [f"END {cell}", "", "END LIBRARY", ""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out


def check_openroad(lefs: list[Path], workdir: Path) -> str:
    """Read the sky130_fd_sc_hd tech LEF and `lefs` in OpenROAD; returns its output, raises on an ERROR."""
    import os
    import subprocess
    tlef = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / "read_lef.tcl"
    tcl.write_text(f"read_lef {tlef}\n" + "".join(f"read_lef {Path(l).resolve()}\n" for l in lefs) +
                   "foreach lib [[ord::get_db] getLibs] { foreach m [$lib getMasters] {"
                   " puts \"MASTER [$m getName] [$m getWidth] [$m getHeight] [llength [$m getMTerms]]\" } }\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                       timeout=120)
    log = p.stdout + p.stderr
    if p.returncode != 0 or "ERROR" in log:
        raise RuntimeError(f"openroad failed to read {lefs}:\n{log}")
    return log
