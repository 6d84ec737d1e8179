"""Milestone-1 spec review: reports/spec-review.md from the hand analysis (fast_strobe.sizing) and the
table (spec/spec.toml). `python -m fast_strobe review` writes it; every number in it is computed here.
"""
from __future__ import annotations

import math
from pathlib import Path

from . import pdk, sizing
from . import spec as specmod

OUT = pdk.REPO / "reports" / "spec-review.md"
COMMAND = "python -m fast_strobe review   (or: make review)"
N_MC = 40


def _q(z: float) -> float:
    """Upper tail of the standard normal."""
    return 0.5 * math.erfc(z / math.sqrt(2))


def consistency(s: specmod.Spec, d: sizing.Design) -> list[tuple[str, bool, str]]:
    """Internal-consistency checks of the table, each (question, holds, numbers)."""
    r = s.row
    step, rng = r("trim_step").max, r("trim_range").min
    brief_rng, brief_sig = r("trim_range").brief_min, r("vos_sigma").brief_max
    sig, mu, res = r("vos_sigma").max, r("vos_mean").max, r("vos_residual").max
    out = []
    plain = 7.5 * step
    out.append(("Can a plain 4-bit code give step ≤ 1 mV and range ≥ ±8 mV at once?", plain >= brief_rng,
                f"16 codes at ≤ {step:g} mV span at most 15 LSB = {15 * step:g} mV in all, ±{plain:g} mV around the "
                f"centre < ±{brief_rng:g} mV. No: the trim needs a sign. 4-bit magnitude + sign (a 4-bit binary bank on "
                f"each drain node, the sign choosing the node) spans ±15 LSB = ±{15 * step:g} mV."))
    out.append(("Does 4-bit magnitude + sign meet the range in force at a legal step?", 15 * step >= rng,
                f"LSB window range/15 … step = {rng / 15:.3f} … {step:g} mV; design LSB {d.trim['lsb_mV']} mV gives "
                f"±{d.trim['range_mV']} mV."))
    def p_out(rng_, sig_, mu_):
        p1 = _q((rng_ - mu_) / sig_) + _q((rng_ + mu_) / sig_)
        return 1 - (1 - p1) ** N_MC
    pb = p_out(brief_rng, brief_sig, 0.0)
    pr = p_out(rng, sig, mu)
    out.append(("Does the brief's trim range cover the spread of 40 untrimmed samples at the brief's σ?", pb < 0.5,
                f"At σ = {brief_sig:g} mV, ±{brief_rng:g} mV is ±{brief_rng / brief_sig:.1f}σ: P(some of {N_MC} samples "
                f"outside) = {pb:.3f}, expected {N_MC * (2 * _q(brief_rng / brief_sig)):.1f} samples outside. No."))
    out.append(("Does the range in force cover 40 samples at the σ and mean in force?", pr < 0.15,
                f"|mean| + 3σ = {mu:g} + 3·{sig:g} = {mu + 3 * sig:g} mV ≤ {rng:g} mV; P(some of {N_MC} samples outside) = "
                f"{pr:.3f} at the limits; at the design estimate σ = {d.estimates['sigma_vos_mV']} mV it is "
                f"{p_out(d.trim['range_mV'], d.estimates['sigma_vos_mV'], 0.0):.2e}."))
    out.append(("Can the residual limit hold on every sample?", step / 2 + 0.1 <= res,
                f"quantisation ≤ LSB/2 = {step / 2:g} mV + SAR resolution 0.1 mV = {step / 2 + 0.1:g} mV ≤ {res:g} mV, "
                f"leaving {res - step / 2 - 0.1:g} mV for DNL and noise in the calibration sweep."))
    sw_min = r("swing_strobe").min
    need = res + 6 * r("noise_irn").max + r("kickback_diff").max
    out.append(("Is the minimum swing at strobe enough for the trimmed sense amp?", sw_min >= need,
                f"residual {res:g} + 6σ noise {6 * r('noise_irn').max:g} + kickback {r('kickback_diff').max:g} = {need:g} mV "
                f"≤ {sw_min:g} mV (untrimmed, |mean|+3σ = {mu + 3 * sig:g} mV would also fit)."))
    acc = r("read_access_64").max * 1e3
    out.append(("Is the read-access limit consistent with the CLK-to-Q limit?", r("clk_q_20mv").max < acc / 3,
                f"CLK-to-Q ≤ {r('clk_q_20mv').max:g} ps is under a third of {acc:g} ps; the rest is WL rise, bitline "
                f"development and output (estimate {d.estimates['access_ss_ns']} ns in all)."))
    e_max = r("energy_100mhz").max
    out.append(("Does the noise-sized CP fit the energy limit?", d.estimates["energy_fJ"] <= e_max,
                f"CP = {d.sa['cp_fF']} fF: preamp + latch ≈ {d.estimates['energy_fJ']} fJ "
                f"{'≤' if d.estimates['energy_fJ'] <= e_max else '>'} {e_max:g} fJ. The limit "
                f"bounds CP below ≈ {e_max * 1e-15 / (2 * d.vdd ** 2) * 1e15:.0f} fF (full discharge of both drains), "
                f"so the noise limit (σn ∝ 1/√CP) cannot be tightened much past ≈ "
                f"{d.estimates['noise_mV'] * math.sqrt(d.sa['cp_fF'] / (e_max / (2 * d.vdd ** 2))):.2f} mV."))
    return out


