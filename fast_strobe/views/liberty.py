"""Liberty view of the periphery macro, characterized by ngspice on the schematics.

characterize(corner, cols, rows, workdir) runs, in parallel (sim.run_many):

  sae_<i>_<j>   one sense amp (schematic fs_sense_amp + fs_trim_bank at code 0, trim.netlist.trimmed_dut)
                clocked at 100 MHz, input polarity alternating (+/-DV around bench.vcm(corner)) so Q toggles
                every cycle; SAE ramp of slew SLEWS[i] (10-90 %), load LOADS_Q[j] on each of Q and QB.
                Cycle 0 (INP < INN) sets Q = 0; cycle 1 Q rises, cycle 2 Q falls.  Measured: SAE 50 % -> Q/QB 50 %
                (cell_rise/cell_fall; SAE ramps start at k*T + T/2), Q/QB 10-90 % (rise/fall_transition), VDD charge per comparison
                (internal energy = E_supply - C_load*VDD^2 for the pair, see _sae_point), and from the
                middle point the SAE (CLK) gate charge over its edges and the BL/BLB (INP/INN) charge over
                their +-DV input steps (C = Q/dV).
  rep_<i>_<j>   the replica column (fast_strobe.blocks.replica netlist for `rows`): RBL precharged, then WLE
                rises with slew SLEWS[i], RSAE loaded by LOADS_R[j]; then WLE falls and RBL_PRE_N falls
                (slew SLEWS[i]): WLE 50 % -> RSAE 50 % rising (positive unate), RBL_PRE_N 50 % falling ->
                RSAE 50 % falling (negative unate); from the middle point the WLE and RBL_PRE_N gate charge.
  trimcap       the complementary trim bank alone (ports trim.params.ports(), VSS on ground), drains at VDD (their reset
                level), every enable at its code-0 level (trim.params.levels(0): ENP_N/ENN_N high, ENP/ENN
                low); each of the 16 enables in turn stepped to the other level and back (VDD->0->VDD for
                ENP_N<b>/ENN_N<b>, 0->VDD->0 for ENP<b>/ENN<b>), C = Q/VDD over the first step, per pin and
                bit. Each enable is the source/drain of one long (l_long[b]) and one short (l_u) varactor.

The arcs are identical per sense amp: one is simulated and replicated on every bit; the SAE pin
capacitance is cols x the per-sense-amp value.
"""
from __future__ import annotations

import time
from pathlib import Path

import numpy as np

from .. import pdk, sim
from ..blocks.replica import netlist as rep_netlist
from ..blocks.replica.params import default as rep_default
from ..blocks.sense_amp import bench as sa_bench
from ..blocks.sense_amp.clocked import integrate
from ..blocks.trim import netlist as trim_netlist
from ..blocks.trim.params import default as trim_default
from ..blocks.trim.params import levels as trim_levels
from ..blocks.trim.params import ports as trim_ports

EN_BUSES = ("ENP_N", "ENN_N", "ENP", "ENN")  # the trim enables, in trim.params.ports() order

SLEWS = (0.02e-9, 0.1e-9, 0.4e-9)        # input transition, 10-90 % (s)
LOADS_Q = (2e-15, 10e-15, 40e-15)        # Q/QB load (F)
LOADS_R = (5e-15, 20e-15, 80e-15)        # RSAE load (F)
DV = 0.1                                 # sense-amp input difference (V)
T_CLK = 10e-9
T_IN = 0.5e-9                            # inputs switch this long into each reset phase
T_IN_SLEW = 100e-12
T_STEP = 5e-12
T_GUARD = 0.25e-9
N_CYC = 3
T_TRIM0 = 0.5e-9                          # trimcap: first enable step
T_TRIM_SLOT = 2e-9                       # trimcap: one enable per slot

SAE_DECK = """* fast_strobe.views.liberty: SAE -> Q arc, {{ corner }}, slew {{ slew }} load {{ load }}
{{ header }}
{{ dut }}
VDD vdd 0 {{ vdd }}
VCLK clk 0 pulse(0 {{ vdd }} {{ clk_td }} {{ ramp }} {{ ramp }} {{ clk_pw }} {{ t_clk }})
VINP inp 0 pulse({{ vcm + dv / 2 }} {{ vcm - dv / 2 }} {{ t_in }} {{ t_in_slew }} {{ t_in_slew }} {{ t_clk - t_in_slew }} {{ 2 * t_clk }})
VINN inn 0 pulse({{ vcm - dv / 2 }} {{ vcm + dv / 2 }} {{ t_in }} {{ t_in_slew }} {{ t_in_slew }} {{ t_clk - t_in_slew }} {{ 2 * t_clk }})
XSA vdd 0 clk inp inn q qb outp outn dip din {{ name }}
CLQ q 0 {{ load }}
CLQB qb 0 {{ load }}
.save v(clk) v(q) v(qb) i(vdd) i(vclk) i(vinp) i(vinn)
.control
tran {{ t_step }} {{ t_stop }} 0 {{ t_step }}
write out.raw
.endc
.end
"""

