"""Level 2: the hand analysis sizes from the targets; a change of target re-sizes."""
import dataclasses

import pytest

from fast_strobe import review, sizing, spec


@pytest.fixture(scope="module")
def base():
    return sizing.design()


def test_design_meets_the_targets_the_topology_allows(base):
    """Noise, access, trim and swing are met by construction; sigma, energy, CLK-to-Q and kickback are
    the rows the review finds in conflict for this topology at the SRAM common mode (next test)."""
    t, e = base.targets, base.estimates
    assert e["noise_mV"] <= t.noise_mv
    assert e["access_ss_ns"] <= t.access_ns
    assert t.trim_range_mv <= e["trim_range_mV"] and e["trim_step_mV"] <= t.trim_step_mv
    for rows, sw in e["swing_mV"].items():
        assert all(t.swing_min_mv <= v <= t.swing_max_mv for v in sw.values()), rows
    assert base.ctail["w"] >= 2.0 and base.ctail["l"] >= 2.0  # legal MIM
    assert base.vcm > 1.6  # analysed at the bitline common mode, not 0.9 V


def test_rows_out_of_reach_are_reported(base):
    s = spec.load()
    feas = review.feasibility(s, base)
    text = review.render(s, base)
    for rid, v, _, ok, _ in feas:
        assert ok == (s.row(rid).margin(v) >= 0)
        assert (f"| {rid} | {v:g} |" in text) and (("**no**" in text.split(f"| {rid} | {v:g} |")[1].split("\n")[0]) != ok)
    # the latch-input choice follows the trip analysis at ss
    trips = [x for x in base.steps if x.name.startswith("latch input sky130")]
    assert trips and base.sa["latch_in_model"] in trips[-1].name


def test_tighter_offset_target_grows_the_pair(base):
    t = dataclasses.replace(base.targets, sigma_vos_mv=base.targets.sigma_vos_mv / 2)
    d = sizing.design(t)
    # the hand analysis (iteration 1); iteration 2 replaces the sizes by simulated ones (SIM_ITERATION)
    assert d.sa_hand["w_in"] * d.sa_hand["l_in"] > 3.5 * base.sa_hand["w_in"] * base.sa_hand["l_in"]


def test_tighter_noise_target_grows_cp(base):
    t = dataclasses.replace(base.targets, noise_mv=base.targets.noise_mv / 2)
    d = sizing.design(t)
    assert d.sa_hand["cp_fF"] > 3.5 * base.sa_hand["cp_fF"]


def test_review_report_is_current(base):
    """reports/spec-review.md is what `python -m fast_strobe review` writes today."""
    s = spec.load()
    text = review.render(s, base)
    assert review.OUT.read_text() == text, "run `make review` and commit reports/spec-review.md"
    for r in s.rows:
        assert r.figure in text
