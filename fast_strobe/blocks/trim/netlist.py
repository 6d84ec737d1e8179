"""Render the trim bank, and the bench-only wrapper that ties a fixed code to the sense amp."""
from __future__ import annotations

import re

from ... import pdk, sim
from ..sense_amp import netlist as sa_netlist
from ..sense_amp.params import SenseAmpParams
from .params import TrimParams, default, enables

NAME = "fs_trim_bank"


def subckt(p: TrimParams | None = None, name: str = NAME) -> str:
    return sim.render("blocks/trim/trim_bank.sp.j2", p=p or default(), name=name)


def trimmed_dut(code: int, corner: str, sa: SenseAmpParams | None = None, tp: TrimParams | None = None,
                cells: str | None = None) -> str:
    """Test-bench DUT with the sense amp's ports: the sense amp, the trim bank on its drain nodes and
    ideal DC sources holding the code's enables (bench only: the sources stand for the trim register).
    `cells`: netlist text defining fs_sense_amp (and possibly fs_trim_bank), e.g. extracted, instead of
    the schematics."""
    tp = tp or default()
    vdd = pdk.corner(corner).vdd
    ep, en = enables(code, tp.bits)
    ports = "VDD VSS CLK INP INN Q QB OUTP OUTN DIP DIN"
    if cells is None:
        cells = sa_netlist.subckt(sa) + subckt(tp)
    elif not re.search(rf"^\.subckt\s+{NAME}\b", cells, re.M | re.I):
        cells += subckt(tp)
    lines = [cells, f".subckt tb_sa_trim {ports}",
             f"XSA {ports} {sa_netlist.NAME}",
             f"XTRIM VDD DIP DIN {' '.join(f'ENP_N{i}' for i in range(tp.bits))} "
             f"{' '.join(f'ENN_N{i}' for i in range(tp.bits))} {NAME}"]
    for side, lv in (("P", ep), ("N", en)):
        lines += [f"VEN{side}{i} EN{side}_N{i} VSS {vdd * b}" for i, b in enumerate(lv)]
    lines.append(".ends tb_sa_trim")
    return "\n".join(lines) + "\n"
