"""reports/figures.json: every measured figure, machine-readable, one record per
(figure, block, corner, view, condition). Benches upsert; the spec checker reads."""
from __future__ import annotations

import json
import math
import os
from pathlib import Path

from . import pdk

COMMITTED = pdk.REPO / "reports" / "figures.json"


def default_path() -> Path:
    """FAST_STROBE_FIGURES redirects recording (CI's short run, a bench under development, a fault run)."""
    return Path(os.environ.get("FAST_STROBE_FIGURES", COMMITTED))
FIELDS = ("figure", "block", "corner", "view", "value", "unit", "samples", "command")


def _key(r: dict) -> tuple:
    return (r["figure"], r["block"], r["corner"], r["view"], r.get("condition", ""))


def load(path: Path | str | None = None) -> list[dict]:
    p = Path(path) if path else default_path()
    if not p.exists():
        return []
    data = json.loads(p.read_text())
    recs = data["figures"] if isinstance(data, dict) else data
    for r in recs:
        missing = [f for f in FIELDS if f not in r]
        if missing:
            raise ValueError(f"{p}: record {r} lacks {missing}")
    return recs


def record(figure: str, block: str, corner: str, view: str, value: float, unit: str, samples: int,
           command: str, condition: str = "", path: Path | str | None = None, **extra) -> dict:
    """Insert or replace one figure. A NaN or infinite value is refused: a bench that could not
    measure must raise, not record."""
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"refusing to record non-finite {figure}={value} ({block}, {corner}, {view})")
    rec = dict(figure=figure, block=block, corner=corner, view=view, value=value, unit=unit,
               samples=int(samples), command=command, **({"condition": condition} if condition else {}), **extra)
    recs = [r for r in load(path) if _key(r) != _key(rec)]
    recs.append(rec)
    recs.sort(key=_key)
    p = Path(path) if path else default_path()
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(".tmp")
    tmp.write_text(json.dumps({"figures": recs}, indent=1, ensure_ascii=False) + "\n")
    tmp.replace(p)
    return rec
