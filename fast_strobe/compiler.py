"""The compiler: `fast-strobe build --rows R --cols C --out DIR` (also `python -m fast_strobe build`).

Tiles our leaf cells into the periphery of an R-row, C-column SRAM block (C sense amps, one per data bit,
each with its offset-trim bank; one replica bitline column of R replica cells) and writes into DIR:

  <cell>.spice           the macro's netlist (our subcircuits only: sky130_fd_pr devices)
  <cell>.gds             built by make (DIR/Makefile): Magic writes the tiles, gdstk joins them
  <cell>.lef             size, pins with layers, obstructions
  <cell>_<corner>.lib    Liberty per corner (tt, ss, ff), characterized by ngspice
  <cell>.v               behavioural Verilog of the periphery
  datasheet.md + *.png   the datasheet; summary.json the sign-off results and timings per stage

Supported sizes (checked before anything is written): ROWS and COLS are integers, ROWS a multiple of 8
from 16 to 256 (the replica column's tap rows come every 8 cells; the replica is sized and measured
from 16 to 128 rows, up to 256 by the same law), COLS from 1 to 128. DIR must be creatable and
writable. Everything is written into a staging directory beside DIR and moved into place only when
every stage succeeded, so a failure leaves DIR as it was (absent, or untouched).
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
import shutil
import sys
import tempfile
import time
from pathlib import Path

ROWS_MIN, ROWS_MAX, ROWS_STEP = 16, 256, 8
COLS_MIN, COLS_MAX = 1, 128
CORNERS = ("tt", "ss", "ff")


class BuildError(Exception):
    """A bad input or a failed stage: reported as one clear line, exit status 2 (input) or 1 (stage)."""
    def __init__(self, msg: str, status: int = 2):
        super().__init__(msg)
        self.status = status


def _int(name: str, text: str) -> int:
    try:
        v = int(text, 10)
    except (TypeError, ValueError):
        raise BuildError(f"--{name} must be an integer, got {text!r}")
    return v


def check_size(rows: int, cols: int) -> None:
    if not ROWS_MIN <= rows <= ROWS_MAX or rows % ROWS_STEP:
        raise BuildError(f"--rows {rows} unsupported: a multiple of {ROWS_STEP} from {ROWS_MIN} to {ROWS_MAX}")
    if not COLS_MIN <= cols <= COLS_MAX:
        raise BuildError(f"--cols {cols} unsupported: from {COLS_MIN} to {COLS_MAX}")


def check_out(out: Path) -> Path:
    out = out.expanduser().absolute()
    if out.exists() and not out.is_dir():
        raise BuildError(f"--out {out} exists and is not a directory")
    parent = out.parent
    while not parent.exists():
        parent = parent.parent
    if not os.access(parent, os.W_OK | os.X_OK) or (out.exists() and not os.access(out, os.W_OK | os.X_OK)):
        raise BuildError(f"--out {out}: not writable")
    try:   # the permission bits are not the whole story (read-only mounts, root): try it
        probe = tempfile.mkdtemp(prefix=".fs-probe-", dir=parent)
        os.rmdir(probe)
    except OSError as e:
        raise BuildError(f"--out {out}: not writable ({e.strerror})")
    return out


# ---------------------------------------------------------------- cache

def cache_dir() -> Path:
    from . import pdk
    return pdk.BUILD / "cache"


def cache_load(name: str, key: str) -> dict | None:
    """A cached result (e.g. a Liberty characterization) or None if absent / for another key. A file that
    does not parse or whose checksum does not match is a corrupted cache: BuildError naming it."""
    p = cache_dir() / f"{name}.json"
    if not p.exists():
        return None
    try:
        x = json.loads(p.read_text())
        body = json.dumps(x["data"], sort_keys=True)
        ok = hashlib.sha256(body.encode()).hexdigest() == x["sha256"]
    except (ValueError, KeyError, TypeError):
        ok = False
    if not ok:
        raise BuildError(f"corrupted cache {p}: remove it (or `rm -r {cache_dir()}`) and build again")
    return x["data"] if x.get("key") == key else None


def cache_store(name: str, key: str, data: dict) -> None:
    p = cache_dir() / f"{name}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    body = json.dumps(data, sort_keys=True)
    tmp = p.with_suffix(".tmp")
    tmp.write_text(json.dumps({"key": key, "sha256": hashlib.sha256(body.encode()).hexdigest(), "data": data}))
    tmp.replace(p)


def check_sizing_cache() -> None:
    """build/sizing.json feeds every generator: refuse a corrupted one rather than guess."""
    from . import pdk
    p = pdk.BUILD / "sizing.json"
    if p.exists():
        try:
            x = json.loads(p.read_text())
            x["design"]["sa"]
        except (ValueError, KeyError, TypeError):
            raise BuildError(f"corrupted cache {p}: remove it (or run `make`) and build again")


# ---------------------------------------------------------------- the build

def cell_name(rows: int, cols: int) -> str:
    return f"fs_periphery_r{rows}_c{cols}"


def build(rows: int, cols: int, out: Path, corners=CORNERS, jobs: int | None = None) -> dict:
    check_size(rows, cols)
    out = check_out(out)
    check_sizing_cache()
    from . import macro
    stage = Path(tempfile.mkdtemp(prefix=f".{out.name}.staging-", dir=out.parent if out.parent.exists() else None))
    try:
        summary = macro.build(rows, cols, stage, cell_name(rows, cols), corners, jobs)
        if not summary.get("clean"):
            raise BuildError(f"sign-off failed: {summary.get('failures')}", status=1)
        if out.exists():
            old = out.with_name(f".{out.name}.old-{os.getpid()}")
            out.rename(old)
            stage.rename(out)
            shutil.rmtree(old, ignore_errors=True)
        else:
            out.parent.mkdir(parents=True, exist_ok=True)
            stage.rename(out)
        return summary
    finally:
        if stage.exists():
            shutil.rmtree(stage, ignore_errors=True)


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="fast-strobe build", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--rows", required=True, help=f"rows of the SRAM block ({ROWS_MIN}..{ROWS_MAX}, step {ROWS_STEP})")
    ap.add_argument("--cols", required=True, help=f"columns = sense amps ({COLS_MIN}..{COLS_MAX})")
    ap.add_argument("--out", required=True, help="output directory")
    ap.add_argument("--corners", default=",".join(CORNERS), help="Liberty corners")
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    t0 = time.perf_counter()
    try:
        rows, cols = _int("rows", a.rows), _int("cols", a.cols)
        corners = tuple(c for c in a.corners.split(",") if c)
        bad = [c for c in corners if c not in CORNERS]
        if bad or not corners:
            raise BuildError(f"--corners: unknown {bad or 'none given'} (choose from {', '.join(CORNERS)})")
        s = build(rows, cols, Path(a.out), corners, a.jobs)
    except BuildError as e:
        print(f"fast-strobe build: error: {e}", file=sys.stderr)
        return e.status
    print(f"fast-strobe build: {cell_name(rows, cols)} in {a.out} ({time.perf_counter() - t0:.0f} s)")
    for k, v in s.get("seconds", {}).items():
        print(f"  {k:<24} {v:8.1f} s")
    return 0
