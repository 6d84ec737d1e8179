"""Level 7: the periphery tile (C sense amps + C trim banks, SAE bus, rails, pins). A 2-column tile passes
both DRC decks and LVS (hierarchical, leaf cells matched, pins and sizes); a planted open (one column's
DIP link to its trim bank left out) makes LVS fail. Outputs under build/test_7_tile/."""
import re
from pathlib import Path

import pytest

from fast_strobe.blocks.periphery import layout, netlist

OUT = Path(__file__).resolve().parents[1] / "build" / "test_7_tile"


@pytest.fixture(scope="module")
def clean():
    return layout.build(2, OUT / "c2", jobs=3)


def test_netlist_pins_and_wiring():
    text = netlist.top(2)
    assert netlist.ports(1) == ["VDD", "VSS", "SAE", "BL_0", "BLB_0", "Q_0", "QB_0"] + \
        [f"{e}_0_{b}" for e in ("ENP_N", "ENN_N", "ENP", "ENN") for b in range(4)]
    for i in range(2):
        assert re.search(rf"^XSA{i} VDD VSS SAE BL_{i} BLB_{i} Q_{i} QB_{i} OUTP_{i} OUTN_{i} DIP_{i} DIN_{i} fs_sense_amp$",
                         text, re.M)
        assert re.search(rf"^XTRIM{i} VSS DIP_{i} DIN_{i} ENP_N_{i}_0 .* ENN_N_{i}_3 ENP_{i}_0 .* ENN_{i}_3 fs_trim_bank$",
                         text, re.M)
    assert all(re.fullmatch(r"[A-Z_0-9]+", p) for p in netlist.ports(8))


def test_two_column_tile_is_clean(clean):
    assert clean["pitch_um"] <= layout.MAX_PITCH
    assert (clean["drc_magic"], clean["drc_klayout"]) == (0, 0), (clean["drc_magic_rules"], clean["drc_klayout_rules"])
    assert clean["lvs"] == "PASS", clean["lvs_reasons"]
    report = Path(clean["lvs_report"]).read_text()
    # hierarchical: both leaf cells compared (not black-boxed), then the tile
    for cell in ("fs_sense_amp", "fs_trim_bank", "fs_periphery_c2"):
        assert re.search(rf"Circuit 1: {cell}\s", report), cell
    assert [p for p, _ in clean["pins"]] == netlist.ports(2)


def test_open_dip_link_fails_lvs(clean):
    f = layout.build(2, OUT / "c2_open_dip", jobs=3, open_dip=1)
    assert (f["drc_magic"], f["drc_klayout"]) == (0, 0)     # an open is not a DRC error
    assert f["lvs"] == "FAIL"
