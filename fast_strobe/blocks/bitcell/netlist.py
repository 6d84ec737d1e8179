"""Render the bitcell subcircuit (closed 6T, or the open-loop variant for butterfly curves)."""
from __future__ import annotations

from ... import sim
from .params import BitcellParams, default

NAME = "fs_bitcell"
NAME_OPEN = "fs_bitcell_open"


def subckt(p: BitcellParams | None = None, name: str = NAME, split: bool = False) -> str:
    return sim.render("blocks/bitcell/bitcell.sp.j2", p=p or default(), name=name, split=split)


def subckt_open(p: BitcellParams | None = None, name: str = NAME_OPEN) -> str:
    return subckt(p, name, split=True)
