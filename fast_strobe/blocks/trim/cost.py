"""What the offset trim costs the sense amp: CLK-to-Q and energy per comparison of the sense amp alone
and with the trim bank on its drain nodes at codes 0, +15 and -15 (schematic), on the clocked toggling
bench of the sense amp (fast_strobe.blocks.sense_amp.clocked: 100 MHz, Q toggling, 20 mV input).

The bank's enables are tied to the DUT's VDD or VSS as the trim register's outputs drive them (not to
bench sources): the charge the varactors draw from the enable lines then shows in the VDD charge.
Recorded per corner (no spec row: the sense-amp rows are measured without the bank, so this is what
they leave out): trim_cost_clkq (ps added at code 0, the worst code beside it; only when the sense amp
decided in every case), trim_cost_energy (fJ added). The regression's check: the sense amp decides, within
the compare phase, with the bank at every one of these codes. `python -m fast_strobe.blocks.trim.cost [--corners tt,ss,ff]`
"""
from __future__ import annotations

import argparse
import sys

from ... import figures
from ..sense_amp import clocked
from ..sense_amp import netlist as sa_netlist
from . import netlist
from .params import default, levels, ports

DV = 20e-3
CODES = (0, 15, -15)
CMD = "python -m fast_strobe.blocks.trim.cost"


def tied_dut(code: int) -> str:
    """Sense amp + trim bank with every enable on VDD (level 1) or VSS (level 0) for `code`."""
    tp = default()
    lv = levels(code, tp.bits)
    sa_ports = "VDD VSS CLK INP INN Q QB OUTP OUTN DIP DIN"
    nets = ["VSS", "DIP", "DIN"] + [("VDD" if lv[p] else "VSS") for p in ports(tp.bits)[3:]]
    return "\n".join([sa_netlist.subckt(), netlist.subckt(tp), f".subckt tb_sa_trim_tied {sa_ports}",
                      f"XSA {sa_ports} {sa_netlist.NAME}", f"XTRIM {' '.join(nets)} {netlist.NAME}",
                      ".ends tb_sa_trim_tied"]) + "\n"


def measure(corner: str) -> dict:
    """{'alone': (delay s, energy J), code: (...)} at DV."""
    out = {}
    for key, dut in [("alone", sa_netlist.subckt())] + [(c, tied_dut(c)) for c in CODES]:
        p = clocked.sweep(corner, (DV,), dut, precharge=(), group=f"trim_cost_{key}")[0]
        out[key] = (p.delay, p.energy)
    return out


def decided(m: dict) -> bool:
    return all(v[0] is not None for v in m.values())


def record(corner: str, m: dict) -> str:
    """Records both figures (the CLK-to-Q one only when the sense amp decided in every case: a delay that
    was not measured is not recorded). Returns a one-line summary."""
    d0, e0 = m["alone"]
    ps = lambda d: "no decision" if d is None else f"{d * 1e12:.1f} ps"   # noqa: E731
    if decided(m):
        worst = max(CODES, key=lambda c: m[c][0])
        figures.record("trim_cost_clkq", "trim", corner, "schematic", (m[0][0] - d0) * 1e12, "ps", 1, CMD,
                       condition="code 0 vs no bank, dvin=20mV", alone_ps=round(d0 * 1e12, 2),
                       **{f"code{c:+d}_ps": round(m[c][0] * 1e12, 2) for c in CODES},
                       worst_code_added_ps=round((m[worst][0] - d0) * 1e12, 2))
    figures.record("trim_cost_energy", "trim", corner, "schematic", (m[0][1] - e0) * 1e15, "fJ", 1, CMD,
                   condition="code 0 vs no bank, dvin=20mV", alone_fJ=round(e0 * 1e15, 2),
                   **{f"code{c:+d}_fJ": round(m[c][1] * 1e15, 2) for c in CODES})
    return (f"{corner}: CLK-to-Q {ps(d0)} alone, " + ", ".join(f"{ps(m[c][0])} at {c:+d}" for c in CODES)
            + f"; energy {e0 * 1e15:.1f} fJ alone, " + ", ".join(f"{m[c][1] * 1e15:.1f} fJ at {c:+d}" for c in CODES))


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog=CMD)
    ap.add_argument("--corners", default="tt,ss,ff")
    a = ap.parse_args(argv)
    for c in a.corners.split(","):
        print(record(c, measure(c)), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
