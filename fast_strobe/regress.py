"""The regression: stages (tests, benches, spec check, layout sign-off) and planted faults, with one
summary table at the end: each check with its figure, limit and PASS/FAIL, each fault CAUGHT/MISSED,
and the time per stage. Exits 1 if any check fails or any fault is missed.

`python -m fast_strobe regress [--full] [--report reports/faults.md] [--only STAGE,...]`
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import figures as figs
from . import pdk
from . import spec as specmod


@dataclass
class Line:
    check: str
    figure: str
    limit: str
    status: str  # PASS FAIL PENDING CAUGHT MISSED


@dataclass
class Stage:
    name: str
    run: Callable[[bool], list[Line]]  # argument: full (sign-off) form
    seconds: float = 0.0
    lines: list[Line] = field(default_factory=list)
    error: str = ""


def _pytest(full: bool) -> list[Line]:
    args = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider"] + ([] if full else ["-m", "not slow"])
    p = subprocess.run(args, cwd=pdk.REPO, capture_output=True, text=True)
    sys.stdout.write(p.stdout[-4000:])
    m = re.search(r"(\d+) passed", p.stdout)
    f = re.search(r"(\d+) failed", p.stdout)
    e = re.search(r"(\d+) error", p.stdout)
    passed, failed, errors = (int(x.group(1)) if x else 0 for x in (m, f, e))
    ok = p.returncode == 0 and passed > 0
    return [Line("pytest", f"{passed} passed, {failed} failed, {errors} errors", "all pass", "PASS" if ok else "FAIL")]


def spec_lines(records: list[dict], corners=("tt", "ss", "ff"), delivered_only=True) -> list[Line]:
    s = specmod.load()
    out = []
    checks = specmod.check(s, records, list(corners), None, delivered_only)
    pending = [c for c in checks if c.status == "PENDING"]
    if pending:
        ids = sorted({c.row.id for c in pending})
        out.append(Line(f"{len(pending)} checks of undelivered blocks", ", ".join(ids), "see spec/spec.toml `delivered`",
                        "PENDING"))
    for c in (c for c in checks if c.status != "PENDING"):
        fig = "—" if c.worst is None else f"{c.worst:.4g} {c.row.unit} (n={c.samples})"
        out.append(Line(f"{c.row.id} [{c.corner}/{c.view}]", fig, f"{c.row.limit_text()} (brief {c.row.brief})",
                        c.status if c.status != "MISSING" else "FAIL"))
    return out


def row_status(rid: str, value: float | None) -> str:
    """PASS/FAIL against the row if its block is delivered; OPEN (shown, not gating) if it is not."""
    s = specmod.load()
    ok = value is not None and s.row(rid).margin(value) >= 0
    if s.row(rid).block not in s.delivered:
        return "OPEN" + ("" if ok else " (fails)")
    return "PASS" if ok else "FAIL"


def row_line(rid: str, corner: str, value: float | None, unit: str, note: str = "", view: str = "schematic",
             none: str = "no decision") -> Line:
    """A bench figure held against its spec row, with the brief's figure beside the limit."""
    row = specmod.load().row(rid)
    fig = none if value is None else f"{value:.4g} {unit}{note}"
    return Line(f"{rid} [{corner}/{view}]", fig, f"{row.limit_text()} (brief {row.brief})", row_status(rid, value))


def _spec(full: bool) -> list[Line]:
    return spec_lines(figs.load(), corners=("tt", "ss", "ff"), delivered_only=not full)


STAGES: list[Stage] = [Stage("unit tests (pytest)", _pytest), Stage("spec check", _spec)]


@dataclass
class Fault:
    name: str
    check: str                         # which check must reject it
    run: Callable[[Path], tuple[bool, str]]  # -> (caught, figure text); gets a scratch directory
    brief: bool = False                # one of the brief's five


FAULTS: list[Fault] = []


def register_fault(f: Fault) -> None:
    FAULTS.append(f)


def _load_plugins() -> None:
    """Blocks add their stages and faults here (import side effect keeps this file block-agnostic)."""
    import importlib
    for mod in ("fast_strobe.blocks.bitcell.regress", "fast_strobe.blocks.sense_amp.regress",
                "fast_strobe.blocks.replica.regress", "fast_strobe.blocks.trim.regress",
                "fast_strobe.blocks.array.regress", "fast_strobe.blocks.periphery.regress"):
        try:
            importlib.import_module(mod)
        except ModuleNotFoundError as e:
            if e.name != mod:
                raise


