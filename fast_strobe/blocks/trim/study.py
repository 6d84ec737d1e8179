"""Why the offset trim's LSB moves with the corner (reports/trim-iteration.md). Three measurements, each
on the SRSAR offset bench without mismatch (the offset is the trim's alone):

  sensitivity   the sense amp's own sensitivity to a fixed, ideal capacitor on one drain node (a bench
                element: ΔC = ±0.5 and ±2 fF), schematic and extracted (C-only) sense amp: mV per fF per corner
  varactor      the LSB (end-point slope over ±15 codes) of trim banks built with each varactor kind: the
                PMOS first drawn (source/drain on Di, gate on the enable, body VDD) and the NMOS drawn now
                (gate on Di, source/drain on the enable, body VSS), standard, lvt and hvt; both views of the
                sense amp (the bank schematic beside it)
  zero          codes -3..3 at ss by the SAR tester and by the slow ramp, side by side (the ramp approaches
                each threshold from the decisions just before it, the SAR after a full-scale prime)

`python -m fast_strobe.blocks.trim.study {sensitivity,varactor,zero}`; the extracted sense amp is built
(make's sense-amp sign-off layout, build/sense_amp_signoff) if missing.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ... import pdk, sim
from ..sense_amp import netlist as sa_netlist
from ..sense_amp import offset
from .params import default, levels, ports

SA_PORTS = "VDD VSS CLK INP INN Q QB OUTP OUTN DIP DIN"
CORNERS = ("tt", "ss", "ff")


def extracted_sa() -> str:
    from ...layout.extract import subckts_only
    from ..sense_amp import regress as sa_regress
    return subckts_only(Path(sa_regress._signoff()["c_spice"]).read_text())


def _wrap(cells: str, body: list[str], name: str = "tb_study") -> str:
    return "\n".join([cells, f".subckt {name} {SA_PORTS}", f"XSA {SA_PORTS} {sa_netlist.NAME}", *body,
                      f".ends {name}"]) + "\n"


def ideal_cap_dut(cells: str, dc_fF: float) -> str:
    """ΔC > 0 on DIP, < 0 on DIN (1 aF on the other: both nodes carry an element)."""
    a, b = (dc_fF, 0.0) if dc_fF >= 0 else (0.0, -dc_fF)
    return _wrap(cells, [f"CX DIP VSS {a + 1e-3}f", f"CY DIN VSS {b + 1e-3}f"])


def bank(kind: str, model: str, w: float, l_u: float, l_long: tuple) -> str:
    """A complementary bank as trim_bank.sp.j2 draws it, with PMOS (S/D on Di, gate on the enable, body
    VDD) or NMOS (gate on Di, S/D on the enable, body VSS) varactors. Ports: VDD VSS DIP DIN + enables."""
    L = [".subckt study_bank VDD VSS DIP DIN " + " ".join(ports()[3:])]
    for s, o in (("P", "N"), ("N", "P")):
        for i in range(4):
            for name, en, node, ln in ((f"T{s}{i}", f"EN{s}_N{i}", f"DI{s}", l_long[i]), (f"C{s}{i}", f"EN{s}_N{i}", f"DI{o}", l_u),
                                       (f"TB{s}{i}", f"EN{s}{i}", f"DI{s}", l_u), (f"CB{s}{i}", f"EN{s}{i}", f"DI{o}", l_long[i])):
                t = f"{node} {en} {node} VDD" if kind == "p" else f"{en} {node} {en} VSS"
                L.append(f"X{name} {t} {model} w={w} l={ln}")
    return "\n".join(L + [".ends study_bank"]) + "\n"


def bank_dut(cells: str, bank_text: str, code: int, corner: str) -> str:
    vdd = pdk.corner(corner).vdd
    lv = levels(code)
    return _wrap(cells + "\n" + bank_text, [f"XB VDD VSS DIP DIN {' '.join(ports()[3:])} study_bank"]
                 + [f"V{n} {n} VSS {vdd * b}" for n, b in lv.items()])


def _run(decks: list, group: str) -> dict:
    res = sim.run_many([(f"d{i}", d) for i, (_, d) in enumerate(decks)], group)
    return {k: offset.read_sar(r).mid for (k, _), r in zip(decks, res)}


def sensitivity() -> list[str]:
    views = {"schematic": sa_netlist.subckt(), "extracted": extracted_sa()}
    decks = [((v, c, dc), offset.sar_deck(c, dut=ideal_cap_dut(cells, dc), mismatch=False))
             for v, cells in views.items() for c in CORNERS for dc in (-2.0, -0.5, 0.5, 2.0)]
    o = _run(decks, "trim_study_sensitivity")
    out = ["view       dC     tt      ss      ff    (mV/fF)  ff/ss"]
    for v in views:
        for a in (0.5, 2.0):
            s = {c: (o[(v, c, a)] - o[(v, c, -a)]) * 1e3 / (2 * a) for c in CORNERS}
            out.append(f"{v:10s} ±{a:<4g} " + " ".join(f"{s[c]:6.2f}" for c in CORNERS) + f"   {s['ff'] / s['ss']:.2f}")
    return out


VARIANTS = {   # name: (kind, model, w, l_u, l_long)
    "pmos (session 2)": ("p", "sky130_fd_pr__pfet_01v8", 0.42, 0.15, (0.185, 0.22, 0.30, 0.465)),
    "pmos hvt": ("p", "sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15, (0.185, 0.22, 0.30, 0.465)),
    "pmos lvt (L >= 0.35)": ("p", "sky130_fd_pr__pfet_01v8_lvt", 0.42, 0.35, (0.385, 0.42, 0.50, 0.665)),
    "nmos, session-2 lengths": ("n", "sky130_fd_pr__nfet_01v8", 0.42, 0.15, (0.185, 0.22, 0.30, 0.465)),
    "nmos lvt, session-2 lengths": ("n", "sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.15, (0.185, 0.22, 0.30, 0.465)),
    "nmos (drawn now)": ("n", default().model, default().w_u, default().l_u, default().l_long),
}


def varactor() -> list[str]:
    views = {"schematic": sa_netlist.subckt(), "extracted": extracted_sa()}
    decks = [((name, v, c, code), offset.sar_deck(c, dut=bank_dut(cells, bank(*spec), code, c), mismatch=False))
             for name, spec in VARIANTS.items() for v, cells in views.items() for c in CORNERS for code in (-15, 15)]
    o = _run(decks, "trim_study_varactor")
    out = ["bank                          view       LSB tt   ss     ff   (mV, ±15 codes)  ff/ss"]
    for name in VARIANTS:
        for v in views:
            lsb = {c: (o[(name, v, c, 15)] - o[(name, v, c, -15)]) * 1e3 / 30 for c in CORNERS}
            out.append(f"{name:29s} {v:10s} " + " ".join(f"{lsb[c]:6.3f}" for c in CORNERS) + f"   {lsb['ff'] / lsb['ss']:.2f}")
    return out


def zero() -> list[str]:
    from . import netlist
    lo, hi, slope = -4e-3, 4e-3, 0.1e-3
    k = int(round((hi - lo) / slope))
    codes = range(-3, 4)
    sar = sim.run_many([(f"s{c + 10}", offset.sar_deck("ss", dut=netlist.trimmed_dut(c, "ss"), mismatch=False)) for c in codes],
                       "trim_study_zero_sar")
    ramp = sim.run_many([(f"r{c + 10}", offset.ramp_deck("ss", lo, hi, slope, dut=netlist.trimmed_dut(c, "ss"), mismatch=False))
                         for c in codes], "trim_study_zero_ramp")
    out = ["ss, schematic: code  SAR R    SAR F    SAR mid | ramp R   ramp F   (mV)"]
    for c, a, b in zip(codes, sar, ramp):
        s, r = offset.read_sar(a), offset.read_ramp(b, slope, k)
        out.append(f"               {c:+d}   {s.r * 1e3:+6.2f}  {s.f * 1e3:+6.2f}  {s.mid * 1e3:+6.2f}  | {r.r * 1e3:+6.2f}  {r.f * 1e3:+6.2f}")
    return out


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python -m fast_strobe.blocks.trim.study")
    ap.add_argument("what", choices=("sensitivity", "varactor", "zero"))
    a = ap.parse_args(argv)
    print("\n".join({"sensitivity": sensitivity, "varactor": varactor, "zero": zero}[a.what]()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
