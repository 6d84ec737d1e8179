"""Read a generated leaf cell back from its Magic .mag file (rectangles per Magic type, port labels, bounding
box, all in Magic internal units of 5 nm, `magscale 1 2`) and answer the questions a tiler asks: which
shapes are on the net of a pin (connectivity through li/met1..met4 and their contacts), and where a via
stack or a metal wire can land on that net without coming near another net's shapes.

The tiler never uses a hard-coded coordinate of a leaf: everything it needs (cell outline, pin positions,
free routing space) comes from here, so a leaf regenerated with other sizes is tiled the same way.
Clearances are the generator's own drawing rules (the two DRC decks are the sign-off)."""
from __future__ import annotations

import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

UNIT = 0.005          # um per internal unit (magscale 1 2)

# which conductor "layers" a Magic type belongs to (a contact type belongs to both layers it joins)
LAYERS = {
    "locali": ("li",), "viali": ("li", "m1"), "ndiffc": ("li",), "pdiffc": ("li",), "psubdiffcont": ("li",),
    "nsubdiffcont": ("li",), "polycont": ("li",),
    "metal1": ("m1",), "via1": ("m1", "m2"), "via": ("m1", "m2"),
    "metal2": ("m2",), "via2": ("m2", "m3"),
    "metal3": ("m3",), "via3": ("m3", "m4"), "mimcap": ("m3",),
    "metal4": ("m4",), "mimcapcontact": ("m4",),
}
LABEL_LAYER = {"metal1": "m1", "metal2": "m2", "metal3": "m3", "metal4": "m4", "locali": "li"}


def u(v_um: float) -> int:
    """um -> internal units (5 nm grid)."""
    return int(round(v_um / UNIT))


def um(v: int) -> float:
    return round(v * UNIT, 3)


Rect = tuple[int, int, int, int]


def touch(a: Rect, b: Rect) -> bool:
    """Overlap or share an edge segment (corner contact does not connect)."""
    ox = min(a[2], b[2]) - max(a[0], b[0])
    oy = min(a[3], b[3]) - max(a[1], b[1])
    return ox >= 0 and oy >= 0 and (ox > 0 or oy > 0)


def gap(a: Rect, b: Rect) -> float:
    """Euclidean distance between two rectangles (0 if they touch or overlap), internal units."""
    dx = max(0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0, max(a[1], b[1]) - min(a[3], b[3]))
    return (dx * dx + dy * dy) ** 0.5


