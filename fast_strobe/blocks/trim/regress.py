"""The trim's part of the regression: the bank's layout sign-off (both DRC decks, LVS, extraction), the
transfer curve per corner (step, range, monotonicity), and calibration of Monte Carlo samples with the
residual re-measured by the SAR bench. Faults: the bank's drain nodes bridged in the layout (LVS) and a
missing bit-0 capacitor (monotonicity). Registers on import (fast_strobe.regress._load_plugins)."""
from __future__ import annotations

from dataclasses import replace

from ... import pdk, regress, sim
from . import bench, calibrate, cost, layout, netlist
from .params import default

CORNERS = ("tt", "ss", "ff")
CAL_SHORT = (("tt", 4), ("ff", 4))     # a few samples at tt and one extreme corner (CI)
SEED = 3


def layout_lines(s: dict) -> list[regress.Line]:
    return [
        regress.Line("trim bank DRC magic drc(full)", f"{s['drc_magic']} errors", "0", "PASS" if s["drc_magic"] == 0 else "FAIL"),
        regress.Line("trim bank DRC KLayout sky130A_mr (feol, beol, offgrid)", f"{s['drc_klayout']} errors", "0",
                     "PASS" if s["drc_klayout"] == 0 else "FAIL"),
        regress.Line("trim bank LVS netgen", "match uniquely" if s["lvs"] == "PASS" else "; ".join(s["lvs_reasons"])[:80],
                     "unique match, 0 property errors", "PASS" if s["lvs"] == "PASS" else "FAIL"),
    ]


def transfer_lines(t: bench.Transfer, view: str) -> list[regress.Line]:
    return [regress.row_line("trim_step", t.corner, t.step_max * 1e3, "mV", f" (LSB {t.lsb * 1e3:.3f})", view),
            regress.row_line("trim_range", t.corner, t.range * 1e3, "mV", "", view),
            regress.Line(f"trim monotonic [{t.corner}/{view}]",
                         f"DNL {min(t.dnl):+.2f}..{max(t.dnl):+.2f} over {len(t.codes)} codes", "every step > 0",
                         "PASS" if t.monotonic else "FAIL")]


def stage(full: bool) -> list[regress.Line]:
    s = layout.build(pdk.BUILD / "trim_signoff")
    out = layout_lines(s)
    lsb = {}
    for c in CORNERS:
        try:
            t = bench.transfer(c, full)
        except sim.SimulationError as e:   # the sense amp did not decide at some code: a failed check
            why = f"no measurement: {str(e).splitlines()[0][:70]}"
            out += [regress.row_line(r, c, None, "mV", none=why) for r in ("trim_step", "trim_range")]
            continue
        bench.record(t, "schematic", full)
        lsb[c] = t.lsb
        out += transfer_lines(t, "schematic")
    for c, n in ((c, 40) for c in CORNERS) if full else CAL_SHORT:
        if c not in lsb:
            out.append(regress.row_line("vos_residual", c, None, "mV", none="no transfer curve"))
            continue
        try:
            smp = calibrate.calibrate(c, n, SEED, lsb[c])
        except sim.SimulationError as e:
            out.append(regress.row_line("vos_residual", c, None, "mV", none=f"no measurement: {str(e).splitlines()[0][:60]}"))
            continue
        cmd = f"python -m fast_strobe regress --only trim{' --full' if full else ''}"
        calibrate.record(c, "schematic", smp, SEED, cmd)
        w = max(x.residual for x in smp)
        out.append(regress.row_line("vos_residual", c, w * 1e3, "mV", f" (worst of {n}, codes {[x.code for x in smp]})"))
    if full:
        out += extracted(s)
        for c in CORNERS:
            m = cost.measure(c)
            out.append(regress.Line(f"trim cost [{c}/schematic]", cost.record(c, m).split(": ", 1)[1][:110],
                                    "decides at codes 0, +-15", "PASS" if cost.decided(m) else "FAIL"))
    return out


def extracted(s: dict) -> list[regress.Line]:
    """Sign-off on the extracted netlists (C only: offset is a capacitance matter; R+C changes a SAR result by
    0.1-0.3 mV at 12x the time): the extracted sense amp with the extracted trim bank, transfer and the
    40-sample calibration at every corner."""
    from pathlib import Path

    from ..sense_amp import regress as sa_regress
    sa = sa_regress._signoff()
    cells = netlist.extracted_cells(Path(sa["c_spice"]).read_text(), Path(s["c_spice"]).read_text())
    out = []
    for c in CORNERS:
        try:
            t = bench.transfer(c, True, extracted=cells, group=f"trim_transfer_x_{c}")
        except sim.SimulationError as e:
            out += [regress.row_line(r, c, None, "mV", view="extracted", none=str(e).splitlines()[0][:70])
                    for r in ("trim_step", "trim_range")]
            continue
        bench.record(t, "extracted", True)
        out += transfer_lines(t, "extracted")
        try:
            smp = calibrate.calibrate(c, 40, SEED, t.lsb, cells=cells, tag="_x")
        except sim.SimulationError as e:
            out.append(regress.row_line("vos_residual", c, None, "mV", view="extracted", none=str(e).splitlines()[0][:70]))
            continue
        calibrate.record(c, "extracted", smp, SEED, "python -m fast_strobe regress --only trim --full")
        w = max(x.residual for x in smp)
        out.append(regress.row_line("vos_residual", c, w * 1e3, "mV", " (worst of 40)", view="extracted"))
    return out


def _fault_short(_scratch) -> tuple[bool, str]:
    s = layout.build(pdk.BUILD / "trim_fault_short", short_rows=True, cap=False)
    return s["lvs"] != "PASS", f"LVS {s['lvs']}: {'; '.join(s['lvs_reasons'])[:60]}"


def _fault_dead_bit(_scratch) -> tuple[bool, str]:
    """Bit 0 drawn without its capacitor: codes 2k and 2k+1 then give the same offset."""
    tp = replace(default(), fault_dead_bit=0)
    t = bench.transfer("tt", False, tp=tp, group="trim_fault_dead_bit")
    return not t.monotonic, f"monotonic {t.monotonic}, DNL {min(t.dnl):+.2f}..{max(t.dnl):+.2f}"


regress.STAGES.append(regress.Stage("trim", stage))
regress.register_fault(regress.Fault("trim bank DIP-DIN bridged in layout", "trim bank LVS", _fault_short))
regress.register_fault(regress.Fault("trim bit 0 capacitor missing", "trim monotonic", _fault_dead_bit))
