"""Bitcell layout (issue 5): the leaf (cell on a tap row), a 3 x 4 x/y-mirrored tiling array and a 16-cell
column pass both DRC decks; leaf and column pass LVS with sizes; the pitch measured from the GDS is the
drawn one; the column's extracted BL capacitance per cell is sane; planted faults are caught."""
import pytest

from fast_strobe.blocks.bitcell import layout, margins, params
from fast_strobe.blocks.bitcell.layout import LayoutOptions
from fast_strobe.layout import extract

N = 16


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return layout.build_all(tmp_path_factory.mktemp("bc_clean"), n=N, jobs=2)


def _fault(tmp_path_factory, name):
    return layout.build_all(tmp_path_factory.mktemp(f"bc_{name}"), opts=LayoutOptions(**{name: True}), jobs=2,
                            column_too=False, tiling=False)


def test_generator_is_pure():
    a, ga = layout.cell()
    b, gb = layout.cell()
    assert a.rects == b.rects and a.labels == b.labels and ga == gb
    assert layout.column(n=4).canvas.rects == layout.column(n=4).canvas.rects


def test_taps_within_latchup_distance():
    g = layout.geometry(params.default())
    # farthest diffusion from a tap row: half of the cells between two tap rows, plus the tap row's gap
    assert LayoutOptions().tap_every / 2 * g.H + layout.TAP_H < 15.0
    with pytest.raises(ValueError):
        layout.column(n=4, opts=LayoutOptions(tap_every=3))


@pytest.mark.parametrize("unit", ["leaf", "tiling", "column"])
def test_drc_both_decks_clean(clean, unit):
    assert clean[unit]["drc_magic"] == 0, clean[unit]["drc_magic_rules"]
    assert clean[unit]["drc_klayout"] == 0, clean[unit]["drc_klayout_rules"]


@pytest.mark.parametrize("unit", ["leaf", "column"])
def test_lvs_matches_with_sizes(clean, unit):
    assert clean[unit]["lvs"] == "PASS", clean[unit]["lvs_reasons"]
    text = open(clean[unit]["lvs_report"]).read()
    ndev = 6 * (N if unit == "column" else 1)
    assert f"Number of devices: {ndev}" in text
    assert "Circuits match uniquely." in text and "property error" not in text.lower()


def test_column_ports_follow_the_template(clean):
    ports = extract.ports(clean["column"]["c_spice"], layout.col_name(N))
    assert ports == ["BL", "BLB"] + [f"WL{i}" for i in range(N)] + ["VDD", "VSS"]


def test_measured_pitch_is_the_drawn_pitch(clean):
    assert clean["pitch"]["x"] == pytest.approx(clean["drawn"]["W"], abs=1e-3)
    assert clean["pitch"]["y"] == pytest.approx(clean["drawn"]["H"], abs=1e-3)
    assert clean["pitch"]["x"] <= 4.0 and clean["pitch"]["y"] <= 2.5


def test_extracted_bl_cap_per_cell(clean):
    c = clean["bl_cap_per_cell_fF"]
    dev = margins.bl_cap("tt")                          # schematic devices only (F per cell)
    assert c["value"] > max(dev["q1"], dev["q0"]) * 1e15 + 0.5 * c["wire"]
    assert 0.2 < c["wire"] < 1.5 and c["value"] < 2.0


def test_fault_missized_pd_is_an_lvs_property_error(tmp_path_factory):
    s = _fault(tmp_path_factory, "missize_pd")
    assert s["leaf"]["lvs"] == "FAIL" and s["leaf"]["lvs_property_errors"] >= 1
    assert s["leaf"]["drc_magic"] == 0 and s["leaf"]["drc_klayout"] == 0   # only LVS can see it


def test_fault_spacing_cut_is_a_drc_error(tmp_path_factory):
    s = _fault(tmp_path_factory, "spacing_cut")
    assert s["leaf"]["drc_klayout_rules"].get("difftap.3", 0) >= 1
    assert any("diff/tap.3" in k for k in s["leaf"]["drc_magic_rules"])