class _Index:
    """Rectangles binned on a coarse grid, for near-neighbour queries."""

    def __init__(self, rects: list[Rect], b: int = 400):
        self.b, self.rects, self.bins = b, rects, defaultdict(list)
        for i, r in enumerate(rects):
            for bx in range(r[0] // b, r[2] // b + 1):
                for by in range(r[1] // b, r[3] // b + 1):
                    self.bins[(bx, by)].append(i)

    def near(self, r: Rect, margin: int) -> set[int]:
        b, out = self.b, set()
        for bx in range((r[0] - margin) // b, (r[2] + margin) // b + 1):
            for by in range((r[1] - margin) // b, (r[3] + margin) // b + 1):
                out.update(self.bins.get((bx, by), ()))
        return out


@dataclass
class Label:
    name: str
    layer: str          # Magic type
    rect: Rect
    port: int | None = None

    @property
    def centre(self) -> tuple[int, int]:
        return (self.rect[0] + self.rect[2]) // 2, (self.rect[1] + self.rect[3]) // 2


@dataclass
class Leaf:
    name: str
    timestamp: int
    rects: list[tuple[str, Rect]] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)

    # ---- reading ------------------------------------------------------------------------------------
    @classmethod
    def read(cls, mag: Path) -> "Leaf":
        text = Path(mag).read_text()
        m = re.search(r"^timestamp (\d+)", text, re.M)
        if not re.search(r"^magscale 1 2$", text, re.M):
            raise ValueError(f"{mag}: expected magscale 1 2")
        leaf = cls(Path(mag).stem, int(m.group(1)) if m else 0)
        layer = None
        last = None
        for line in text.splitlines():
            if line.startswith("<< "):
                layer = line[3:-3].strip()
                continue
            p = line.split()
            if not p:
                continue
            if p[0] == "rect" and layer not in ("labels", "end", None):
                leaf.rects.append((layer, tuple(int(v) for v in p[1:5])))
            elif p[0] in ("rlabel", "flabel"):
                # rlabel <type> [s] x1 y1 x2 y2 <pos> <text>
                q = p[1:]
                if q[1] == "s":
                    q = [q[0]] + q[2:]
                last = Label(q[-1], q[0], tuple(int(v) for v in q[1:5]))
                leaf.labels.append(last)
            elif p[0] == "port" and last is not None:
                last.port = int(p[1])
            elif p[0] == "use":
                raise ValueError(f"{mag}: leaf has subcells; not supported")
        if not leaf.rects:
            raise ValueError(f"{mag}: no paint")
        leaf._nets = None
        return leaf

    @property
    def bbox(self) -> Rect:
        xs = [c for _, r in self.rects for c in (r[0], r[2])]
        ys = [c for _, r in self.rects for c in (r[1], r[3])]
        return min(xs), min(ys), max(xs), max(ys)

    def bbox_of(self, types: tuple[str, ...]) -> Rect | None:
        rs = [r for t, r in self.rects if t in types]
        if not rs:
            return None
        return min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs)

    def label(self, name: str) -> Label:
        ls = [l for l in self.labels if l.name == name]
        if not ls:
            raise KeyError(f"{self.name}: no label {name}")
        return ls[0]

    def ports(self) -> list[str]:
        return [l.name for l in sorted((l for l in self.labels if l.port), key=lambda l: l.port)]

    # ---- connectivity -----------------------------------------------------------------------------------
    def _connect(self):
        parent = list(range(len(self.rects)))

        def find(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        per_layer = defaultdict(list)
        for i, (t, r) in enumerate(self.rects):
            for lay in LAYERS.get(t, ()):
                per_layer[lay].append(i)
        for lay, ids in per_layer.items():
            idx = _Index([self.rects[i][1] for i in ids])
            for k, i in enumerate(ids):
                for j in idx.near(self.rects[i][1], 0):
                    if j > k and touch(self.rects[i][1], self.rects[ids[j]][1]):
                        a, b = find(i), find(ids[j])
                        if a != b:
                            parent[a] = b
        self._root = [find(i) for i in range(len(self.rects))]
        self._per_layer = per_layer

    def net_of(self, name: str) -> set[int]:
        """Indices of the rectangles on the net of label `name` (all labels of that name)."""
        if getattr(self, "_root", None) is None:
            self._connect()
        roots = set()
        for l in self.labels:
            if l.name != name:
                continue
            lay = LABEL_LAYER.get(l.layer)
            cx, cy = l.centre
            for i in self._per_layer.get(lay, ()):
                r = self.rects[i][1]
                if r[0] <= cx <= r[2] and r[1] <= cy <= r[3]:
                    roots.add(self._root[i])
        if not roots:
            raise KeyError(f"{self.name}: label {name} is on no {name} shape")
        return {i for i, rt in enumerate(self._root) if rt in roots}

    def shapes(self, lay: str, net: set[int] | None = None, exclude: set[int] | None = None) -> list[Rect]:
        """Rectangles on conductor layer `lay` (m1, m2, ...); only those in `net`, or all but `exclude`."""
        ids = self._per_layer.get(lay, ()) if getattr(self, "_per_layer", None) else None
        if ids is None:
            self._connect()
            ids = self._per_layer.get(lay, ())
        if net is not None:
            return [self.rects[i][1] for i in ids if i in net]
        return [self.rects[i][1] for i in ids if not exclude or i not in exclude]

    def type_shapes(self, types: tuple[str, ...]) -> list[Rect]:
        return [r for t, r in self.rects if t in types]


class Obstacles:
    """Other nets' shapes per conductor layer (a leaf, optionally repeated at a pitch so that its
    neighbours' shapes count), plus shapes added by the tiler; `clear(lay, rect, space)` answers whether
    a new rectangle keeps `space` from all of them."""

    def __init__(self):
        self.by: dict[str, list[Rect]] = defaultdict(list)
        self._idx: dict[str, _Index] = {}

    def add(self, lay: str, rects, dx: int = 0, dy: int = 0):
        for r in rects:
            self.by[lay].append((r[0] + dx, r[1] + dy, r[2] + dx, r[3] + dy))
        self._idx.pop(lay, None)

    def clear(self, lay: str, r: Rect, space: int) -> bool:
        if lay not in self._idx:
            self._idx[lay] = _Index(self.by.get(lay, []))
        idx = self._idx[lay]
        return all(gap(r, idx.rects[i]) >= space for i in idx.near(r, space))


def covered(r: Rect, rects: list[Rect], step: int = 5) -> bool:
    """True if every grid point of r (step apart, edges included) lies in some rectangle of rects."""
    cand = [s for s in rects if s[0] <= r[2] and s[2] >= r[0] and s[1] <= r[3] and s[3] >= r[1]]
    if not cand:
        return False
    xs = list(range(r[0], r[2], step)) + [r[2]]
    ys = list(range(r[1], r[3], step)) + [r[3]]
    return all(any(s[0] <= x <= s[2] and s[1] <= y <= s[3] for s in cand) for x in xs for y in ys)
