"""Arraying helpers for generated leaf cells: a flat canvas of Magic-layer rectangles and labels that can
be placed into another canvas translated and mirrored, and the Magic Tcl that paints a canvas.

Tiles are drawn flat (every instance's shapes are painted into one Magic cell): shapes that straddle a
tile edge and are drawn by both neighbours (a shared contact, a rail) simply coincide, and Magic merges
the paint. Coordinates are um, snapped to the 5 nm grid."""
from __future__ import annotations

from dataclasses import dataclass, field

GRID = 0.005

# Magic paint order: wells, diffusion/taps, poly (over diffusion -> transistor), contacts, metals
ORDER = ["nwell", "ndiff", "pdiff", "psubdiff", "nsubdiff", "poly", "ndiffc", "pdiffc", "psubdiffcont",
         "nsubdiffcont", "polycont", "locali", "viali", "metal1", "via", "metal2", "via2", "metal3", "via3", "metal4"]


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 3)


@dataclass
class Canvas:
    """Rectangles (layer, x1, y1, x2, y2) and labels (name, layer, x1, y1, x2, y2, port)."""
    rects: list[tuple[str, float, float, float, float]] = field(default_factory=list)
    labels: list[tuple[str, str, float, float, float, float, bool]] = field(default_factory=list)

    def r(self, layer: str, x1: float, y1: float, x2: float, y2: float):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 - x1 <= 0 or y2 - y1 <= 0:
            raise ValueError(f"empty rectangle on {layer}: {x1} {y1} {x2} {y2}")
        self.rects.append((layer, x1, y1, x2, y2))

    def sq(self, layer: str, x: float, y: float, size: float):
        self.r(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, name: str, layer: str, x: float, y: float, half: float = 0.05, port: bool = True):
        self.labels.append((name, layer, snap(x - half), snap(y - half), snap(x + half), snap(y + half), port))

    def place(self, other: "Canvas", dx: float = 0.0, dy: float = 0.0, mx: bool = False, my: bool = False,
              rename: dict[str, str] | None = None, labels: bool = True):
        """Copy `other` into this canvas: mirrored first (mx: x -> -x, my: y -> -y), then translated.
        rename maps label names (labels not in it keep their name); labels=False drops them."""
        sx, sy = (-1 if mx else 1), (-1 if my else 1)
        for lay, x1, y1, x2, y2 in other.rects:
            self.r(lay, dx + sx * x1, dy + sy * y1, dx + sx * x2, dy + sy * y2)
        if labels:
            for name, lay, x1, y1, x2, y2, port in other.labels:
                n = (rename or {}).get(name, name)
                if n is None:
                    continue
                xa, xb = sorted((snap(dx + sx * x1), snap(dx + sx * x2)))
                ya, yb = sorted((snap(dy + sy * y1), snap(dy + sy * y2)))
                self.labels.append((n, lay, xa, ya, xb, yb, port))

    def rotate180(self, cx: float, cy: float) -> "Canvas":
        """A copy rotated by 180 degrees about (cx, cy)."""
        out = Canvas()
        out.place(self, 2 * cx, 2 * cy, mx=True, my=True)
        return out

    def bbox(self):
        xs = [c for r in self.rects for c in (r[1], r[3])]
        ys = [c for r in self.rects for c in (r[2], r[4])]
        return min(xs), min(ys), max(xs), max(ys)

    def layers(self) -> set[str]:
        return {r[0] for r in self.rects}


def tcl(cv: Canvas, cell: str, ports: list[str], gds: str | None = None, existing: bool = False) -> str:
    """Magic Tcl painting the canvas flat into `cell`: labels whose name is in `ports` become ports with
    that index (1-based, in the order given); other labels stay plain labels (named internal nets).
    existing=True: load `cell` from its .mag in the working directory (e.g. one holding subcell uses,
    written by the caller) and paint on top of it, instead of starting an empty cell."""
    head = [f"load {cell}"] if existing else [f"cellname rename (UNNAMED) {cell}", f"load {cell}"]
    out = ["drc off", "snap internal", *head, "box 0 0 0 0"]
    by: dict[str, list] = {}
    for lay, *c in cv.rects:
        by.setdefault(lay, []).append(c)
    unknown = set(by) - set(ORDER)
    if unknown:
        raise ValueError(f"layers not in the paint order: {unknown}")
    for lay in ORDER:
        for x1, y1, x2, y2 in sorted(set(map(tuple, by.get(lay, [])))):
            out.append(f"box {x1}um {y1}um {x2}um {y2}um; paint {lay}")
    seen = set()
    for name, lay, x1, y1, x2, y2, port in cv.labels:
        out.append(f"box {x1}um {y1}um {x2}um {y2}um; label {name} c {lay}")
        if port and name in ports and name not in seen:
            out.append(f"port make {ports.index(name) + 1}")
            seen.add(name)
    missing = [p for p in ports if p not in seen]
    if missing:
        raise ValueError(f"ports without a label: {missing}")
    out += ["select top cell", f"save {cell}"]
    if gds:
        out.append(f"gds write {gds}")
    return "\n".join(out)