REP_DECK = """* fast_strobe.views.liberty: WLE -> RSAE arc, replica column {{ rows }} rows, {{ corner }}, slew {{ slew }} load {{ load }}
{{ header }}
{{ subckts }}
VDD vdd 0 {{ vdd }}
VPRE rbl_pre_n 0 PWL(0 0 {{ t_pre_off }} 0 {{ t_pre_off + ramp }} {{ vdd }} {{ t_pre_on - ramp / 2 }} {{ vdd }} {{ t_pre_on + ramp / 2 }} 0)
VWLE wle 0 PWL(0 0 {{ t_wle_on - ramp / 2 }} 0 {{ t_wle_on + ramp / 2 }} {{ vdd }} {{ t_wle_off - ramp / 2 }} {{ vdd }} {{ t_wle_off + ramp / 2 }} 0)
* replica trim pins: each stepped once away from the reset code (REP2..0 = 100) and back before the
* precharge is released (their capacitance), then held at the reset code for the arcs
{% for name, pwl in reps %}
V{{ name }} {{ name | lower }} 0 PWL({{ pwl }})
{% endfor %}
XREP vdd 0 rbl_pre_n wle sae rbl{% for name, pwl in reps %} {{ name | lower }}{% endfor %} {{ replica }}
CL sae 0 {{ load }}
.save v(wle) v(rbl_pre_n) v(sae) v(rbl) i(vdd) i(vwle) i(vpre){% for name, pwl in reps %} i(v{{ name | lower }}){% endfor %}

.control
tran {{ t_step }} {{ t_stop }} 0 {{ t_step }}
write out.raw
.endc
.end
"""

TRIMCAP_DECK = """* fast_strobe.views.liberty: trim enable capacitance, {{ corner }}
{{ header }}
{{ trim }}
VDD vdd 0 {{ vdd }}
VDIP dip 0 {{ vdd }}
VDIN din 0 {{ vdd }}
{% for port, pwl in enables %}
V{{ port }} {{ port | lower }} 0 PWL({{ pwl }})
{% endfor %}
XT 0 dip din {% for port, pwl in enables %}{{ port | lower }} {% endfor %}{{ name }}
.control
tran 2p {{ t_stop }} 0 2p
write out.raw
.endc
.end
"""


def _ramp(slew: float) -> float:
    """0-100 % ramp time of a linear source whose 10-90 % transition is `slew` (rounded to 0.1 fs: source
    corners that differ by float noise make ngspice's breakpoints collide: 'timestep too small')."""
    return round(slew / 0.8, 16)


def crossing(t: np.ndarray, y: np.ndarray, level: float, t0: float, t1: float, rising: bool):
    """First time in [t0, t1] where y crosses `level` in the given direction (linear interpolation). Unlike
    clocked.crossing, a sample exactly at the level (a source's ramp midpoint is a breakpoint) counts."""
    i0, i1 = np.searchsorted(t, t0), np.searchsorted(t, t1)
    d = (y[i0:i1] - level) * (1 if rising else -1)
    idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    if not len(idx):
        return None
    a = i0 + idx[0]
    return float(t[a] + (level - y[a]) * (t[a + 1] - t[a]) / (y[a + 1] - y[a]))


def _transition(t, y, lo, hi, t0, t1, rising):
    a = crossing(t, y, lo if rising else hi, t0, t1, rising)
    b = crossing(t, y, hi if rising else lo, t0, t1, rising)
    if a is None or b is None:
        return None
    return b - a


def _sae_deck(corner: str, slew: float, load: float) -> str:
    c = pdk.corner(corner)
    dut = trim_netlist.trimmed_dut(0, corner)
    return sim.render_string(SAE_DECK, corner=corner, slew=slew, load=load, header=sim.header(corner), dut=dut,
                             name=sa_bench.dut_name(dut), vdd=c.vdd, vcm=sa_bench.vcm(corner), dv=DV,
                             t_clk=T_CLK, ramp=_ramp(slew), clk_td=T_CLK / 2,
                             clk_pw=round(T_CLK / 2 - _ramp(slew), 16), t_in=T_IN, t_in_slew=T_IN_SLEW,
                             t_step=T_STEP, t_stop=(N_CYC + 0.5) * T_CLK)


