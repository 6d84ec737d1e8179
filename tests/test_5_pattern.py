"""Level 5: transistor-level write/read pattern test on an array of our 6T cells with one sense amp per
column (fast_strobe.blocks.array). Short form: tt, a 16-row x 4-column array, the CI patterns."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from fast_strobe.blocks.array import pattern
from fast_strobe.blocks.array.pattern import ArrayParams

ROWS, COLS = 16, 4


def test_patterns_and_model():
    ops = pattern.patterns(ROWS, COLS, full=True)
    assert set(ops) == {"solid0", "solid1", "checker", "checker_inv", "march"}
    march = ops["march"]
    assert len(march) == ROWS + 4 * ROWS + ROWS                         # w0; (r0, w1); (r1, w0); r0
    mem0 = pattern.initial_state(march, ROWS, COLS)
    assert (mem0 == 1).all()                                             # the first write (w0) flips every cell
    reads, _ = pattern.expected(march, mem0)
    want = [w for w in reads if w is not None]
    assert len(want) == 3 * ROWS                                        # r0, r1, r0 on every row
    assert all((w == 0).all() for w in want[:ROWS]) and all((w == 1).all() for w in want[ROWS:2 * ROWS])
    assert all((w == 0).all() for w in want[-ROWS:])
    ci = pattern.patterns(ROWS, COLS, full=False)
    written = {(r, c) for ops_ in ci.values() for k, r, _ in ops_ if k == "w" for c in range(COLS)}
    read = {(r, c) for ops_ in ci.values() for k, r, _ in ops_ if k == "r" for c in range(COLS)}
    assert written == read == {(r, c) for r in range(ROWS) for c in range(COLS)}   # every cell, both ways


def test_array_uses_kit_devices_and_our_cells_only():
    text = pattern.subckts(ArrayParams(rows=ROWS, cols=COLS))
    body = text[text.index(".subckt fs_array"):]
    for ln in body.splitlines():
        if not ln or ln[0] in "*+.":
            continue
        assert ln[0] == "X", ln                                          # no ideal elements in the array
        model = [t for t in ln.split() if "=" not in t][-1]
        assert model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "fs_bitcell", "fs_sense_amp"), ln
    assert body.count(" fs_bitcell\n") == ROWS * COLS and body.count(" fs_sense_amp\n") == COLS


@pytest.fixture(scope="module")
def runs():
    with ThreadPoolExecutor(2) as ex:
        nom = ex.submit(pattern.run, ("tt",), False, ROWS, COLS, group="array_test_tt")
        bad = ex.submit(pattern.run, ("tt",), False, ROWS, COLS, fault="stuck1", group="array_test_tt_stuck1")
        return nom.result()["tt"], bad.result()["tt"]


def test_pattern_passes_at_tt(runs):
    nom, _ = runs
    assert sum(r.bits for r in nom) == (ROWS + 3) * COLS                 # every cell read once + the march row
    for r in nom:
        assert r.failures == 0, f"{r.pattern}: {r.fails}"
        assert r.cell_errors == 0, r.pattern                             # every write took, no read flipped a cell
        assert r.min_swing_mV > 300


def test_stuck_cell_is_caught_at_its_address(runs):
    _, bad = runs
    cell = pattern.fault_cell(ArrayParams(rows=ROWS, cols=COLS))
    assert sum(r.failures for r in bad) > 0
    assert {(f[1], f[2]) for r in bad for f in r.fails} == {cell}
