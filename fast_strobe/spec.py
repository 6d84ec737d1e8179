"""The specification table (spec/spec.toml) and the checker that holds measured figures against it.

`python -m fast_strobe spec [FIGURES] [--corners tt,ss,ff] [--views schematic] [--delivered]`
prints every row with the brief's figure beside the limit in force, the worst value per corner and
view, the margin and PASS/FAIL, and exits 1 if any checked row fails or has no measurement.
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import figures as figs
from . import pdk

SPEC = pdk.REPO / "spec" / "spec.toml"


@dataclass
class Row:
    id: str
    figure: str
    unit: str
    brief: str
    reason: str
    corners: list[str]
    views: list[str]
    block: str
    issue: int
    min: float | None = None
    max: float | None = None
    brief_min: float | None = None
    brief_max: float | None = None
    kind: str = "limit"

    @property
    def revised(self) -> bool:
        return (self.min, self.max) != (self.brief_min, self.brief_max)

    def limit_text(self, lo=None, hi=None) -> str:
        lo = self.min if lo is None and hi is None else lo
        hi = self.max if hi is None and lo is self.min else hi
        u = f" {self.unit}" if self.unit else ""
        if lo is not None and hi is not None:
            return f"{lo:g}–{hi:g}{u}"
        if lo is not None:
            return f"≥ {lo:g}{u}"
        if hi is not None:
            return f"≤ {hi:g}{u}"
        return "—"

    def margin(self, value: float) -> float:
        """Distance inside the limit (negative = outside), in the row's unit."""
        m = []
        if self.min is not None:
            m.append(value - self.min)
        if self.max is not None:
            m.append(self.max - value)
        return min(m)


@dataclass
class Spec:
    rows: list[Row]
    delivered: list[str] = field(default_factory=list)
    review: str = ""

    def row(self, rid: str) -> Row:
        for r in self.rows:
            if r.id == rid:
                return r
        raise KeyError(rid)


def load(path: Path | str = SPEC) -> Spec:
    d = tomllib.loads(Path(path).read_text())
    rows = []
    for r in d["row"]:
        row = Row(**r)
        if row.min is None and row.max is None:
            raise ValueError(f"row {row.id}: no limit")
        if row.revised and not row.reason.strip():
            raise ValueError(f"row {row.id}: limit revised without a written reason")
        for c in row.corners:
            if c != "-":
                pdk.corner(c)
        rows.append(row)
    ids = [r.id for r in rows]
    if len(set(ids)) != len(ids):
        raise ValueError("duplicate row ids")
    return Spec(rows, list(d.get("delivered", [])), d.get("review", ""))


@dataclass
class Check:
    row: Row
    corner: str
    view: str
    worst: float | None
    margin: float | None
    samples: int
    status: str  # PASS FAIL MISSING PENDING


def _worst(row: Row, values: list[float]) -> float:
    return min(values, key=row.margin)


def check(spec: Spec, records: list[dict], corners=None, views=None, delivered_only=False) -> list[Check]:
    out = []
    for row in spec.rows:
        pending = delivered_only and row.block not in spec.delivered
        rc = [c for c in row.corners if corners is None or c == "-" or c in corners]
        rv = [v for v in row.views if views is None or v in views]
        for view in rv:
            for corner in rc:
                if row.kind == "supply_coverage":
                    out.append(_supply(spec, row, records, corner, view, pending))
                    continue
                vals = [r for r in records if r["figure"] == row.id and r["corner"] == corner and r["view"] == view]
                if pending:
                    out.append(Check(row, corner, view, None, None, 0, "PENDING"))
                elif not vals:
                    out.append(Check(row, corner, view, None, None, 0, "MISSING"))
                else:
                    w = _worst(row, [r["value"] for r in vals])
                    m = row.margin(w)
                    out.append(Check(row, corner, view, w, m, min(r["samples"] for r in vals),
                                     "PASS" if m >= 0 else "FAIL"))
    return out


def _supply(spec, row, records, corner, view, pending) -> Check:
    """VDD row: the corner's supply must lie in the range and every other row of a delivered block
    must have been measured at that corner (so the table holds at that supply)."""
    if pending:
        return Check(row, corner, view, None, None, 0, "PENDING")
    vdd = pdk.corner(corner).vdd
    others = [r for r in spec.rows if r.kind != "supply_coverage" and corner in r.corners and view in r.views
              and (r.block in spec.delivered)]
    have = {(x["figure"]) for x in records if x["corner"] == corner and x["view"] == view}
    missing = [r.id for r in others if r.id not in have]
    if not others or missing:
        return Check(row, corner, view, vdd, None, 0, "MISSING")
    m = row.margin(vdd)
    return Check(row, corner, view, vdd, m, 1, "PASS" if m >= 0 else "FAIL")


def table(checks: list[Check]) -> str:
    hdr = f"{'row':<15} {'brief':<30} {'in force':<14} {'corner':<7} {'view':<10} {'worst':>10} {'margin':>10} {'n':>4}  status"
    lines = [hdr, "-" * len(hdr)]
    for c in checks:
        w = "—" if c.worst is None else f"{c.worst:.4g}"
        m = "—" if c.margin is None else f"{c.margin:+.4g}"
        lines.append(f"{c.row.id:<15} {c.row.brief[:30]:<30} {c.row.limit_text():<14} {c.corner:<7} {c.view:<10} "
                     f"{w:>10} {m:>10} {c.samples:>4}  {c.status}"
                     + (f" (benches arrive with issue #{c.row.issue})" if c.status == "PENDING" else ""))
    return "\n".join(lines)


def main(argv: list[str]) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="fast_strobe spec", description=__doc__)
    ap.add_argument("figures", nargs="?", default=None, help="default: $FAST_STROBE_FIGURES or reports/figures.json")
    ap.add_argument("--spec", default=str(SPEC))
    ap.add_argument("--corners", help="comma-separated corners to check (default: each row's own)")
    ap.add_argument("--views", help="comma-separated views to check (default: each row's own)")
    ap.add_argument("--delivered", action="store_true",
                    help="check only rows of blocks listed as delivered in the spec (CI); others PENDING")
    a = ap.parse_args(argv)
    spec = load(a.spec)
    checks = check(spec, figs.load(a.figures), a.corners.split(",") if a.corners else None,
                   a.views.split(",") if a.views else None, a.delivered)
    print(table(checks))
    bad = [c for c in checks if c.status in ("FAIL", "MISSING")]
    n = {s: sum(c.status == s for c in checks) for s in ("PASS", "FAIL", "MISSING", "PENDING")}
    print(f"spec: {n['PASS']} pass, {n['FAIL']} fail, {n['MISSING']} missing, {n['PENDING']} pending")
    return 1 if bad else 0