def _sae_point(res: sim.Result, corner: str, slew: float, load: float) -> dict:
    vdd = pdk.corner(corner).vdd
    w = res.waves("time", "v(clk)", "v(q)", "v(qb)", "i(vdd)", "i(vclk)", "i(vinp)", "i(vinn)")
    t = w["time"]
    out: dict = {"delay": {}, "trans": {}}
    lo, hi, mid = 0.1 * vdd, 0.9 * vdd, 0.5 * vdd
    energies = []
    for k, q_rises in ((1, True), (2, False)):
        t_r = k * T_CLK + T_CLK / 2 + _ramp(slew) / 2
        t_clk = crossing(t, w["v(clk)"], mid, t_r - T_CLK / 4, t_r + T_CLK / 4, rising=True)
        for pin, rises in (("Q", q_rises), ("QB", not q_rises)):
            y = w[f"v({pin.lower()})"]
            # the SR latch holds through reset: a slow (heavily loaded) output may finish after SAE falls
            tq = crossing(t, y, mid, t_r, t_r + T_CLK - 0.5e-9, rising=rises)
            tr = _transition(t, y, lo, hi, t_r, t_r + T_CLK - 0.5e-9, rises)
            if t_clk is None or tq is None or tr is None:
                raise sim.SimulationError(res.deck, f"{pin} did not {'rise' if rises else 'fall'} after SAE in "
                                                    f"cycle {k}")
            key = (pin, "rise" if rises else "fall")
            out["delay"][key] = tq - t_clk
            out["trans"][key] = tr
        # VDD charge over one period from T_GUARD before the edge; the pair's loads draw C*VDD^2 of it
        q = -integrate(t, w["i(vdd)"], t_r - T_GUARD, t_r + T_CLK - T_GUARD)
        energies.append(q * vdd - load * vdd ** 2)
    out["energy"] = float(np.mean(energies))
    # CLK gate charge over the SAE edges of cycle 1 (rise, then fall), from the clock source (i into +)
    ramp = _ramp(slew)
    t_r = T_CLK + T_CLK / 2 + ramp / 2
    qr = -integrate(t, w["i(vclk)"], t_r - ramp / 2 - 20e-12, t_r + ramp / 2 + 0.3e-9)
    t_f = 2 * T_CLK + ramp / 2
    qf = integrate(t, w["i(vclk)"], t_f - ramp / 2 - 20e-12, t_f + ramp / 2 + 0.3e-9)
    out["c_sae_rise"], out["c_sae_fall"] = qr / vdd, qf / vdd
    # BL/BLB: the +-DV steps in the reset phases of cycles 1 (INP rises by DV, INN falls) and 2 (the reverse);
    # the tail node follows the higher input, so a pin's charge depends on the step's sign: both averaged.
    # A source delivering charge has a negative branch current.
    qp = qn = 0.0
    for k, sgn in ((1, 1.0), (2, -1.0)):
        t0 = k * T_CLK + T_IN
        qp += -sgn * integrate(t, w["i(vinp)"], t0 - 20e-12, t0 + T_IN_SLEW + 0.3e-9) / 2
        qn += sgn * integrate(t, w["i(vinn)"], t0 - 20e-12, t0 + T_IN_SLEW + 0.3e-9) / 2
    out["c_bl"], out["c_blb"] = qp / DV, qn / DV
    return out


REP_STEP = (0.05e-9, 0.1e-9)        # replica trim pin b: away from its reset level at 0.05 + 0.1·b ns (20 ps edges)
REP_EDGE = 20e-12


def _rep_pins(vdd: float, rows: int) -> list[tuple[str, str, int]]:
    """(pin, PWL, reset level) of REP0..2: stepped away from the height's reset code and back, one after
    another."""
    from ..blocks.replica.params import REP_BITS
    reset = rep_default(rows).rep_reset
    out = []
    for b in range(REP_BITS):
        lv = (reset >> b) & 1
        t0 = REP_STEP[0] + REP_STEP[1] * b
        a, o = vdd * lv, vdd * (1 - lv)
        pts = [(0.0, a), (t0, a), (t0 + REP_EDGE, o), (t0 + REP_STEP[1] / 2, o), (t0 + REP_STEP[1] / 2 + REP_EDGE, a)]
        out.append((f"REP{b}", " ".join(f"{x:.4e} {v:g}" for x, v in pts), lv))
    return out


