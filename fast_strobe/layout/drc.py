"""Design-rule checks with both decks: Magic `drc(full)` and the kit's KLayout deck sky130A_mr.drc with
feol, beol and offgrid on. Both return a DrcResult; `clean` is True only when the deck ran to its end
and reported zero errors (a deck that did not run is an exception, never a pass)."""
from __future__ import annotations

import re
import subprocess
import time
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import pdk
from . import magic


class DrcError(RuntimeError):
    pass


@dataclass
class DrcResult:
    deck: str
    count: int
    by_rule: dict[str, int] = field(default_factory=dict)
    seconds: float = 0.0
    report: Path | None = None

    @property
    def clean(self) -> bool:
        return self.count == 0

    def summary(self) -> str:
        rules = ", ".join(f"{k}: {v}" for k, v in sorted(self.by_rule.items()))
        return f"{self.deck}: {self.count} error(s)" + (f" ({rules})" if rules else "")


def magic_drc(workdir: Path, cell: str) -> DrcResult:
    """Full Magic DRC of `cell` (read from workdir/<cell>.mag)."""
    body = f"""
load {cell}
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set n [drc list count total]
puts "FS_DRC_COUNT $n"
foreach {{why boxes}} [drc listall why] {{ puts "FS_DRC_WHY [llength $boxes] $why" }}
"""
    run = magic.run(body, workdir, "drc_magic")
    m = re.search(r"FS_DRC_COUNT\s+(\d+)", run.log)
    if not m:
        raise DrcError(f"Magic DRC printed no count (log {workdir / 'drc_magic.log'})")
    by = {}
    for line in run.log.splitlines():
        mm = re.match(r"FS_DRC_WHY (\d+) (.*)", line)
        if mm:
            by[mm.group(2).strip()] = by.get(mm.group(2).strip(), 0) + int(mm.group(1))
    # `drc list count total` counts error types in some versions: report the error boxes
    count = max(int(m.group(1)), sum(by.values()))
    (workdir / "drc_magic.txt").write_text(f"count {count}\n" + "".join(f"{v} {k}\n" for k, v in by.items()))
    return DrcResult("magic drc(full)", count, by, run.seconds, workdir / "drc_magic.txt")


def klayout_drc(gds: Path, report: Path | None = None, timeout: float = 1800.0) -> DrcResult:
    """The kit's sky130A_mr.drc on a GDS, feol/beol/offgrid on; counts the items of the report."""
    gds = Path(gds)
    report = Path(report or gds.with_suffix(".lyrdb"))
    if report.exists():
        report.unlink()
    deck = pdk.pdk_root() / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"]
    t0 = time.perf_counter()
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout)
    dt = time.perf_counter() - t0
    (report.parent / (report.stem + ".log")).write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not report.exists():
        raise DrcError(f"KLayout DRC failed (exit {p.returncode}):\n" + "\n".join((p.stdout + p.stderr).splitlines()[-15:]))
    log = p.stdout + p.stderr
    if "FEOL" not in log.upper() or "BEOL" not in log.upper():
        raise DrcError("KLayout DRC log does not show the FEOL and BEOL sections running")
    root = ET.parse(report).getroot()
    cats = Counter()
    for item in root.iter("item"):
        c = item.findtext("category") or "?"
        cats[c.strip("'\"")] += 1
    return DrcResult("klayout sky130A_mr.drc", sum(cats.values()), dict(cats), dt, report)
