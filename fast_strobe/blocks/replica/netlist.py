"""Render the column and replica subcircuits (and the cells they instantiate)."""
from __future__ import annotations

from ... import sim
from ..bitcell import netlist as bitcell
from ..sense_amp import netlist as sense_amp
from ..sense_amp.params import default as sa_default
from .params import ReadPathParams

CELL = bitcell.NAME                   # fs_bitcell
REPLICA_CELL = "fs_bitcell_replica"   # the same six devices, the inverters' gates brought out (GL, GR)


def column_name(p: ReadPathParams) -> str:
    return f"fs_column_{p.rows}"


def replica_name(p: ReadPathParams) -> str:
    return f"fs_replica_{p.rows}_k{p.k}"


def column(p: ReadPathParams) -> str:
    """The column subckt only (instantiates fs_bitcell and fs_sense_amp: see cells())."""
    return sim.render("blocks/replica/column.sp.j2", p=p, name=column_name(p), cell=CELL, sa=sense_amp.NAME)


def replica(p: ReadPathParams) -> str:
    """The replica column subckt only (instantiates fs_bitcell_replica: see cells())."""
    return sim.render("blocks/replica/replica.sp.j2", p=p, name=replica_name(p), cell=REPLICA_CELL,
                      sa_p=sa_default())


def cells() -> str:
    """Leaf subckts: fs_bitcell, its replica variant (bitcell generator, open-loop form), fs_sense_amp."""
    return "\n".join([bitcell.subckt(), bitcell.subckt_open(name=REPLICA_CELL), sense_amp.subckt()])


def all_subckts(p: ReadPathParams) -> str:
    return "\n".join([cells(), column(p), replica(p)])