def _rep_times(corner: str) -> dict:
    t_wle_on = 2e-9
    return dict(t_pre_off=0.5e-9, t_wle_on=t_wle_on, t_wle_off=t_wle_on + 6e-9, t_pre_on=t_wle_on + 7e-9,
                t_stop=t_wle_on + 10e-9)


def _rep_deck(corner: str, rows: int, slew: float, load: float) -> str:
    c = pdk.corner(corner)
    p = rep_default(rows)
    subckts = rep_netlist.cells() + "\n" + rep_netlist.replica(p)
    reps = [(n, pwl) for n, pwl, _ in _rep_pins(c.vdd, rows)] if p.rep_step else []
    return sim.render_string(REP_DECK, corner=corner, rows=rows, slew=slew, load=load, header=sim.header(corner),
                             subckts=subckts, replica=rep_netlist.replica_name(p), vdd=c.vdd, ramp=_ramp(slew),
                             t_step=T_STEP, reps=reps, **_rep_times(corner))


def _rep_point(res: sim.Result, corner: str, slew: float, rows: int) -> dict:
    vdd = pdk.corner(corner).vdd
    tm = _rep_times(corner)
    w = res.waves("time", "v(wle)", "v(rbl_pre_n)", "v(sae)", "i(vwle)", "i(vpre)")
    try:
        w.update(res.waves(*[f"i(v{n.lower()})" for n, _, _ in _rep_pins(vdd, rows)]))
    except sim.SimulationError:      # a replica without trim pins
        pass
    t, sae = w["time"], w["v(sae)"]
    lo, hi, mid = 0.1 * vdd, 0.9 * vdd, 0.5 * vdd
    t_w = crossing(t, w["v(wle)"], mid, tm["t_wle_on"] - 1e-9, tm["t_wle_on"] + 1e-9, rising=True)
    t_s = crossing(t, sae, mid, tm["t_wle_on"], tm["t_wle_off"], rising=True)
    tr_r = _transition(t, sae, lo, hi, tm["t_wle_on"], tm["t_wle_off"], True)
    t_p = crossing(t, w["v(rbl_pre_n)"], mid, tm["t_pre_on"] - 1e-9, tm["t_pre_on"] + 1e-9, rising=False)
    t_sf = crossing(t, sae, mid, tm["t_pre_on"], tm["t_stop"], rising=False)
    tr_f = _transition(t, sae, lo, hi, tm["t_pre_on"], tm["t_stop"], False)
    if None in (t_w, t_s, tr_r, t_p, t_sf, tr_f):
        raise sim.SimulationError(res.deck, "RSAE did not rise after WLE or did not fall after RBL_PRE_N "
                                            f"({t_w}, {t_s}, {tr_r}, {t_p}, {t_sf}, {tr_f})")
    ramp = _ramp(slew)
    c_wle = -integrate(t, w["i(vwle)"], tm["t_wle_on"] - ramp / 2 - 20e-12, tm["t_wle_on"] + ramp / 2 + 0.3e-9) / vdd
    c_pre = -integrate(t, w["i(vpre)"], tm["t_pre_off"] - 20e-12, tm["t_pre_off"] + ramp + 0.3e-9) / vdd
    caps = {}
    for b, (name, _, lv) in enumerate(_rep_pins(vdd, rows)):
        key = f"i(v{name.lower()})"
        if key not in w:
            continue
        t0 = REP_STEP[0] + REP_STEP[1] * b
        q = integrate(t, w[key], t0 - 10e-12, t0 + REP_STEP[1] / 2 - 5e-12)
        caps[f"c_{name.lower()}"] = abs(q) / vdd       # the step away from the reset level
    return dict(rise=t_s - t_w, rise_tr=tr_r, fall=t_sf - t_p, fall_tr=tr_f, c_wle=c_wle, c_rbl_pre_n=c_pre, **caps)


def _trim_enables(bits: int) -> list[tuple[str, int]]:
    """(port, code-0 level) of every trim enable, in trim.params.ports() order."""
    lv = trim_levels(0, bits)
    ports = trim_ports(bits)[3:]
    if set(lv) != set(ports):
        raise ValueError(f"trim levels {sorted(lv)} do not match the ports {ports}")
    return [(n, lv[n]) for n in ports]