def feasibility(s: specmod.Spec, d: sizing.Design) -> list[tuple[str, float, str, bool, str]]:
    """Each row's hand estimate for the design the analysis arrives at, against the limit in force:
    (row, estimate, limit, holds, what drives it)."""
    e, r = d.estimates, s.row
    drive = {
        "vos_sigma": "latch-input PMOS mismatch divided by the small preamp gain at the trip (|Vtp|/Veff)",
        "noise_irn": "CP from the integration-noise law with ΔVtrip = |Vtp| of the latch input",
        "energy_100mhz": "2·CP·VDD² with the noise-sized CP",
        "clk_q_20mv": "preamp + regeneration + the NOR SR latch's own delay at ss",
        "kickback_diff": "overlap capacitance of the input pair (the channel-charge kick at turn-on is extra)",
        "read_access_64": "WL, replica, SAE path, CLK-to-Q, output",
        "trim_range": "15 LSB of 4-bit magnitude + sign", "trim_step": "design LSB",
    }
    vals = {"vos_sigma": e["sigma_vos_mV"], "noise_irn": e["noise_mV"], "energy_100mhz": e["energy_fJ"],
            "clk_q_20mv": e["clkq_ss_ps"], "kickback_diff": e["kick_mV"], "read_access_64": e["access_ss_ns"],
            "trim_range": e["trim_range_mV"], "trim_step": e["trim_step_mV"]}
    return [(rid, v, r(rid).limit_text(), r(rid).margin(v) >= 0, drive[rid]) for rid, v in vals.items()]


def estimate_for(row: specmod.Row, d: sizing.Design) -> str:
    e = d.estimates
    return {
        "vdd_range": "acceptance corners 1.62 / 1.8 / 1.98 V",
        "vos_sigma": f"{e['sigma_vos_mV']} mV",
        "vos_mean": "0 (symmetric; layout issue checks the centroid)",
        "trim_range": f"±{e['trim_range_mV']} mV",
        "trim_step": f"{e['trim_step_mV']} mV",
        "vos_residual": f"≤ {e['trim_step_mV'] / 2 + 0.1:.2f} mV",
        "noise_irn": f"{e['noise_mV']} mV",
        "clk_q_20mv": f"{e['clkq_ss_ps']} ps (ss)",
        "energy_100mhz": f"{e['energy_fJ']} fJ (tt)",
        "kickback_diff": f"{e['kick_mV']} mV",
        "swing_strobe": ", ".join(f"{k} rows {min(v.values())}–{max(v.values())} mV" for k, v in e["swing_mV"].items()),
        "read_access_64": f"{e['access_ss_ns']} ns (ss)",
        "sa_width_ratio": f"budget {d.sa_width_um} um = 2 × {d.pitch_um} um (estimated pitch)",
    }.get(row.id, "—")


