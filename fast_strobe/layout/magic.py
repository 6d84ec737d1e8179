"""Run Magic in batch on a generated Tcl body. A Tcl error would silently end the script with exit
status 0, so the body runs inside `catch`, and the runner requires its own end marker: any Tcl error,
a missing marker or a non-zero exit is a MagicError."""
from __future__ import annotations

import os
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from .. import pdk

DONE = "FS_MAGIC_DONE"


class MagicError(RuntimeError):
    pass


@dataclass
class MagicRun:
    log: str
    seconds: float
    script: Path


def rcfile() -> Path:
    return pdk.pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"


def run(body: str, workdir: Path, name: str = "script", timeout: float = 1800.0) -> MagicRun:
    """Run `body` (Tcl) in magic -dnull in `workdir`. Returns the log; raises MagicError on failure."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / f"{name}.tcl"
    script.write_text(
        "if {[catch {\n" + body + f"\n}} fs_err]}} {{\n  puts \"FS_TCL_ERROR: $fs_err\"\n  exit 3\n}}\n"
        f"puts \"{DONE}\"\nexit 0\n")
    t0 = time.perf_counter()
    try:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), script.name],
                           cwd=workdir, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                           timeout=timeout, env={**os.environ, "PDK_ROOT": str(pdk.pdk_root())})
    except subprocess.TimeoutExpired as e:
        raise MagicError(f"magic {name}: timed out after {timeout:g} s") from e
    log = p.stdout + "\n" + p.stderr
    (workdir / f"{name}.log").write_text(log)
    dt = time.perf_counter() - t0
    if "FS_TCL_ERROR" in log:
        line = next(l for l in log.splitlines() if "FS_TCL_ERROR" in l)
        raise MagicError(f"magic {name}: {line.strip()} (log {workdir / (name + '.log')})")
    if p.returncode != 0 or DONE not in log:
        raise MagicError(f"magic {name}: exit {p.returncode}, end marker {'found' if DONE in log else 'missing'}"
                         f" (log {workdir / (name + '.log')})\n" + "\n".join(log.splitlines()[-15:]))
    return MagicRun(log, dt, script)
