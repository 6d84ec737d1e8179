"""Replica column layout (issue 5 item 5): 16 replica cells (k from the sizing) with their tap rows and the
column's periphery pass both DRC decks and LVS (match uniquely, sizes) against the replica netlist; the
cells keep the bitcell's pitch; ports are on metal; the RBL capacitance comes from the C-only extraction;
a planted missized pull-down in active replica cells is an LVS property error and nothing else."""
import pytest

from fast_strobe.blocks.bitcell import layout as bl
from fast_strobe.blocks.replica import layout, params
from fast_strobe.blocks.replica.layout import ReplicaLayoutOptions
from fast_strobe.layout import extract

ROWS = 16


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return layout.build(ROWS, tmp_path_factory.mktemp("replica_clean"), jobs=2)


def test_generator_is_pure_and_on_the_bitcell_pitch():
    a, _, ia = layout.layout(ROWS)
    b, _, ib = layout.layout(ROWS)
    assert a.rects == b.rects and a.labels == b.labels and ia == ib
    g = bl.geometry(bl.default())
    assert ia["W"] == g.W and ia["cell_H"] == g.H
    x0, _, x1, _ = a.bbox()
    # the column on the bitcell's pitch (only pads overhang); the periphery's extra met2 tracks for the
    # replica trim's nets left of it
    col = [r for r in a.rects if r[2] >= 0 and r[0] not in ("metal2",)]
    assert min(r[1] for r in col) >= -0.2 and max(r[3] for r in col) <= g.W + 0.2
    assert x0 >= -(layout.EXTRA_SLOTS * layout.TRIM_SLOT_PITCH + 0.2) and x1 <= g.W + 0.2
    # default bitcell geometry untouched by the replica variants
    c, _ = bl.cell()
    r, _ = bl.replica_cell(active=True)
    assert {x for x in c.rects if x[0] in ("ndiff", "pdiff", "poly")} == \
        {x for x in r.rects if x[0] in ("ndiff", "pdiff", "poly")}


def test_drc_both_decks_clean(clean):
    assert clean["drc_magic"] == 0, clean["drc_magic_rules"]
    assert clean["drc_klayout"] == 0, clean["drc_klayout_rules"]


def test_lvs_matches_with_sizes(clean):
    assert clean["lvs"] == "PASS", clean["lvs_reasons"]
    text = open(clean["lvs_report"]).read()
    assert "Circuits match uniquely." in text and "property error" not in text.lower()
    p = params.default(ROWS)
    assert (clean["k"], clean["drawn"]["groups"], clean["drawn"]["k_base"]) == (p.k, p.groups, p.k_base)


def test_ports_on_metal_in_order(clean):
    assert extract.ports(clean["c_spice"], clean["cell"]) == layout.PORTS + ["REP0", "REP1", "REP2"]


def test_rbl_cap_extracted(clean):
    c = clean["rbl_cap_fF"]
    # more than the schematic's devices alone (wiring added), within a sane factor
    assert c["schematic_total"] < c["extracted_total"] < 4 * c["schematic_total"]
    assert 0 < c["extracted_wire"] < c["extracted_total"]


def test_fault_missized_pull_down_is_an_lvs_property_error(tmp_path_factory):
    s = layout.build(ROWS, tmp_path_factory.mktemp("replica_fault"), jobs=2,
                     opts=ReplicaLayoutOptions(missize_pd_row=2), cap=False)
    assert s["lvs"] == "FAIL" and s["lvs_property_errors"] >= 1, s["lvs_reasons"]
    assert s["drc_magic"] == 0 and s["drc_klayout"] == 0     # only LVS can see it


def test_fault_row_must_be_active():
    rp = params.default(16)          # rows 13.. are off at 16 rows (16 - 3 cells wired to pull down)
    layout.column(rp, ReplicaLayoutOptions(missize_pd_row=2))
    with pytest.raises(ValueError):
        layout.column(rp, ReplicaLayoutOptions(missize_pd_row=rp.k_cells))