def _trimcap_deck(corner: str) -> str:
    c = pdk.corner(corner)
    tp = trim_default()
    en = []
    for k, (port, lv) in enumerate(_trim_enables(tp.bits)):
        t = T_TRIM0 + k * T_TRIM_SLOT
        lo, hi = c.vdd * lv, c.vdd * (1 - lv)   # from the code-0 level to the other one and back
        pts = [(0.0, lo), (t, lo), (t + 50e-12, hi), (t + 1e-9, hi), (t + 1.05e-9, lo)]
        en.append((port, " ".join(f"{round(x, 16):.4e} {v:g}" for x, v in pts)))
    return sim.render_string(TRIMCAP_DECK, corner=corner, header=sim.header(corner), trim=trim_netlist.subckt(tp),
                             enables=en, t_stop=round(T_TRIM0 + len(en) * T_TRIM_SLOT, 16), name=trim_netlist.NAME,
                             vdd=c.vdd)


def _trimcap(res: sim.Result, corner: str, bits: int) -> dict[str, list[float]]:
    """Per-bit capacitance (F) of each enable bus: {"ENP_N": [bit 0..], "ENN_N": [...], "ENP": [...], ...}."""
    vdd = pdk.corner(corner).vdd
    en = _trim_enables(bits)
    w = res.waves("time", *[f"i(v{p.lower()})" for p, _ in en])
    t = w["time"]
    out: dict[str, list[float]] = {bus: [0.0] * bits for bus in EN_BUSES}
    for k, (port, lv) in enumerate(en):
        t0 = T_TRIM0 + k * T_TRIM_SLOT
        q = integrate(t, w[f"i(v{port.lower()})"], t0 - 10e-12, t0 + 0.9e-9)
        # a source pulling its node down takes charge in at + (i > 0); pushing it up delivers it (i < 0)
        q = q if lv else -q
        bus, b = port[:-1], int(port[-1])
        out[bus][b] = q / vdd
    return out


