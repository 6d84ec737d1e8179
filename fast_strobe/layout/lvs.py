"""netgen LVS with the kit's setup, and a strict parser of its report. netgen exits 0 whatever the
outcome, so the verdict is read from the report: PASS only if the top cells "match uniquely", the pin
lists are equivalent and there is no property error; anything else (including a report that cannot be
read) is FAIL."""
from __future__ import annotations

import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import pdk


@dataclass
class LvsResult:
    ok: bool
    reasons: list[str] = field(default_factory=list)
    report: Path | None = None
    seconds: float = 0.0

    @property
    def verdict(self) -> str:
        return "PASS" if self.ok else "FAIL"

    def summary(self) -> str:
        return f"LVS {self.verdict}" + (f": {'; '.join(self.reasons)}" if self.reasons else "")


def parse(report_text: str, cell: str) -> LvsResult:
    """Verdict from a netgen report (the text written to the output file)."""
    reasons = []
    t = report_text
    if not t.strip():
        return LvsResult(False, ["empty netgen report"])
    # the top cell is compared last; netgen ends the report with "Final result: ..."
    finals = re.findall(r"^Final result:\s*(.*?)\s*$", t, re.M)
    if not finals:
        reasons.append("no netgen final result in the report")
    elif finals[-1] != "Circuits match uniquely.":
        reasons.append(f"netgen: {finals[-1]}")
    if re.search(r"Netlists do not match", t):
        reasons.append("netlists do not match")
    if re.search(r"property errors", t, re.I):
        n = len(re.findall(r"^\s*\S+ vs\. \S+:\s*$|property.*mismatch", t, re.M))
        reasons.append("property errors" + (f" ({n})" if n else ""))
    if re.search(r"failed pin matching|Cell pin lists .*(?:not|altered)|Pin lists differ|"
                 r"Mismatch in number of pins|No matching pin|\*\*Mismatch\*\*", t, re.I):
        reasons.append("pin mismatch")
    if not re.search(r"Cell pin lists are equivalent\.", t):
        reasons.append("pin lists not reported equivalent")
    # the kit's primitive devices are placeholders by design; any other black-boxed cell is a failure
    boxed = set(re.findall(r"cell (\S+) (?:and Circuit 2 cell \S+ are black boxes|is a placeholder)", t))
    own = sorted(c for c in boxed if not c.startswith("sky130_fd_pr__"))
    if own:
        reasons.append(f"black-boxed cell(s): {', '.join(own)}")
    if not re.search(rf"\b{re.escape(cell)}\b", t):
        reasons.append(f"cell {cell} not in the report")
    return LvsResult(not reasons, sorted(set(reasons), key=reasons.index))


def run(layout_spice: Path, schematic_spice: Path, cell: str, workdir: Path, timeout: float = 600.0) -> LvsResult:
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / "lvs.out"
    if report.exists():
        report.unlink()
    setup = pdk.pdk_root() / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    cmd = ["netgen", "-batch", "lvs", f"{Path(layout_spice).resolve()} {cell}",
           f"{Path(schematic_spice).resolve()} {cell}", str(setup), str(report), "-json"]
    t0 = time.perf_counter()
    p = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True, timeout=timeout)
    (workdir / "lvs.log").write_text(p.stdout + p.stderr)
    text = report.read_text() if report.exists() else ""
    res = parse(text + "\n" + p.stdout, cell)
    res.report, res.seconds = report, time.perf_counter() - t0
    if p.returncode != 0:
        res.ok = False
        res.reasons.append(f"netgen exit {p.returncode}")
    return res
