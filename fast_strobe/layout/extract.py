"""Magic extraction of a generated cell: the LVS netlist (devices only), C-only parasitics and R+C
parasitics. Every variant is a .subckt with the cell's ports in the port order, usable as a `dut`."""
from __future__ import annotations

import re
from pathlib import Path

from . import magic

MODES = ("lvs", "c", "rc")


def extract(workdir: Path, cell: str, mode: str = "lvs", ground: str = "VSS", c_only: Path | None = None) -> Path:
    """Extract workdir/<cell>.mag. mode: 'lvs' (devices), 'c' (+ all coupling/ground C), 'rc' (+ R; ground
    capacitance corrected to the C-only values, see fix_rc_ground_caps). Returns the SPICE file; raises if
    it lacks the subckt. c_only: an existing C-only extraction of the same layout (else one is made)."""
    if mode not in MODES:
        raise ValueError(mode)
    workdir = Path(workdir)
    out = f"{cell}.{mode}.spice"
    sub = workdir / f"ext_{mode}"
    sub.mkdir(parents=True, exist_ok=True)
    for f in (workdir / f"{cell}.mag",):
        (sub / f.name).write_bytes(f.read_bytes())
    if mode == "lvs":
        body = f"load {cell}\nselect top cell\nextract all\next2spice lvs\next2spice -o {out}\n"
    elif mode == "c":
        body = (f"load {cell}\nselect top cell\nextract all\next2spice lvs\next2spice hierarchy off\next2spice subcircuit top on\n"
                f"ext2spice cthresh 0\next2spice -o {out}\n")
    else:  # the maintainer's recipe (magic issue #528): resistance extraction inside `extract`
        body = (f"load {cell}\nselect top cell\nextract do resistance\nextract all\next2spice lvs\n"
                f"ext2spice hierarchy off\next2spice subcircuit top on\next2spice cthresh 0\next2spice rthresh 0\next2spice extresist on\n"
                f"ext2spice -o {out}\n")
    magic.run(body, sub, f"extract_{mode}")
    path = sub / out
    text = path.read_text() if path.exists() else ""
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\b", text, re.M):
        raise magic.MagicError(f"extraction ({mode}) produced no .subckt {cell} in {path}")
    if mode == "rc":
        raw = path.with_name(f"{cell}.rc_raw.spice")
        raw.write_text(text)
        report = fix_rc_ground_caps(raw, c_only or extract(workdir, cell, "c"), path, ground)
        (sub / "rc_ground_fix.txt").write_text("".join(f"{k} {v[0]:.4f} -> {v[1]:.4f} fF\n" for k, v in report.items()))
    return path


_UNIT = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6}


def _cap_lines(text: str):
    """(index, name, node a, node b, farads) of every C line."""
    out = []
    for i, line in enumerate(text.splitlines()):
        if line[:1] and line[0] in "Cc":
            p = line.split()
            m = re.match(r"([-+.\deE]+)([a-zA-Z]?)", p[3])
            out.append((i, p[0], p[1], p[2], float(m.group(1)) * _UNIT.get(m.group(2).lower(), 1.0)))
    return out


def _base(node: str) -> str:
    return node.split(".")[0].rstrip("#")


def cap_totals(spice: Path, ground: str = "VSS") -> tuple[dict[str, float], dict[tuple[str, str], float]]:
    """Per net: capacitance to `ground`; per net pair: coupling (F). Sub-nodes (NET.n3, NET.t1) count as NET."""
    to_gnd, couple = {}, {}
    for _, _, a, b, v in _cap_lines(Path(spice).read_text()):
        na, nb = _base(a), _base(b)
        if na == nb:
            continue
        if ground in (na, nb):
            n = nb if na == ground else na
            to_gnd[n] = to_gnd.get(n, 0.0) + v
        else:
            k = tuple(sorted((na, nb)))
            couple[k] = couple.get(k, 0.0) + v
    return to_gnd, couple


def fix_rc_ground_caps(rc_raw: Path, c_only: Path, out: Path, ground: str = "VSS") -> dict[str, tuple[float, float]]:
    """Work around magic issue #550: `extresist` keeps every coupling capacitor and also adds its value to
    the ground capacitance of both nets. Scale each net's distributed capacitors to ground so that the
    net's total to ground equals the C-only extraction of the same layout; coupling capacitors are kept.
    Raises if the corrected netlist's per-net totals (ground and coupling) differ from the C-only one."""
    text = Path(rc_raw).read_text()
    lines = text.splitlines()
    c_gnd, c_cpl = cap_totals(c_only, ground)
    r_gnd, _ = cap_totals(rc_raw, ground)
    scale = {n: (c_gnd.get(n, 0.0) / v if v > 0 else 1.0) for n, v in r_gnd.items()}
    for i, name, a, b, v in _cap_lines(text):
        na, nb = _base(a), _base(b)
        if na != nb and ground in (na, nb):
            n = nb if na == ground else na
            lines[i] = f"{name} {a} {b} {v * scale[n] * 1e15:.6g}f"
    Path(out).write_text("\n".join(lines) + "\n")
    f_gnd, f_cpl = cap_totals(out, ground)
    bad = [n for n in set(c_gnd) | set(f_gnd) if abs(c_gnd.get(n, 0) - f_gnd.get(n, 0)) > 1e-3 * max(c_gnd.get(n, 0), 1e-17)]
    bad += [f"{k}" for k in set(c_cpl) | set(f_cpl) if abs(c_cpl.get(k, 0) - f_cpl.get(k, 0)) > 0.02 * max(c_cpl.get(k, 0), 1e-17) + 1e-18]
    if bad:
        raise ValueError(f"R+C capacitance totals differ from the C-only extraction for {sorted(bad)[:8]}")
    return {n: (r_gnd[n] * 1e15, f_gnd.get(n, 0) * 1e15) for n in sorted(r_gnd)}


def ports(spice: Path, cell: str) -> list[str]:
    """Port list of `.subckt cell` (continuation lines joined)."""
    text = Path(spice).read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)", text, re.M | re.I)
    if not m:
        raise ValueError(f"no .subckt {cell} in {spice}")
    return [t for t in m.group(1).split() if "=" not in t]


def stats(spice: Path) -> dict[str, int]:
    """Element counts of an extracted netlist: X (devices), C, R."""
    c = {"X": 0, "C": 0, "R": 0}
    for line in Path(spice).read_text().splitlines():
        k = line[:1].upper()
        if k in c:
            c[k] += 1
    return c


def subckts_only(spice_text: str) -> str:
    """An extracted netlist as a bench `dut`: only its subcircuits (a trailing .end would end the deck)."""
    return "\n".join(ln for ln in spice_text.splitlines() if not ln.strip().lower() == ".end")
