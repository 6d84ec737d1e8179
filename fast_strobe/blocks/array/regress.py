"""The array's part of the regression: the write/read pattern test on the 16x16 array of fs_bitcell with
one fs_sense_amp per column (pattern.py), one line per corner (failing bits; PASS if 0), and the planted
fault 'one cell stuck at 1' (its cross-coupling broken: the bitcell generator's open-loop variant with its
gates on the rails). Registers on import (fast_strobe.regress._load_plugins must list this module)."""
from __future__ import annotations

from ... import regress
from . import pattern

CORNERS = ("tt", "ss", "ff")
ROWS = COLS = 16
CMD = "python -m fast_strobe regress --only 'pattern 16x16'"


def stage(full: bool) -> list[regress.Line]:
    out = pattern.run(CORNERS, full, ROWS, COLS)
    pattern.record(out, full, ROWS, COLS)
    print(pattern.describe(out), flush=True)
    lines = []
    for c, rs in out.items():
        fails = sum(r.failures for r in rs)
        bits = sum(r.bits for r in rs)
        cells = sum(r.cell_errors for r in rs)
        sw = min(r.min_swing_mV for r in rs)
        fig = (f"{fails} failing bits of {bits} ({sum(r.reads for r in rs)} reads, "
               f"{'/'.join(r.pattern for r in rs)}); cell errors {cells}; min |BL-BLB| at SAE {sw:.0f} mV")
        lines.append(regress.Line(f"pattern {ROWS}x{COLS} [{c}/schematic]", fig, "0 failing bits",
                                  "PASS" if fails == 0 else "FAIL"))
    return lines


def _fault_stuck(_scratch) -> tuple[bool, str]:
    """Caught when the pattern check fails, and fails at the planted cell only (tt, the CI deck that
    writes and reads that cell: checkerboard on the lower half, where it must read 0)."""
    out = pattern.run(("tt",), False, ROWS, COLS, fault="stuck1", only=("checker_lo",),
                      group="array_pattern_fault_stuck1")
    r = out["tt"][0]
    cell = pattern.fault_cell(pattern.ArrayParams(rows=ROWS, cols=COLS))
    at_cell = all((row, col) == cell for _, row, col, _, _ in r.fails)
    return r.failures > 0 and at_cell, (f"pattern 16x16 tt {r.pattern}: {r.failures} failing bits, "
                                        f"at {sorted({(x[1], x[2]) for x in r.fails})} (planted {cell})")


regress.STAGES.append(regress.Stage("pattern 16x16", stage))
regress.register_fault(regress.Fault("array cell stuck at 1 (cell (5, 9))", "pattern 16x16 failures", _fault_stuck))
