"""Transistor-level write/read pattern test on a rows x cols array of our 6T cells (fs_bitcell) with one
fs_sense_amp per column (array.sp.j2), per corner.

Patterns (every cell written and read; one row operation per cycle, all columns in parallel):
  solid0, solid1        write every row with all 0 / all 1, then read every row
  checker, checker_inv  write row r with bit (r + c) % 2 (inverse: its complement), then read every row
  march                 March C- (reduced): ⇕ w0; ⇑ (r0, w1); ⇓ (r1, w0); ⇕ r0
Each pattern is one deck (they run in parallel with sim.run_many); a deck starts with every cell holding
the complement of its first write (.ic), so every first write must flip the cell.

Expected data comes from a Python model of the array; each read's sense-amp Q (per column) is sampled at
the end of its cycle (T_SAMPLE) and compared with it. Failures = wrong bits over all reads; 0 = pass.
A second count, cell errors, compares every cell's storage node with the model at the end of every cycle
(diagnostic: it sees a write that did not take or a read that flipped a cell before a read reaches it).

Timing (PWL in the bench; the self-timed replica path is tested elsewhere), ns from the cycle start, 50 ps edges:
  0.1        row select SELi and data WDj change; PRE_N falls
  0.1 - 2.0  PRE_N low: precharge + equalise (WL_EN low)
  2.2 - 5.2  WL_EN and WE high (write cycles)
  2.2 - 3.7  WL_EN high (read cycles); SAE rises at 3.2 (T_DEV = 1.0 ns of bitline development after
             WL_EN rises), WL_EN falls 0.5 ns later, SAE falls at 9.0 (the SR latch then holds Q)
  9.9        Q sampled
Edges are 100 ps; the events are lumped onto few instants (each one costs the solver small steps).
The transient starts from the .ic state (uic: the operating point of the whole array is skipped).

CI form (default): checkerboard on the lower half of the rows, inverse checkerboard on the upper half (every
cell written once, each write a flip, and read once), plus the March C- on a shortened address range (the
last MARCH_SHORT = 1 row: r0, w1, r1, w0, r0 on its cells); three decks per corner, 38 cycles. Measured
197 s on 2 cores with the march on 2 rows (44 cycles): one row brings it under the ~3 min budget.
Full form (--full, sign-off): all five patterns in full.

`python -m fast_strobe.blocks.array.pattern [--corners tt,ss,ff] [--full] [--rows 16 --cols 16]
 [--fault weak_pd] [--no-record]`
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from dataclasses import dataclass, field

import numpy as np

from ... import figures, pdk, sim, sizing
from ..bitcell import netlist as bitcell
from ..replica.params import ReadPathParams
from ..sense_amp import netlist as sense_amp

BLOCK = "array"
FIGURE = "pattern_16x16"
CMD = "python -m fast_strobe.blocks.array.pattern"
CORNERS = ("tt", "ss", "ff")
NS = 1e-9
T_CYC = 10 * NS
T_EDGE = 0.1 * NS
T_SEL = 0.1 * NS
T_PRE = (0.1 * NS, 2.0 * NS)
T_WE = (2.2 * NS, 5.2 * NS)
T_WL = (2.2 * NS, 5.2 * NS)
T_DEV = 1.0 * NS
T_SAE_OFF = 9.0 * NS
T_WL_AFTER_SAE = 0.5 * NS
T_SAMPLE = 9.9 * NS
T_STEP = 0.1 * NS        # tran step (output points are the solver's own: no interp, it rings at 2 ns steps)
T_MAX = 2.0 * NS
MARCH_SHORT = 1          # CI march: the last MARCH_SHORT rows (the far end from row 0)
FAULT_CELL = (5, 9)      # the planted fault's cell (row, col)
FAULTS = {
    # one cell's cross-coupling broken (a gate shorted to a rail): the bitcell generator's open-loop variant
    # with its left inverter's input on VSS and the right one's on VDD: Q held at 1 whatever is written
    "stuck1": ("VSS", "VDD"),
    # the same, held at 0
    "stuck0": ("VDD", "VSS"),
}


@dataclass(frozen=True)
class ArrayParams:
    """Periphery sizes (um) taken from the replica column's (ReadPathParams), the shared row driver scaled."""
    rows: int = 16
    cols: int = 16
    rp: ReadPathParams = field(default_factory=lambda: ReadPathParams(rows=16, k=1, k_design=1))
    fault: str = ""

    @property
    def drv_m(self) -> int:
        """Row driver: the replica column's drives 1 cell per row; here `cols` cells (one per 4)."""
        return max(1, math.ceil(self.cols / 4))

    @property
    def we_m(self) -> int:
        return max(2, math.ceil(2 * self.cols / 8))

    @property
    def wle_m(self) -> int:
        return max(2, math.ceil(self.rows * self.drv_m / 8))

    def __getattr__(self, k):      # l, inv_n, drv_n, pch_w, ... come from the replica column's sizes
        if k.startswith("__") or k == "rp":
            raise AttributeError(k)
        return getattr(self.rp, k)