def characterize(corner: str, cols: int, rows: int, workdir: Path) -> dict:
    """Characterize the periphery macro's arcs and pins at `corner` (see module doc). Sims run under
    build/sim/views_<corner>_<rows> (sim.run_many); the summary is also written to workdir/char_<corner>.json."""
    import json
    c = pdk.corner(corner)
    t0 = time.perf_counter()
    tp = trim_default()
    decks = [(f"sae_{i}_{j}", _sae_deck(corner, s, l)) for i, s in enumerate(SLEWS) for j, l in enumerate(LOADS_Q)]
    decks += [(f"rep_{i}_{j}", _rep_deck(corner, rows, s, l)) for i, s in enumerate(SLEWS)
              for j, l in enumerate(LOADS_R)]
    decks.append(("trimcap", _trimcap_deck(corner)))
    res = {r.deck: r for r in sim.run_many(decks, f"views_{corner}_{rows}")}
    n = len(SLEWS)
    sae = [[_sae_point(res[f"sae_{i}_{j}"], corner, s, l) for j, l in enumerate(LOADS_Q)] for i, s in enumerate(SLEWS)]
    rep = [[_rep_point(res[f"rep_{i}_{j}"], corner, s, rows) for j in range(len(LOADS_R))] for i, s in enumerate(SLEWS)]
    mid = sae[n // 2][len(LOADS_Q) // 2]
    rmid = rep[n // 2][len(LOADS_R) // 2]
    ns, pf = 1e9, 1e12

    def tab(grid, f):
        return [[float(f(p)) for p in row] for row in grid]

    arcs = {}
    for pin in ("Q", "QB"):
        arcs[pin] = dict(
            cell_rise=tab(sae, lambda p: p["delay"][(pin, "rise")] * ns),
            cell_fall=tab(sae, lambda p: p["delay"][(pin, "fall")] * ns),
            rise_transition=tab(sae, lambda p: p["trans"][(pin, "rise")] * ns),
            fall_transition=tab(sae, lambda p: p["trans"][(pin, "fall")] * ns))
    data = dict(
        corner=corner, process=c.process, temp=c.temp, vdd=c.vdd, cols=cols, rows=rows, trim_bits=tp.bits,
        dv=DV, vcm=sa_bench.vcm(corner),
        slews_ns=[s * ns for s in SLEWS], loads_q_pf=[l * pf for l in LOADS_Q], loads_r_pf=[l * pf for l in LOADS_R],
        arcs=arcs,
        # internal energy per comparison (pJ), on the Q arc only (Q and QB switch together)
        energy_pj=tab(sae, lambda p: p["energy"] * pf),
        rsae=dict(cell_rise=tab(rep, lambda p: p["rise"] * ns), rise_transition=tab(rep, lambda p: p["rise_tr"] * ns),
                  cell_fall=tab(rep, lambda p: p["fall"] * ns), fall_transition=tab(rep, lambda p: p["fall_tr"] * ns)),
        cap_pf=dict(sae_per_sa_rise=mid["c_sae_rise"] * pf, sae_per_sa_fall=mid["c_sae_fall"] * pf,
                    sae_rise=cols * mid["c_sae_rise"] * pf, sae_fall=cols * mid["c_sae_fall"] * pf,
                    bl=mid["c_bl"] * pf, blb=mid["c_blb"] * pf, wle=rmid["c_wle"] * pf,
                    **{k[2:]: v * pf for k, v in rmid.items() if k.startswith("c_rep")},
                    rbl_pre_n=rmid["c_rbl_pre_n"] * pf,
                    **{f"{bus.lower()}_bits": [x * pf for x in v]
                       for bus, v in _trimcap(res["trimcap"], corner, tp.bits).items()}),
        seconds=time.perf_counter() - t0, sim_seconds=sum(r.seconds for r in res.values()))
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"char_{corner}.json").write_text(json.dumps(data, indent=1))
    return data


# ---------------------------------------------------------------- Liberty text

def _vals(rows) -> str:
    return ", \\\n".join('        "' + ", ".join(f"{v:.5f}" for v in r) + '"' for r in rows)


def _table(kind: str, tmpl: str, rows) -> list[str]:
    return [f"      {kind}({tmpl}) {{", f"        values( \\\n{_vals(rows)} );", "      }"]


def lib_name(cell: str, corner: str) -> str:
    return f"{cell}_{corner}"


def write_liberty(data: dict, cell: str, out: Path) -> Path:
    """Write the Liberty file of `cell` from characterize()'s data. Buses: BL, BLB, Q, QB [cols-1:0];
    ENP_N, ENN_N, ENP, ENN [4*cols-1:0] with bit 4*i+b = sense amp i's trim bit b (ENP = ~ENP_N,
    ENN = ~ENN_N in use: the complementary trim bank)."""
    cols, bits, vdd = data["cols"], data["trim_bits"], data["vdd"]
    cap = data["cap_pf"]
    slews = ", ".join(f"{v:.4f}" for v in data["slews_ns"])
    lq = ", ".join(f"{v:.4f}" for v in data["loads_q_pf"])
    lr = ", ".join(f"{v:.4f}" for v in data["loads_r_pf"])
    oc = f"{data['corner']}_{data['temp']:g}C_{data['vdd']:g}V".replace("-", "m").replace(".", "p")
    L = [
        f"/* {cell}: fast-strobe read periphery, {cols} sense amps, replica column for {data['rows']} rows.",
        f"   Characterized by fast_strobe.views.liberty with ngspice on the schematics at {data['corner']}",
        f"   ({data['process']}, {data['temp']:g} C, {vdd:g} V); sense-amp input difference {data['dv'] * 1e3:g} mV",
        f"   around {data['vcm']:g} V. Trim code 0. Internal power of SAE->Q is the energy per comparison",
        "   (both Q and QB switch), on Q only. */",
        f"library ({lib_name(cell, data['corner'])}) {{",
        "  technology (cmos) ;", "  delay_model : table_lookup ;",
        '  time_unit : "1ns" ;', '  voltage_unit : "1V" ;', '  current_unit : "1mA" ;',
        '  pulling_resistance_unit : "1kohm" ;', '  leakage_power_unit : "1nW" ;',
        "  capacitive_load_unit (1, pf) ;",
        "  input_threshold_pct_rise : 50 ;", "  input_threshold_pct_fall : 50 ;",
        "  output_threshold_pct_rise : 50 ;", "  output_threshold_pct_fall : 50 ;",
        "  slew_lower_threshold_pct_rise : 10 ;", "  slew_upper_threshold_pct_rise : 90 ;",
        "  slew_lower_threshold_pct_fall : 10 ;", "  slew_upper_threshold_pct_fall : 90 ;",
        "  slew_derate_from_library : 1.0 ;",
        "  nom_process : 1.0 ;", f"  nom_temperature : {data['temp']:g} ;", f"  nom_voltage : {vdd:g} ;",
        f"  voltage_map (VDD, {vdd:g}) ;", "  voltage_map (VSS, 0.0) ;",
        f"  operating_conditions ({oc}) {{", "    process : 1.0 ;", f"    temperature : {data['temp']:g} ;",
        f"    voltage : {vdd:g} ;", "    tree_type : balanced_tree ;", "  }",
        f"  default_operating_conditions : {oc} ;",
        "  lu_table_template (sae_q_tmpl) {", "    variable_1 : input_net_transition ;",
        "    variable_2 : total_output_net_capacitance ;", f'    index_1 ("{slews}") ;', f'    index_2 ("{lq}") ;', "  }",
        "  lu_table_template (wle_rsae_tmpl) {", "    variable_1 : input_net_transition ;",
        "    variable_2 : total_output_net_capacitance ;", f'    index_1 ("{slews}") ;', f'    index_2 ("{lr}") ;', "  }",
        "  power_lut_template (sae_q_ptmpl) {", "    variable_1 : input_transition_time ;",
        "    variable_2 : total_output_net_capacitance ;", f'    index_1 ("{slews}") ;', f'    index_2 ("{lq}") ;', "  }",
    ]
    for width in sorted({cols, bits * cols}):
        tname = f"bus_{width}"
        L += [f"  type ({tname}) {{", "    base_type : array ;", "    data_type : bit ;", f"    bit_width : {width} ;",
              f"    bit_from : {width - 1} ;", "    bit_to : 0 ;", "    downto : true ;", "  }"]
    L += [f"  cell ({cell}) {{", f"    area : {data.get('area', 0.0):.4f} ;", "    is_macro_cell : true ;",
          "    dont_touch : true ;", "    dont_use : true ;", "    interface_timing : true ;",
          "    pg_pin (VDD) {", "      voltage_name : VDD ;", "      pg_type : primary_power ;", "    }",
          "    pg_pin (VSS) {", "      voltage_name : VSS ;", "      pg_type : primary_ground ;", "    }",
          "    pin (SAE) {", "      direction : input ;", "      clock : true ;",
          f"      capacitance : {max(cap['sae_rise'], cap['sae_fall']):.6f} ;",
          f"      rise_capacitance : {cap['sae_rise']:.6f} ;", f"      fall_capacitance : {cap['sae_fall']:.6f} ;",
          "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;", "    }"]
    for name, c in (("BL", cap["bl"]), ("BLB", cap["blb"])):
        L += [f"    bus ({name}) {{", f"      bus_type : bus_{cols} ;", "      direction : input ;",
              f"      capacitance : {c:.6f} ;", "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;",
              "    }"]
    for name in EN_BUSES:
        per_bit = cap[f"{name.lower()}_bits"]
        en_cap = sum(per_bit) / bits  # bus-level average; per-bit values below
        L += [f"    bus ({name}) {{", f"      bus_type : bus_{bits * cols} ;", "      direction : input ;",
              f"      capacitance : {en_cap:.6f} ;", "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;"]
        for i in range(cols):
            for b in range(bits):
                L += [f"      pin ({name}[{bits * i + b}]) {{", f"        capacitance : {per_bit[b]:.6f} ;", "      }"]
        L += ["    }"]
    for pin in ("Q", "QB"):
        a = data["arcs"][pin]
        L += [f"    bus ({pin}) {{", f"      bus_type : bus_{cols} ;", "      direction : output ;",
              f"      max_capacitance : {data['loads_q_pf'][-1]:.4f} ;",
              "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;",
              "      timing () {", '        related_pin : "SAE" ;', "        timing_type : rising_edge ;"]
        for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            L += ["  " + x for x in _table(k, "sae_q_tmpl", a[k])]
        L += ["      }"]
        if pin == "Q":
            L += ["      internal_power () {", '        related_pin : "SAE" ;', '        related_pg_pin : VDD ;']
            L += ["  " + x for x in _table("rise_power", "sae_q_ptmpl", data["energy_pj"])]
            L += ["  " + x for x in _table("fall_power", "sae_q_ptmpl", data["energy_pj"])]
            L += ["      }"]
        L += ["    }"]
    r = data["rsae"]
    L += ["    pin (RBL_PRE_N) {", "      direction : input ;", f"      capacitance : {cap['rbl_pre_n']:.6f} ;",
          "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;", "    }",
          "    pin (WLE) {", "      direction : input ;", f"      capacitance : {cap['wle']:.6f} ;",
          "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;", "    }",
          *[x for b in range(3) if f"rep{b}" in cap for x in (
              f"    pin (REP{b}) {{", "      direction : input ;", f"      capacitance : {cap[f'rep{b}']:.6f} ;",
              "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;", "    }")],
          "    pin (RSAE) {", "      direction : output ;", f"      max_capacitance : {data['loads_r_pf'][-1]:.4f} ;",
          "      related_power_pin : VDD ;", "      related_ground_pin : VSS ;",
          "      timing () {", '        related_pin : "WLE" ;', "        timing_sense : positive_unate ;",
          "        timing_type : combinational ;"]
    L += ["  " + x for x in _table("cell_rise", "wle_rsae_tmpl", r["cell_rise"])]
    L += ["  " + x for x in _table("rise_transition", "wle_rsae_tmpl", r["rise_transition"])]
    L += ["      }", "      timing () {", '        related_pin : "RBL_PRE_N" ;', "        timing_sense : negative_unate ;",
          "        timing_type : combinational ;"]
    L += ["  " + x for x in _table("cell_fall", "wle_rsae_tmpl", r["cell_fall"])]
    L += ["  " + x for x in _table("fall_transition", "wle_rsae_tmpl", r["fall_transition"])]
    L += ["      }", "    }", "  }", "}", ""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L))
    return out


