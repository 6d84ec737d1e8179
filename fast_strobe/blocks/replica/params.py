"""Read-path parameters: device sizes of the column periphery and of the replica column, the replica
k of N from the hand analysis (fast_strobe.sizing), and generator options for planted faults."""
from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, replace

from ... import sizing

ROWS = sizing.ROWS  # (16, 64, 128): the heights the hand analysis sizes k for
REP_BITS = 3
REP_RESET = 4       # rtl/trim_reg.v's reset code: the middle of the 3-bit range


def k_sized(rows: int) -> int:
    """Replica k of N from sizing.cached().replica["k"]; linear interpolation in N between the sized
    heights (rounded, at least 1), the end value held outside them."""
    table = sorted(sizing.cached().replica["k"].items())
    if rows <= table[0][0]:
        return min(rows, table[0][1])
    if rows >= table[-1][0]:
        return min(rows, table[-1][1])
    for (n0, k0), (n1, k1) in zip(table, table[1:]):
        if n0 <= rows <= n1:
            return max(1, min(rows, round(k0 + (k1 - k0) * (rows - n0) / (n1 - n0))))
    raise AssertionError(rows)


@dataclass(frozen=True)
class ReadPathParams:
    """Sizes in um (L = 0.15 unless named). Logic gates are drawn with nfet_01v8 / pfet_01v8 only.

    inv_n/inv_p   unit inverter (buffers, control)
    drv_n/drv_p   wordline driver (NAND2 + inverter per row; the NAND's series NMOS are drv_n each)
    pch_w         bitline / replica-bitline precharge PMOS, eq_w the BL-BLB equaliser PMOS
    wd_w          write-driver NMOS (two in series per side)
    rinv_n/rinv_p the RBL inverter (its threshold sets when SAE fires), sae_m the SAE buffer sizes
    """
    rows: int
    k: int                      # replica cells that pull RBL down at the applied trim code (after any fault)
    k_design: int               # pull-down count at the trim register's reset code REP_RESET (no fault)
    rep_step: int = 0           # replica trim: cells per code step (0 = no trim groups: k cells on one RWL)
    rep: int = REP_RESET        # the 3-bit replica trim code applied (benches; rtl/trim_reg.v resets to 4)
    base_drop: int = 0          # planted fault: always-on cells left out of the base group
    dead_group: int = -1        # planted fault: trim group (REP bit) drawn with no pull-down cells
    l: float = 0.15
    inv_n: float = 0.42
    inv_p: float = 0.84
    drv_n: float = 0.84
    drv_p: float = 1.68
    pch_w: float = 0.84
    eq_w: float = 0.84
    pch_buf_m: int = 4
    wd_w: float = 1.68
    rinv_n: float = 0.42
    rinv_p: float = 1.26
    sae_m: tuple = (2, 6)       # two inverters after the RBL inverter: RBL falls -> SAE rises

    @property
    def k_base(self) -> int:
        """Always-on pull-down cells (sized; the base row driver is sized for them)."""
        return self.k_design - REP_RESET * self.rep_step

    @property
    def groups(self) -> list[int]:
        """Cells of the trim groups, REP bit 0 first: rep_step * 1, 2, 4."""
        return [self.rep_step << b for b in range(REP_BITS)] if self.rep_step else []

    @property
    def k_cells(self) -> int:
        """Replica cells wired to pull down (base + every trim group): the column's active cells."""
        return self.k_base + sum(self.groups)

    def k_at(self, code: int) -> int:
        """Pull-down count at trim code `code` (0 .. 7), as drawn (after the fault)."""
        if not self.rep_step:
            return self.k
        if not 0 <= code < 2 ** REP_BITS:
            raise ValueError(f"replica trim code {code} outside 0..{2 ** REP_BITS - 1}")
        dead = self.groups[self.dead_group] if 0 <= self.dead_group < REP_BITS and (code >> self.dead_group) & 1 else 0
        return self.k_base - self.base_drop + self.rep_step * code - dead

    @property
    def wle_m(self) -> int:
        """Global wordline-enable buffer: drives N row NAND inputs plus the replica's NANDs (sized for every
        cell that can pull down)."""
        return max(2, math.ceil((self.rows + (self.k_cells if self.rep_step else self.k_design)) / 8))

    def to_json(self) -> str:
        return json.dumps(asdict(self))

    def with_(self, **kw) -> "ReadPathParams":
        return replace(self, **kw)


def trim_plan(rows: int, k_sized: int) -> tuple[int, int]:
    """(pull-down count at the reset code, cells per trim step) for a column of `rows`. A step is an eighth
    of the sized count (at least one cell), so the 8 codes span k/2 .. 11k/8 around the sized k at code 4.
    Three steps above the reset code must fit in the column: where they do not (the sized k is near N,
    e.g. 16 of 16), the step is one cell and the reset count sits 3 below N (the top code is then the
    whole column)."""
    d = max(1, round(k_sized / 8))
    if k_sized + (2 ** REP_BITS - 1 - REP_RESET) * d <= rows:
        return k_sized, d
    d = 1
    k0 = rows - (2 ** REP_BITS - 1 - REP_RESET)
    if k0 - REP_RESET * d < 1:
        raise ValueError(f"a {rows}-row replica column has no room for a 3-bit trim")
    return k0, d


def default(rows: int, k_scale: float = 1.0, rep: int = REP_RESET) -> ReadPathParams:
    """Sizes for a column of `rows` cells with the replica trim at code `rep`. k_scale != 1 is the planted
    fault 'replica pull-down scaled' (0.5: the count at the reset code halved, the cells taken from the
    always-on group): the replica row drivers keep their design sizes, only the pull-down cells go."""
    if rows < 2:
        raise ValueError("a column needs at least 2 rows")
    k0, d = trim_plan(rows, k_sized(rows))
    drop = 0
    if k_scale != 1.0:
        drop = min(k0 - REP_RESET * d, k0 - max(1, int(k0 * k_scale)))
    p = ReadPathParams(rows=rows, k=0, k_design=k0, rep_step=d, rep=rep, base_drop=drop)
    return replace(p, k=p.k_at(rep))