def fault_cell(p: ArrayParams) -> tuple[int, int]:
    return min(FAULT_CELL[0], p.rows - 1), min(FAULT_CELL[1], p.cols - 1)


def array_name(p: ArrayParams) -> str:
    return f"fs_array_{p.rows}x{p.cols}" + (f"_{p.fault}" if p.fault else "")


def subckts(p: ArrayParams) -> str:
    """fs_bitcell, fs_sense_amp, the faulty cell if any, and the array subckt."""
    parts = [bitcell.subckt(), sense_amp.subckt()]
    faults = {}
    if p.fault:
        if p.fault not in FAULTS:
            raise ValueError(f"unknown fault {p.fault!r} (have {sorted(FAULTS)})")
        name = f"fs_bitcell_fault_{p.fault}"
        parts.append(bitcell.subckt_open(name=name))
        r, c = fault_cell(p)
        gl, gr = FAULTS[p.fault]
        faults[(r, c)] = f"{gl} {gr} {name}"
    parts.append(sim.render("blocks/array/array.sp.j2", p=p, rows=p.rows, cols=p.cols, name=array_name(p),
                            cell=bitcell.NAME, sa=sense_amp.NAME, faults=faults))
    return "\n".join(parts)


# ---------------------------------------------------------------- patterns and the model

Op = tuple  # ("w", row, word) or ("r", row, None)


def _march(rows: int, cols: int, addrs: list[int]) -> list[Op]:
    z, o = (0,) * cols, (1,) * cols
    ops = [("w", r, z) for r in addrs]
    for r in addrs:
        ops += [("r", r, None), ("w", r, o)]
    for r in reversed(addrs):
        ops += [("r", r, None), ("w", r, z)]
    ops += [("r", r, None) for r in addrs]
    return ops


def patterns(rows: int, cols: int, full: bool) -> dict[str, list[Op]]:
    """Full form: the five patterns on every cell. CI form: the checkerboard on the lower half of the rows
    and the inverse checkerboard on the upper half (every cell written once, to a flip, and read once;
    both data values in every column), and the March C- on the last MARCH_SHORT rows."""
    def wr(word, addrs):
        return [("w", r, tuple(word(r, c) for c in range(cols))) for r in addrs] + [("r", r, None) for r in addrs]
    every, half = range(rows), rows // 2
    out = {}
    if full:
        out["solid0"] = wr(lambda r, c: 0, every)
        out["solid1"] = wr(lambda r, c: 1, every)
        out["checker"] = wr(lambda r, c: (r + c) % 2, every)
        out["checker_inv"] = wr(lambda r, c: (r + c + 1) % 2, every)
        out["march"] = _march(rows, cols, list(every))
    else:
        out["checker_lo"] = wr(lambda r, c: (r + c) % 2, range(half))
        out["checker_inv_hi"] = wr(lambda r, c: (r + c + 1) % 2, range(half, rows))
        out["march_short"] = _march(rows, cols, list(range(rows - min(MARCH_SHORT, rows), rows)))
    return out


def initial_state(ops: list[Op], rows: int, cols: int) -> np.ndarray:
    """Each cell starts as the complement of its first write (0 if never written)."""
    mem = np.full((rows, cols), -1, dtype=int)
    for kind, r, word in ops:
        if kind == "w" and mem[r, 0] < 0:
            mem[r] = 1 - np.array(word)
    mem[mem < 0] = 0
    return mem


def expected(ops: list[Op], mem0: np.ndarray) -> tuple[list[np.ndarray | None], list[np.ndarray]]:
    """Per cycle: the word a read must return (None for writes), and the array state after the cycle."""
    mem = mem0.copy()
    reads, states = [], []
    for kind, r, word in ops:
        if kind == "w":
            mem[r] = word
            reads.append(None)
        else:
            reads.append(mem[r].copy())
        states.append(mem.copy())
    return reads, states


