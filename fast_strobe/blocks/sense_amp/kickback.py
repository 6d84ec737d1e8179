"""Kickback onto a 50 fF bitline, as defined in reports/spec-review.md (spec rows kickback_diff,
graded, and kickback_cm, ungraded).

Each input is a 50 fF capacitor to ground, precharged to vcm ± 10 mV through an ideal bench switch
that opens 0.5 ns before the CLK edge; the bitlines then float through one comparison. "One
comparison" is taken as one full clock period from the CLK rising edge: the compare phase and the
reset after it (the drains' jump back to VDD kicks too, and the bitline is still floating then).
Peak |Δ(VBL − VBLB)| and peak |Δ(VBL + VBLB)/2| relative to their values at the CLK edge; both input
polarities are run and the worse is kept.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ... import pdk, sim
from . import bench, netlist

TEMPLATE = "blocks/sense_amp/benches/kick_bitline.sp.j2"
C_BL = 50e-15
DV = 20e-3
T_OPEN = 0.5e-9      # switch opens this long before the CLK edge
T_STEP_SHORT = 20e-12
T_STEP_FULL = 5e-12


@dataclass
class Kick:
    dv: float            # signed: VBL − VBLB at precharge
    diff: float          # V, peak |Δ(VBL − VBLB)| over the window
    cm: float            # V, peak |Δ((VBL + VBLB)/2)|
    diff_compare: float  # V, the same over the compare phase only (for information)
    toward: float        # V, Δ(VBL − VBLB) at that peak times sign(dv): negative = the kick eats the input
    decided: bool        # the latch output on the inputs' side (OUTP for VBL > VBLB) rose past VDD/2 in the compare phase


def deck(corner: str, dv: float, dut: str | None = None, t_step: float = T_STEP_FULL) -> str:
    c = pdk.corner(corner)
    h = bench.T_CLK / 2
    return sim.render(TEMPLATE, header=bench.header(corner), dut=dut or bench.dut(), name=bench.dut_name(dut or bench.dut()),
                      vdd=c.vdd, vcm=bench.vcm(corner), dv=dv, t_clk=bench.T_CLK, t_half=h,
                      t_edge=bench.T_EDGE, t_open=h - T_OPEN, c_bl=C_BL, t_step=t_step,
                      t_stop=h + bench.T_CLK)


def analyse(res: sim.Result, corner: str, dv: float) -> Kick:
    vdd, h = pdk.corner(corner).vdd, bench.T_CLK / 2
    w = res.waves("time", "v(bl)", "v(blb)", "v(outp)", "v(outn)")
    t, bl, blb = w["time"], w["v(bl)"], w["v(blb)"]
    i0 = np.searchsorted(t, h)            # CLK edge starts at t_half: the "just before" sample
    d, cm = bl - blb, (bl + blb) / 2
    held = d[i0 - 1] - dv
    if abs(held) > 1e-3:                  # the switch must have handed over vcm ± dv/2 intact
        raise sim.SimulationError(res.deck, f"bitlines not precharged: ΔV = {d[i0 - 1]:.4f} V, wanted {dv}")
    win = slice(i0 - 1, None)
    cmp_ = slice(i0 - 1, np.searchsorted(t, bench.T_CLK))
    dd = d[win] - d[i0 - 1]
    j = int(np.argmax(np.abs(dd)))
    return Kick(dv, float(abs(dd[j])), float(np.max(np.abs(cm[win] - cm[i0 - 1]))),
                float(np.max(np.abs(d[cmp_] - d[i0 - 1]))), float(dd[j] * np.sign(dv)),
                bool(np.max(w["v(outp)" if dv > 0 else "v(outn)"][cmp_]) > vdd / 2))


def kickback(corner: str, dut: str | None = None, view: str = "schematic", full: bool = False,
             record: bool = True, command: str = "", group: str = "kick") -> list[Kick]:
    """Both polarities; records the worse of the two. Short form: 20 ps step (full: 5 ps)."""
    step = T_STEP_FULL if full else T_STEP_SHORT
    dvs = (DV, -DV)
    decks = [(f"{corner}_{'p' if dv > 0 else 'n'}", deck(corner, dv, dut, step)) for dv in dvs]
    out = [analyse(r, corner, dv) for r, dv in zip(sim.run_many(decks, f"{group}_{corner}"), dvs)]
    if record:
        cmd = command or f"python -m fast_strobe dynamics kick --corners {corner}{' --full' if full else ''}"
        wd, wc = max(out, key=lambda k: k.diff), max(out, key=lambda k: k.cm)
        bench.record("kickback_diff", corner, view, wd.diff * 1e3, "mV", 1, cmd, dvin_mV=wd.dv * 1e3,
                     compare_phase_only_mV=wd.diff_compare * 1e3,
                     toward_input_mV=wd.toward * 1e3, decided=wd.decided, c_bl_fF=C_BL * 1e15)
        bench.record("kickback_cm", corner, view, wc.cm * 1e3, "mV", 1, cmd, dvin_mV=wc.dv * 1e3,
                     c_bl_fF=C_BL * 1e15)
    return out
