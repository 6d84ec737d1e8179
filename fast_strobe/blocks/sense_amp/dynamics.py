"""Sense-amp dynamic benches from one command: CLK-to-Q (delay.py), energy per comparison and the
preamp equation (energy.py), kickback (kickback.py); prints the numbers, records the figures and
draws reports/figures/clkq_vs_dvin.png and energy_vs_dvin.png.

    python -m fast_strobe dynamics {clkq,energy,kick,all} [--corners tt,ss,ff] [--full] [--dut F --view V]
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from ... import pdk, sim
from . import delay, energy, kickback

CMD = "python -m fast_strobe dynamics"
PLOTS = pdk.REPO / "reports" / "figures"


def _plot(series: dict[str, list[tuple[float, float | None]]], ylabel: str, title: str, path: Path,
          limit: float | None = None) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4))
    undecided = []
    for corner, pts in series.items():
        ok = [(x * 1e3, y) for x, y in pts if y is not None]
        line, = ax.plot([x for x, _ in ok], [y for _, y in ok], "o-", label=f"{corner} ({pdk.corner(corner).label})")
        bad = [x * 1e3 for x, y in pts if y is None]
        if bad:
            undecided.append((corner, bad, line.get_color()))
    if limit is not None:
        ax.axhline(limit, color="k", ls="--", lw=1, label=f"spec limit {limit:g}")
    for corner, bad, color in undecided:  # no decision in the compare phase: marked at the bottom, no value invented
        ax.plot(bad, [ax.get_ylim()[0]] * len(bad), "x", color=color, ms=10, clip_on=False,
                label=f"{corner}: no decision (at the axis floor)")
    ax.set_xscale("log")
    ax.set_xlabel("input difference |INP − INN| (mV)")
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(path, dpi=120)
    plt.close(fig)
    return path


def run(what: str, corners: list[str], full: bool, dut: str | None, view: str, record: bool,
        plots: Path | None, command: str) -> int:
    """Run the benches; returns the number of graded quantities that could not be measured."""
    missing = 0
    cq, en = {}, {}
    for c in corners:
        if what in ("clkq", "all"):
            pts = delay.clk_q(c, dut, view, full, record, command)
            cq[c] = [(p.dv, None if p.delay is None else p.delay * 1e12) for p in pts]
            for p in pts:
                txt = "no decision in the compare phase" if p.delay is None else \
                    f"{p.delay * 1e12:8.1f} ps (rise {p.rise * 1e12:.1f}, fall {p.fall * 1e12:.1f})"
                print(f"clkq    {c:3s} dv={p.dv * 1e3:9.3f} mV  {txt}")
            missing += next(p for p in pts if abs(p.dv - delay.ROW_DV) < 1e-9).delay is None
        if what in ("energy", "all"):
            pts = energy.energy(c, dut, view, full, record, command)
            en[c] = [(p.dv, p.energy * 1e15) for p in pts]
            for p in pts:
                eq = "" if p.eq_err is None else (f"  preamp meas {p.e_pre_meas * 1e15:6.2f} fJ, eq {p.e_pre_eq * 1e15:6.2f}"
                                                  f" fJ, err {p.eq_err:+6.1f} % (CP(VDD): {p.eq_err_cpvdd:+6.1f} %)")
                print(f"energy  {c:3s} dv={p.dv * 1e3:9.3f} mV  {p.energy * 1e15:7.2f} fJ{eq}")
        if what in ("kick", "all"):
            for k in kickback.kickback(c, dut, view, full, record, command):
                print(f"kick    {c:3s} dv={k.dv * 1e3:+6.1f} mV  diff {k.diff * 1e3:6.2f} mV (toward input "
                      f"{k.toward * 1e3:+.2f}, compare phase {k.diff_compare * 1e3:.2f})  cm {k.cm * 1e3:6.1f} mV"
                      f"  decided {k.decided}")
    if plots:
        tag = "" if view == "schematic" else f"_{view}"
        if cq:
            print(_plot(cq, "CLK-to-Q (ps), worse of rise/fall", f"CLK-to-Q vs input difference ({view}, "
                        "Vcm = VDD − swing/2)", plots / f"clkq_vs_dvin{tag}.png", limit=300.0))
        if en:
            print(_plot(en, "energy per comparison (fJ)", f"Energy per comparison at 100 MHz ({view})",
                        plots / f"energy_vs_dvin{tag}.png", limit=100.0))
    return missing


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog=CMD, description=__doc__.splitlines()[0])
    ap.add_argument("what", choices=("clkq", "energy", "kick", "all"))
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--full", action="store_true", help="sign-off sweep (14 input differences, 5 ps kickback step)")
    ap.add_argument("--dut", type=Path, help="subckt file to test instead of the schematic")
    ap.add_argument("--view", default="schematic")
    ap.add_argument("--no-record", action="store_true")
    ap.add_argument("--plots", type=Path, default=PLOTS, help=f"PNG directory (default {PLOTS})")
    ap.add_argument("--no-plots", action="store_true")
    a = ap.parse_args(argv)
    line = f"{CMD} {a.what} --corners {a.corners}{' --full' if a.full else ''}" + \
        (f" --view {a.view}" if a.dut else "")
    t0 = time.perf_counter()
    try:
        missing = run(a.what, a.corners.split(","), a.full, a.dut.read_text() if a.dut else None, a.view,
                      not a.no_record, None if a.no_plots else a.plots, line)
    except sim.SimulationError as e:
        print(e, file=sys.stderr)
        return 2
    print(f"wall {time.perf_counter() - t0:.1f} s with {sim.jobs()} jobs")
    if missing:
        print(f"{missing} corner(s) without a CLK-to-Q at 20 mV (no decision): nothing recorded there")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