# ---------------------------------------------------------------- deck

def c_wire(rows: int) -> float:
    return rows * sizing.BL_WIRE_F_PER_UM * sizing.cached().pitch_um


def _pwl(pts: list[tuple[float, float]]) -> str:
    out, last = [], None
    for t, v in pts:
        if last is not None and t <= last:
            t = last + 1e-13
        out.append(f"{t:.5e} {v:g}")
        last = t
    return " ".join(out)


def _level(seq: list[float], t_change: float) -> str:
    """PWL of a level that takes seq[i] in cycle i, switching at t_change into the cycle."""
    pts = [(0.0, seq[0])]
    for i in range(1, len(seq)):
        if seq[i] != seq[i - 1]:
            t = i * T_CYC + t_change
            pts += [(t, seq[i - 1]), (t + T_EDGE, seq[i])]
    if len(pts) == 1:
        return f"{seq[0]:g}"
    return f"PWL({_pwl(pts)})"


def _pulses(windows: list[tuple[float, float]], lo: float, hi: float) -> str:
    pts = [(0.0, lo)]
    for a, b in windows:
        pts += [(a, lo), (a + T_EDGE, hi), (b, hi), (b + T_EDGE, lo)]
    return _pwl(pts)


def t_sae(i: int) -> float:
    return i * T_CYC + T_WL[0] + T_DEV


def deck(corner: str, name: str, ops: list[Op], p: ArrayParams, mem0: np.ndarray) -> str:
    c = pdk.corner(corner)
    vdd = c.vdd
    n = len(ops)
    pre, wl, we, sae = [], [], [], []
    for i, (kind, r, _) in enumerate(ops):
        t0 = i * T_CYC
        pre.append((t0 + T_PRE[0], t0 + T_PRE[1]))
        if kind == "w":
            wl.append((t0 + T_WL[0], t0 + T_WL[1]))
            we.append((t0 + T_WE[0], t0 + T_WE[1]))
        else:
            wl.append((t0 + T_WL[0], t_sae(i) + T_WL_AFTER_SAE))
            sae.append((t_sae(i), t0 + T_SAE_OFF))
    # PRE_N is active low: high except in the precharge windows
    pre_pwl = _pwl([(0.0, vdd)] + [pt for a, b in pre for pt in ((a, vdd), (a + T_EDGE, 0), (b, 0), (b + T_EDGE, vdd))])
    sel = [_level([vdd if r == row else 0.0 for _, r, _ in ops], T_SEL) for row in range(p.rows)]
    wd_seq = []
    for j in range(p.cols):
        seq, last = [], 0.0
        for kind, _, word in ops:
            last = (vdd if word[j] else 0.0) if kind == "w" else last
            seq.append(last)
        wd_seq.append(_level(seq, T_SEL))
    ics = [(f"xarr.x{r}_{j}.q", vdd * mem0[r, j]) for r in range(p.rows) for j in range(p.cols)]
    ics += [(f"xarr.x{r}_{j}.qb", vdd * (1 - mem0[r, j])) for r in range(p.rows) for j in range(p.cols)]
    ics += [(f"q{j}", vdd) for j in range(p.cols)] + [(f"qb{j}", 0.0) for j in range(p.cols)]
    # uic: every node not listed starts at 0 V, so the periphery's resting state is listed too (else a
    # row driver's NAND output at 0 V opens every wordline on bitlines at 0 V in the first picoseconds)
    ics += [(f"xarr.wlb{i}", vdd) for i in range(p.rows)] + [(f"xarr.wl{i}", 0.0) for i in range(p.rows)]
    ics += [("xarr.wlenb", vdd), ("xarr.wle", 0.0), ("xarr.web", vdd), ("xarr.wei", 0.0)]
    ics += [(f"xarr.preb{j}", 0.0) for j in range(p.cols)] + [(f"xarr.pch{j}", vdd) for j in range(p.cols)]
    ics += [(f"bl{j}", vdd) for j in range(p.cols)] + [(f"blb{j}", vdd) for j in range(p.cols)]
    saves = ["v(sae)", "v(pre_n)", "v(wl_en)"] + [f"v(q{j})" for j in range(p.cols)] + \
        [f"v(bl{j})" for j in range(p.cols)] + [f"v(blb{j})" for j in range(p.cols)] + \
        [f"v(xarr.x{r}_{j}.q)" for r in range(p.rows) for j in range(p.cols)]
    timing = [f"{T_SEL / NS:g}: SELi, WDj change; PRE_N low {T_PRE[0] / NS:g}-{T_PRE[1] / NS:g}",
              f"write: WE {T_WE[0] / NS:g}-{T_WE[1] / NS:g}, WL_EN {T_WL[0] / NS:g}-{T_WL[1] / NS:g}",
              f"read: WL_EN {T_WL[0] / NS:g}-{(T_WL[0] + T_DEV + T_WL_AFTER_SAE) / NS:g}, SAE "
              f"{(T_WL[0] + T_DEV) / NS:g}-{T_SAE_OFF / NS:g}, Q sampled at {T_SAMPLE / NS:g}"]
    what = f"pattern {name}, {n} operations" + (f"; PLANTED FAULT {p.fault} at cell {fault_cell(p)}" if p.fault else "")
    return sim.render(
        "blocks/array/benches/pattern.sp.j2", corner=corner, rows=p.rows, cols=p.cols, what=what, ncycles=n,
        t_cyc=T_CYC, timing=timing, header=sim.header(corner), subckts=subckts(p), vdd=vdd,
        pwl=dict(pre_n=pre_pwl, wl_en=_pulses(wl, 0, vdd), we=_pulses(we, 0, vdd) if we else f"0 0 {n * T_CYC:.4e} 0",
                 sae=_pulses(sae, 0, vdd) if sae else f"0 0 {n * T_CYC:.4e} 0", sel=sel, wd=wd_seq),
        c_wire_fF=round(c_wire(p.rows) * 1e15, 3), array=array_name(p), ics=ics, saves=saves,
        t_step=f"{T_STEP:.3e}", t_max=f"{T_MAX:.3e}", t_stop=f"{n * T_CYC:.4e}", raw=sim.RAW)


