"""Read-path parameters: device sizes of the column periphery and of the replica column, the replica
k of N from the hand analysis (fast_strobe.sizing), and generator options for planted faults."""
from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, replace

from ... import sizing

ROWS = sizing.ROWS  # (16, 64, 128): the heights the hand analysis sizes k for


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
    k: int                      # replica cells that pull RBL down (as generated, after any fault)
    k_design: int               # k the replica wordline driver is sized for (the sized k)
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
    def wle_m(self) -> int:
        """Global wordline-enable buffer: drives N row NAND inputs plus the replica's k-sized NAND."""
        return max(2, math.ceil((self.rows + self.k_design) / 8))

    def to_json(self) -> str:
        return json.dumps(asdict(self))

    def with_(self, **kw) -> "ReadPathParams":
        return replace(self, **kw)


def default(rows: int, k_scale: float = 1.0) -> ReadPathParams:
    """Sizes for a column of `rows` cells. k_scale != 1 is the planted fault 'replica pull-down scaled'
    (0.5: k -> k//2): the replica wordline driver keeps its design size, only the pull-down cells go."""
    if rows < 2:
        raise ValueError("a column needs at least 2 rows")
    k = k_sized(rows)
    k_act = max(1, int(k * k_scale))  # 0.5: k // 2
    return ReadPathParams(rows=rows, k=k_act, k_design=k)