def render(s: specmod.Spec, d: sizing.Design) -> str:
    L = ["# Specification review, milestone 1", "",
         f"Generated by `{COMMAND}` from `spec/spec.toml` and the hand analysis in `fast_strobe/sizing.py`,",
         "with device numbers taken from the sky130A models at run time (mismatch law, rule values, operating",
         "points simulated with ngspice). After this review the limits are fixed.", "",
         "## The table", "",
         "| Row | Brief | In force | Status | Hand estimate | Reason |", "|---|---|---|---|---|---|"]
    for r in s.rows:
        added = r.brief_min is None and r.brief_max is None
        status = "added" if added else ("revised" if r.revised else "confirmed")
        reason = " ".join(r.reason.split())
        L.append(f"| {r.figure} | {r.brief} | {r.limit_text()} | {status} | {estimate_for(r, d)} | {reason} |")
    L += ["", "## Consistency of the table", "", "| Question | Holds | Numbers |", "|---|---|---|"]
    for q, ok, why in consistency(s, d):
        L.append(f"| {q} | {'yes' if ok else 'no'} | {why} |")
    feas = feasibility(s, d)
    L += ["", "## Feasibility of the table for the mandated topology (hand analysis)", "",
          "Each row's estimate for the design the analysis arrives at. A row that does not hold here is a conflict",
          "between rows for this topology at the SRAM common mode, not a tuning problem:", "",
          "| Row | Estimate | Limit | Holds | Driven by |", "|---|---|---|---|---|"]
    for rid, v, lim, ok, why in feas:
        L.append(f"| {rid} | {v:g} | {lim} | {'yes' if ok else '**no**'} | {why} |")
    steps = {x.name: x for x in d.steps}
    trip = [x for x in d.steps if x.name.startswith("latch input sky130")]
    L += ["", "Why: with the bitlines at VDD − swing/2 the dynamic bias stops the drains at Vcm − Vth(body) "
          f"({steps['drain floor at ss, Vcm − Vth(body)'].value} V at ss). "
          + " ".join(f"{x.name}: {x.value} V ({x.how.split(';')[-1].strip()})." for x in trip)
          + " A low-Vt latch input trips, but only |Vtp| below VDD, where the preamp has given a gain of "
          f"{steps['preamp gain at the latch trip'].value}: the latch inputs' mismatch then reaches the input almost "
          "undivided, and the small ΔVtrip in the noise law asks for a large CP, which costs energy. The limits are "
          "kept as reviewed; the conflict is reported to the product owner with these numbers (see the closing note of "
          "the sense-amp issue): the architecture, not the limits, is the lever (bitline precharge level, latch "
          "coupling).", ""]
    L += ["", "## Definitions fixed here", "",
          "- **Kickback**: each sense-amp input on a 50 fF capacitor to ground, precharged to the bitline common mode "
          "and then floating (precharge off, cell current omitted: the worst source impedance). Inputs 20 mV apart. "
          "Graded figure: peak |Δ(VBL − VBLB)| over one comparison relative to just before the CLK edge. The "
          "common-mode disturbance is recorded beside it, ungraded.",
          "- **Bitline swing at strobe**: VBL − VBLB of the real column (not the replica) at the instant SAE crosses "
          "VDD/2, for a cell reading 0 at the far end of the column.",
          "- **Read access**: CLK rising 50 % to the data output 50 %, 64 rows, ss/−40 °C/1.62 V.",
          "- **CLK-to-Q**: CLK rising 50 % to the SR-latch output 50 %, input common mode at the bitline operating point.",
          "- **Energy per comparison**: charge drawn from VDD over one 10 ns cycle × VDD (clock-driver energy excluded).",
          "- **Input common mode**: the bitline operating point VDD − swing/2, "
          f"{d.vcm} V at tt (the reference paper's 0.9 V is not used).",
          "- **Trim**: 4-bit binary magnitude + sign: a bank on each drain node, the sign bit selects the node "
          "(trim register: 5 bits).", "",
          "## Hand analysis (every step)", "", "| Quantity | Value | Unit | How |", "|---|---|---|---|"]
    for st in d.steps:
        v = st.value if not isinstance(st.value, float) else f"{st.value:.4g}"
        L.append(f"| {st.name} | {v} | {st.unit} | {st.how} |")
    L += ["", "## Sizes handed to the blocks", "", "```",
          f"sense amp  {d.sa}", f"CTAIL      {d.ctail}", f"trim       {d.trim}", f"bitcell    {d.bitcell}",
          f"replica    k = {d.replica['k']}", "```", "",
          "Open risks the hand analysis shows: the SAE path delay dominates the swing at 16 rows (the pass gate is "
          "lengthened to hold the cell current down); the bitcell pitch is an estimate until the bitcell is drawn "
          "(issue 5), so CTAIL is kept ≤ 4 um wide; kickback is estimated from overlap capacitance only.", ""]
    return "\n".join(L)


def main(argv: list[str]) -> int:
    s = specmod.load()
    d = sizing.design(sizing.Targets.from_spec(s))
    out = Path(argv[0]) if argv else OUT
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(s, d))
    bad = [q for q, ok, _ in consistency(s, d) if not ok and not q.startswith(("Can a plain", "Does the brief's"))]
    infeasible = [rid for rid, _, _, ok, _ in feasibility(s, d) if not ok]
    print(f"wrote {out}")
    if bad:
        print("inconsistent:", *bad, sep="\n  ")
    if infeasible:
        print("estimates outside their limits:", ", ".join(infeasible))
    return 1 if bad else 0