# ---------------------------------------------------------------- run and check

@dataclass
class PatternResult:
    corner: str
    pattern: str
    reads: int
    bits: int
    failures: int                  # wrong Q bits over all reads
    cell_errors: int               # cell-cycle mismatches of the storage nodes with the model
    min_swing_mV: float            # smallest |BL - BLB| at SAE rising over all reads and columns
    seconds: float
    fails: list = field(default_factory=list)   # (cycle, row, col, expected, Q volts), first few


def check(res: sim.Result, corner: str, name: str, ops: list[Op], p: ArrayParams, mem0: np.ndarray) -> PatternResult:
    vdd = pdk.corner(corner).vdd
    h = vdd / 2
    reads, states = expected(ops, mem0)
    names = ["time"] + [f"v(q{j})" for j in range(p.cols)] + [f"v(bl{j})" for j in range(p.cols)] + \
        [f"v(blb{j})" for j in range(p.cols)] + [f"v(xarr.x{r}_{j}.q)" for r in range(p.rows) for j in range(p.cols)]
    w = res.waves(*names)
    t = w["time"]
    # the initial state must have taken (a .ic on a node that does not exist is silently ignored)
    got0 = np.array([[w[f"v(xarr.x{r}_{j}.q)"][0] > h for j in range(p.cols)] for r in range(p.rows)], dtype=int)
    if not np.array_equal(got0, mem0):
        raise sim.SimulationError(res.deck, "initial cell state not set by .ic")
    fails, nfail, cell_err, bits, swing = [], 0, 0, 0, math.inf
    cellv = np.array([w[f"v(xarr.x{r}_{j}.q)"] for r in range(p.rows) for j in range(p.cols)])
    for i, ((kind, r, _), want, st) in enumerate(zip(ops, reads, states)):
        ts = i * T_CYC + T_SAMPLE
        state = np.array([np.interp(ts, t, v) for v in cellv]).reshape(p.rows, p.cols) > h
        cell_err += int(np.sum(state.astype(int) != st))
        if want is None:
            continue
        ta = t_sae(i) + T_EDGE / 2
        for j in range(p.cols):
            q = float(np.interp(ts, t, w[f"v(q{j})"]))
            bits += 1
            sw = abs(float(np.interp(ta, t, w[f"v(bl{j})"] - w[f"v(blb{j})"])))
            swing = min(swing, sw)
            if (q > h) != bool(want[j]):
                nfail += 1
                if len(fails) < 8:
                    fails.append((i, r, j, int(want[j]), round(q, 3)))
    return PatternResult(corner, name, sum(x is not None for x in reads), bits, nfail, cell_err,
                         round(swing * 1e3, 1), res.seconds, fails)


