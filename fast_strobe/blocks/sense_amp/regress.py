"""The sense amp's part of the regression: the short form of every bench at tt/ss/ff, and the planted
input-narrowing fault. Imported by fast_strobe.regress (registers on import)."""
from __future__ import annotations

from dataclasses import replace

from ... import figures as figs
from ... import regress
from ... import sim
from ... import spec as specmod
from . import bench, netlist, params

CORNERS = ("tt", "ss", "ff")


def _status(rid: str, value: float | None) -> str:
    """PASS/FAIL against the row if the block is delivered; OPEN (shown, not gating) if it is not."""
    s = specmod.load()
    row = s.row(rid)
    if value is None:
        ok = False
    else:
        ok = row.margin(value) >= 0
    if row.block not in s.delivered:
        return "OPEN" + ("" if ok else " (fails)")
    return "PASS" if ok else "FAIL"


def _line(rid: str, corner: str, value: float | None, unit: str, note: str = "") -> regress.Line:
    row = specmod.load().row(rid)
    fig = "no decision" if value is None else f"{value:.4g} {unit}{note}"
    return regress.Line(f"{rid} [{corner}/schematic]", fig, f"{row.limit_text()} (brief {row.brief})",
                        _status(rid, value))


def benches(full: bool) -> list[regress.Line]:
    from . import delay, energy, kickback, noise, offset
    out = []
    n = 40 if full else 6
    for c in CORNERS:
        try:
            st, _ = offset.offset_mc((c,), n=n, seed=3, plots=full)[c]
            out += [_line("vos_sigma", c, st.sigma, "mV", f" (n={n})"), _line("vos_mean", c, st.mean, "mV", f" (n={n})")]
        except sim.SimulationError as e:
            out += [_line("vos_sigma", c, None, "mV"), _line("vos_mean", c, None, "mV")]
            print(f"offset {c}: {str(e).splitlines()[0]}")
        d = next(x for x in delay.clk_q(c, full=full) if abs(x.dv - delay.ROW_DV) < 1e-9)
        if c == "ss":
            out.append(_line("clk_q_20mv", c, None if d.delay is None else d.delay * 1e12, "ps"))
        e = energy.energy(c, full=full)
        out.append(_line("energy_100mhz", c, max(x.energy for x in e) * 1e15, "fJ"))
        k = kickback.kickback(c, full=full)
        out.append(_line("kickback_diff", c, max(x.diff for x in k) * 1e3, "mV"))
        try:
            r = noise.noise((c,), form=noise.FULL if full else noise.SHORT, plots=full)[c]
            out.append(_line("noise_irn", c, r.fit.sigma * 1e3, "mV", f" (.noise ratio {r.ratio:.2f})"))
        except (sim.SimulationError, RuntimeError, ValueError) as e:
            out.append(_line("noise_irn", c, None, "mV"))
            print(f"noise {c}: {str(e).splitlines()[0]}")
    return out


def systematic_offset(p: params.SenseAmpParams, corner: str = "tt") -> float:
    """Offset (V) of the sense amp without mismatch: the systematic part, from one SRSAR run."""
    from . import offset
    r = sim.run(offset.sar_deck(corner, netlist.subckt(p), seed=None, mismatch=False),
                f"fault_sysos_{corner}_{abs(hash(p))}")
    return offset.read_sar(r).mid


def narrow_input_fault(_scratch) -> tuple[bool, str]:
    """M1 drawn 20 % narrower (generator option): the systematic offset must break the vos_mean row,
    while the nominal cell, measured the same way, passes it."""
    row = specmod.load().row("vos_mean")
    nominal = abs(systematic_offset(params.default())) * 1e3
    faulty = abs(systematic_offset(replace(params.default(), fault_narrow_m1=0.2))) * 1e3
    caught = row.margin(nominal) >= 0 > row.margin(faulty)
    return caught, f"|Vos,sys| nominal {nominal:.2f} mV, faulty {faulty:.2f} mV vs {row.limit_text()}"


regress.STAGES.append(regress.Stage("sense amp benches", benches))
regress.register_fault(regress.Fault("input M1 narrowed 20 %", "vos_mean (systematic offset)", narrow_input_fault,
                                     brief=True))