def table(stages: list[Stage], faults: list[tuple[Fault, bool, str, float]]) -> str:
    rows = [("stage", "check", "figure", "limit", "status")]
    for st in stages:
        for ln in st.lines:
            rows.append((st.name, ln.check, ln.figure, ln.limit, ln.status))
        if st.error:
            rows.append((st.name, "stage", st.error[:80], "runs", "FAIL"))
    for f, caught, fig, _ in faults:
        rows.append(("faults", f"{f.name} -> {f.check}", fig, "rejected", "CAUGHT" if caught else "MISSED"))
    md = ["| " + " | ".join(rows[0]) + " |", "|" + "---|" * len(rows[0])]
    md += ["| " + " | ".join(str(c).replace("|", "/") for c in r) + " |" for r in rows[1:]]
    md += ["", "| stage | seconds |", "|---|---|"]
    md += [f"| {st.name} | {st.seconds:.1f} |" for st in stages]
    md += [f"| fault: {f.name} | {t:.1f} |" for f, _, _, t in faults]
    return "\n".join(md)


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="fast_strobe regress", description=__doc__)
    ap.add_argument("--full", action="store_true", help="sign-off forms")
    ap.add_argument("--report", help="also write the summary table (markdown) here")
    ap.add_argument("--only", help="comma-separated stage names (prefix match)")
    ap.add_argument("--no-faults", action="store_true")
    ap.add_argument("--faults", help="run only the faults whose name contains one of these (comma-separated)")
    a = ap.parse_args(argv)
    if not a.full and "FAST_STROBE_FIGURES" not in os.environ:
        # the short run measures into its own file; reports/figures.json holds sign-off figures only
        ci = pdk.BUILD / "ci" / "figures.json"
        ci.unlink(missing_ok=True)
        os.environ["FAST_STROBE_FIGURES"] = str(ci)
    print(f"figures: {figs.default_path()}")
    _load_plugins()
    chosen = [s for s in STAGES if not a.only or any(s.name.startswith(o) for o in a.only.split(","))]
    chosen.sort(key=lambda s: s.name == "spec check")  # the spec check reads what the other stages measured
    t_all = time.perf_counter()
    for st in chosen:
        print(f"== stage: {st.name}", flush=True)
        t0 = time.perf_counter()
        try:
            st.lines = st.run(a.full)
        except Exception as e:  # a stage that crashes is a failed check, reported, not hidden
            st.error = f"{type(e).__name__}: {e}"
            print(st.error, flush=True)
        st.seconds = time.perf_counter() - t0
    results = []
    if not a.no_faults:
        for f in FAULTS:
            if a.faults and not any(k in f.name for k in a.faults.split(",")):
                continue
            print(f"== fault: {f.name}", flush=True)
            t0 = time.perf_counter()
            with tempfile.TemporaryDirectory(prefix="fault_" + re.sub(r"[^\w.-]+", "_", f.name) + "_") as d:
                old = os.environ.get("FAST_STROBE_FIGURES")
                os.environ["FAST_STROBE_FIGURES"] = str(Path(d) / "figures.json")
                try:
                    caught, fig = f.run(Path(d))
                except Exception as e:
                    caught, fig = False, f"crashed: {type(e).__name__}: {str(e)[:60]}"
                finally:
                    if old is None:
                        os.environ.pop("FAST_STROBE_FIGURES", None)
                    else:
                        os.environ["FAST_STROBE_FIGURES"] = old
            results.append((f, caught, fig, time.perf_counter() - t0))
    text = table(chosen, results)
    print("\n== summary\n" + text + f"\n\ntotal {time.perf_counter() - t_all:.0f} s")
    if a.report:
        Path(a.report).write_text("# Regression summary\n\nGenerated by `python -m fast_strobe regress"
                                  + (" --full" if a.full else "") + "`.\n\n" + text + "\n")
    bad = [ln for st in chosen for ln in st.lines if ln.status == "FAIL"] + [st for st in chosen if st.error]
    missed = [f for f, caught, _, _ in results if not caught]
    n_pass = sum(ln.status == "PASS" for st in chosen for ln in st.lines) + sum(c for _, c, _, _ in results)
    print(f"regress: {n_pass} passed, {len(bad) + len(missed)} failed")
    return 1 if bad or missed else 0