def run(corners=CORNERS, full: bool = False, rows: int = 16, cols: int = 16, fault: str = "",
        group: str | None = None, only: tuple[str, ...] = ()) -> dict[str, list[PatternResult]]:
    """Render every (corner, pattern) deck, run them in parallel (sim.run_many), check each."""
    p = ArrayParams(rows=rows, cols=cols, rp=ReadPathParams(rows=rows, k=1, k_design=1), fault=fault)
    pats = {k: v for k, v in patterns(rows, cols, full).items() if not only or k in only}
    jobs = []
    for c in corners:
        for name, ops in pats.items():
            mem0 = initial_state(ops, rows, cols)
            jobs.append((c, name, ops, mem0, deck(c, name, ops, p, mem0)))
    grp = group or f"array_pattern_{rows}x{cols}{'_' + fault if fault else ''}{'_full' if full else ''}"
    results = sim.run_many([(f"{c}_{name}", d) for c, name, _, _, d in jobs], grp, timeout=7200)
    out: dict[str, list[PatternResult]] = {c: [] for c in corners}
    for (c, name, ops, mem0, _), res in zip(jobs, results):
        out[c].append(check(res, c, name, ops, p, mem0))
    return out


def record(out: dict[str, list[PatternResult]], full: bool, rows: int, cols: int, fault: str = "", path=None) -> None:
    """One record per corner under FIGURE: total failing bits over all patterns (planted faults only to an
    explicit path: they would replace the design's figure)."""
    if fault and path is None:
        return
    for c, rs in out.items():
        cmd = f"{CMD} --corners {c}" + (" --full" if full else "") + \
            (f" --rows {rows} --cols {cols}" if (rows, cols) != (16, 16) else "") + (f" --fault {fault}" if fault else "")
        figures.record(FIGURE, BLOCK, c, "schematic", sum(r.failures for r in rs), "bits", 1, cmd,
                       condition=f"{rows}x{cols} {'full' if full else 'ci'}",
                       reads=sum(r.reads for r in rs), bits=sum(r.bits for r in rs),
                       cell_errors=sum(r.cell_errors for r in rs),
                       min_swing_at_sae_mV=min(r.min_swing_mV for r in rs),
                       patterns={r.pattern: r.failures for r in rs},
                       timing_ns=dict(cycle=T_CYC / NS, wl_en_to_sae=T_DEV / NS, sample=T_SAMPLE / NS),
                       **({"fault": f"{fault} at cell (row, col) {FAULT_CELL} (clipped to the array)"} if fault else {}),
                       **({"path": path} if path else {}))


def describe(out: dict[str, list[PatternResult]]) -> str:
    lines = []
    for c, rs in out.items():
        for r in rs:
            lines.append(f"{c:3s} {r.pattern:12s} reads {r.reads:3d} bits {r.bits:4d} failures {r.failures:4d} "
                         f"cell errors {r.cell_errors:4d} min |BL-BLB| at SAE {r.min_swing_mV:7.1f} mV  "
                         f"sim {r.seconds:6.1f} s" + (f"  first fails (cycle,row,col,want,Q V) {r.fails}" if r.fails else ""))
        tot = sum(r.failures for r in rs)
        lines.append(f"{c:3s} TOTAL failures {tot} -> {'PASS' if tot == 0 else 'FAIL'}")
    return "\n".join(lines)


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog=CMD, description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--full", action="store_true")
    ap.add_argument("--rows", type=int, default=16)
    ap.add_argument("--cols", type=int, default=16)
    ap.add_argument("--fault", default="", choices=["", *FAULTS])
    ap.add_argument("--only", default="", help="comma-separated pattern names")
    ap.add_argument("--no-record", action="store_true")
    a = ap.parse_args(argv)
    t0 = time.perf_counter()
    out = run(a.corners.split(","), a.full, a.rows, a.cols, a.fault,
              only=tuple(x for x in a.only.split(",") if x))
    print(describe(out))
    if not a.no_record and not a.only:
        record(out, a.full, a.rows, a.cols, a.fault)
    print(f"wall {time.perf_counter() - t0:.1f} s with {sim.jobs()} jobs")
    return 0 if all(r.failures == 0 for rs in out.values() for r in rs) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