def middle(data: dict) -> dict:
    """The middle table point of each arc (ns) and the pin capacitances (pF): for reports."""
    i, j = len(data["slews_ns"]) // 2, len(data["loads_q_pf"]) // 2
    a = data["arcs"]["Q"]
    return dict(sae_q_rise=a["cell_rise"][i][j], sae_q_fall=a["cell_fall"][i][j],
                q_rise_tr=a["rise_transition"][i][j], q_fall_tr=a["fall_transition"][i][j],
                wle_rsae=data["rsae"]["cell_rise"][i][j], pre_rsae_fall=data["rsae"]["cell_fall"][i][j],
                energy_pj=data["energy_pj"][i][j], **{f"c_{k}": v for k, v in data["cap_pf"].items()})


# ---------------------------------------------------------------- OpenSTA check

STD_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def sta_netlist(cell: str, cols: int, bits: int = 4, module: str = "fs_sta_top") -> str:
    """A gate-level netlist: the macro, its SAE on a clock port, and a sky130_fd_sc_hd__dfxtp_1 capturing Q[0]."""
    return f"""module {module} (sae, bl, blb, enp_n, enn_n, enp, enn, rbl_pre_n, wle, rep, rsae, q, qb, dout);
  input sae;
  input [{cols - 1}:0] bl;
  input [{cols - 1}:0] blb;
  input [{bits * cols - 1}:0] enp_n;
  input [{bits * cols - 1}:0] enn_n;
  input [{bits * cols - 1}:0] enp;
  input [{bits * cols - 1}:0] enn;
  input rbl_pre_n;
  input wle;
  input [2:0] rep;
  output rsae;
  output [{cols - 1}:0] q;
  output [{cols - 1}:0] qb;
  output dout;
  {cell} u_mac (.SAE(sae), .BL(bl), .BLB(blb), .Q(q), .QB(qb), .ENP_N(enp_n), .ENN_N(enn_n), .ENP(enp),
    .ENN(enn), .RBL_PRE_N(rbl_pre_n), .WLE(wle), .RSAE(rsae), .REP0(rep[0]), .REP1(rep[1]), .REP2(rep[2]));
  sky130_fd_sc_hd__dfxtp_1 u_ff (.CLK(sae), .D(q[0]), .Q(dout));
endmodule
"""


