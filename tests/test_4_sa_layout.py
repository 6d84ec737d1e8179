"""Sense-amp layout (issue 4): the clean cell passes both DRC decks, LVS (sizes, pins, MIM) and the layout
checks read from its GDS; its C-only and R+C extractions are drop-in DUTs whose Q follows a 20 mV input at
tt; and every planted fault is caught by the check meant to catch it."""
import pytest

from fast_strobe.blocks.sense_amp.params import default

from fast_strobe import sizing
from fast_strobe.blocks.sense_amp import bench, layout
from fast_strobe.blocks.sense_amp.layout import LayoutOptions
from fast_strobe.layout import checks, extract, lvs


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    out = tmp_path_factory.mktemp("sa_clean")
    return layout.build_all(out, jobs=2, extraction=True, simulate=True)


def _fault(tmp_path_factory, name):
    out = tmp_path_factory.mktemp(f"sa_{name}")
    return layout.build_all(out, opts=LayoutOptions(**{name: True}), jobs=2, extraction=False, simulate=False)


def test_generator_is_pure():
    a, fa = layout.build()
    b, fb = layout.build()
    assert a.rects == b.rects and a.labels == b.labels and fa["width"] == fb["width"]
    assert layout.tcl(a) == layout.tcl(b)


def test_clean_drc_both_decks(clean):
    assert clean["drc"]["magic"] == 0, clean["drc"]["magic_rules"]
    assert clean["drc"]["klayout"] == 0, clean["drc"]["klayout_rules"]


def test_clean_lvs(clean):
    assert clean["lvs"]["verdict"] == "PASS", clean["lvs"]["reasons"]
    text = open(clean["lvs"]["report"]).read()
    n_mim = 1 + (2 if default().cp_w > 0 else 0)               # CTAIL (+ CPP, CPN when drawn)
    assert f"sky130_fd_pr__cap_mim_m3_1 ({n_mim})" in text     # every MIM was compared
    assert "Cell pin lists are equivalent." in text


def test_clean_layout_checks(clean):
    for name, c in clean["checks"].items():
        assert c["ok"], f"{name}: {c['detail']}"


def test_width_within_two_pitches(clean):
    budget = sizing.cached().sa_width_um
    assert clean["width_um"] <= budget
    assert clean["width_um"] <= 6.0  # the brief's aim (the drawn bitcell may come out narrower)


def test_extracted_ports_match_the_benches(clean):
    ports = bench.DUT_PORTS.split()
    for view in ("c", "rc"):
        assert extract.ports(clean["extracted"][view], layout.CELL) == ports
    assert clean["extracted"]["rc_elements"]["R"] > 100
    assert clean["extracted"]["c_elements"]["C"] > 20


def test_rc_ground_capacitance_matches_c_only(clean):
    c_gnd, c_cpl = extract.cap_totals(clean["extracted"]["c"])
    r_gnd, r_cpl = extract.cap_totals(clean["extracted"]["rc"])
    for n in ("DIP", "DIN", "OUTP", "OUTN"):
        assert r_gnd[n] == pytest.approx(c_gnd[n], rel=1e-3)
    assert r_cpl[("CLK", "DIP")] == pytest.approx(c_cpl[("CLK", "DIP")], rel=0.02)


def _clkb(spice):
    """The extracted name of CLKB: drain of the pfet with gate CLK whose other terminal is VDD, not DIP/DIN."""
    for line in open(spice):
        t = line.split()
        if line.startswith("X") and "pfet" in line and t[2] == "CLK" and "VDD" in (t[1], t[3]):
            other = t[3] if t[1] == "VDD" else t[1]
            if other not in ("DIP", "DIN", "VDD"):
                return other.rstrip("#")
    raise AssertionError("no CLK inverter PMOS found")


