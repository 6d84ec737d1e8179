"""Render the sense-amp subcircuit from its parameters."""
from __future__ import annotations

from ... import sim
from .params import SenseAmpParams, default, junctions

NAME = "fs_sense_amp"


def subckt(p: SenseAmpParams | None = None, name: str = NAME) -> str:
    return sim.render("blocks/sense_amp/sense_amp.sp.j2", p=p or default(), name=name, J=junctions)