def check_sta(lib: Path, cell: str, cols: int, workdir: Path, period_ns: float = 10.0) -> str:
    """Read `lib` (and the sky130_fd_sc_hd tt Liberty) in OpenSTA, link sta_netlist(), clock SAE and report
    the path into the flip-flop through the macro's Q[0]. Returns sta's output; raises on an error or if the
    macro's SAE -> Q[0] arc is not in the report."""
    import os
    import subprocess
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    std = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STD_LIB
    (workdir / "top.v").write_text(sta_netlist(cell, cols))
    (workdir / "sta.tcl").write_text(f"""read_liberty {std}
read_liberty {Path(lib).resolve()}
read_verilog {(workdir / 'top.v').resolve()}
link_design fs_sta_top
create_clock -name sae -period {period_ns} [get_ports sae]
set_input_delay 0 -clock sae [get_ports {{bl blb enp_n enn_n enp enn rbl_pre_n wle}}]
set_output_delay 0 -clock sae [all_outputs]
report_checks -through [get_pins u_mac/Q[0]] -to [get_pins u_ff/D] -format full_clock_expanded -fields {{slew cap input_pins}} -digits 3
report_checks -from [get_ports wle] -to [get_ports rsae] -digits 3
exit
""")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(workdir / "sta.tcl")], capture_output=True,
                       text=True, timeout=300)
    log = p.stdout + p.stderr
    (workdir / "sta.log").write_text(log)
    if p.returncode != 0 or "Error" in log or "ERROR" in log:
        raise RuntimeError(f"sta failed:\n{log}")
    if "u_mac/Q[0]" not in log or "u_mac/SAE" not in log or "u_mac/RSAE" not in log:
        raise RuntimeError(f"sta did not report the macro's arcs:\n{log}")
    return log