def test_drains_see_a_symmetric_clock(clean):
    """Mirror-symmetric routing: CLK and CLKB couple equally (within 20 %) into DIP/DIN and into OUTP/OUTN."""
    _, cpl = extract.cap_totals(clean["extracted"]["c"])
    clkb = _clkb(clean["extracted"]["c"])
    for clk in ("CLK", clkb):
        for a, b in (("DIP", "DIN"), ("OUTP", "OUTN")):
            ca, cb = cpl.get(tuple(sorted((a, clk))), 0), cpl.get(tuple(sorted((b, clk))), 0)
            assert ca > 0 and cb > 0
            assert abs(ca - cb) <= 0.2 * max(ca, cb), (clk, a, b, ca, cb)


@pytest.mark.parametrize("view", ["schematic", "c", "rc"])
def test_extracted_transient_20mv(clean, view):
    r = clean["sanity"][view]
    assert r["ok"], r


def test_lvs_parser_rejects_property_and_pin_errors():
    ok = "Cell pin lists are equivalent.\nfs_sense_amp\nFinal result: Circuits match uniquely.\n"
    assert lvs.parse(ok, "fs_sense_amp").ok
    assert not lvs.parse(ok.replace("uniquely.", "uniquely with property errors.") +
                         "The following cells had property errors:\n fs_sense_amp\n", "fs_sense_amp").ok
    assert not lvs.parse("Cell pin lists are equivalent.\nfs_sense_amp\nFinal result: Top level cell failed pin "
                         "matching.\n", "fs_sense_amp").ok
    assert not lvs.parse("", "fs_sense_amp").ok


def test_centroid_and_dummy_checks_can_fail():
    g = lambda net, x, y: checks.Gate(net, ("A", "B"), (x - .5, y - 1, x + .5, y + 1), 2.0, (x, y), True)  # noqa: E731
    assert checks.check_centroid([g("INP", 0, 0), g("INN", 1, 0), g("INN", 0, 3), g("INP", 1, 3)]).ok
    assert not checks.check_centroid([g("INP", 0, 0), g("INN", 1, 0), g("INP", 0, 3), g("INN", 1, 3.01)]).ok


# ---- planted faults: each caught by its own check ---------------------------------------------------
def test_fault_short_drains_fails_lvs(tmp_path_factory):
    s = _fault(tmp_path_factory, "short_drains")
    assert s["lvs"]["verdict"] == "FAIL"
    assert s["drc"]["magic"] == 0 and s["drc"]["klayout"] == 0   # caught by LVS, not by DRC


def test_fault_latch_spacing_fails_drc(tmp_path_factory):
    s = _fault(tmp_path_factory, "latch_spacing_cut")
    assert s["drc"]["klayout"] > 0 and "difftap.3" in s["drc"]["klayout_rules"]
    assert s["drc"]["magic"] > 0
    assert s["lvs"]["verdict"] == "PASS"


def test_fault_no_guard_ring_fails_layout_check(tmp_path_factory):
    s = _fault(tmp_path_factory, "no_guard_ring")
    assert not s["checks"]["guard_ring"]["ok"]


def test_fault_missize_is_a_property_error(tmp_path_factory):
    s = _fault(tmp_path_factory, "missize")
    assert s["lvs"]["verdict"] == "FAIL"
    assert any("property" in r for r in s["lvs"]["reasons"]), s["lvs"]["reasons"]
    assert s["drc"]["magic"] == 0 and s["drc"]["klayout"] == 0


def test_fault_open_net_fails_lvs(tmp_path_factory):
    s = _fault(tmp_path_factory, "open_net")
    assert s["lvs"]["verdict"] == "FAIL"
    assert s["drc"]["magic"] == 0 and s["drc"]["klayout"] == 0


def test_fault_spacing_elsewhere_fails_drc(tmp_path_factory):
    s = _fault(tmp_path_factory, "spacing_cut_elsewhere")
    assert s["drc"]["klayout"] > 0 and s["drc"]["magic"] > 0
    assert s["lvs"]["verdict"] == "PASS"
