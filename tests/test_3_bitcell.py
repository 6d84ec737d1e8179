"""Level 3: the 6T bitcell schematic and its margin benches (short forms: tt, nominal + a few MC samples)."""
import json
import math
import re

import numpy as np
import pytest

from fast_strobe import sizing
from fast_strobe.blocks.bitcell import margins, netlist
from fast_strobe.blocks.bitcell.params import default

VDD = 1.8  # tt


@pytest.fixture(scope="module")
def nom():
    return margins.measure("tt", group="bitcell_test_nom")[0]


@pytest.fixture(scope="module")
def mc():
    return margins.measure("tt", n=4, seed=margins.SEED, group="bitcell_test_mc")


def test_params_come_from_the_sizing():
    bc, p = sizing.cached().bitcell, default()
    assert (p.w_pd, p.w_pg, p.w_pu, p.l, p.l_pg) == (bc["w_pd"], bc["w_pg"], bc["w_pu"], bc["l"], bc["l_pg"])
    assert p.sd == pytest.approx(0.28)  # licon.11 + licon.3 + licon.11


def test_netlist_devices_and_open_variant():
    closed, opened = netlist.subckt(), netlist.subckt_open()
    dev = re.compile(r"^X(\w+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__\w+) (.*)$", re.M)
    dc, do = dev.findall(closed), dev.findall(opened)
    assert len(dc) == len(do) == 6
    for d in dc:
        assert d[5] in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
        kv = dict(x.split("=") for x in d[6].split())
        assert kv["m"] == kv["mult"] and float(kv["ad"]) > 0 and float(kv["pd"]) > 0
    assert not re.search(r"sky130_fd_bd|__special", closed)  # no kit SRAM cell or special devices
    # same devices in the same order (so one seed draws the same mismatch in both); only gates differ
    assert [(d[0], d[1], d[3], d[5], d[6]) for d in dc] == [(d[0], d[1], d[3], d[5], d[6]) for d in do]
    gates = {d[0]: d[2] for d in do}
    assert gates["PDL"] == gates["PUL"] == "GL" and gates["PDR"] == gates["PUR"] == "GR"
    assert {d[0]: d[2] for d in dc}["PDL"] == "QB"


def test_lobes_on_ideal_and_monostable_curves():
    g = np.linspace(0, 1.0, 1001)
    step = np.where(g < 0.5, 1.0, 0.0)  # ideal inverter, VM = VDD/2: each lobe holds a VDD/2 square
    a, b = margins.lobes(g, step, step)
    assert a == pytest.approx(0.5, abs=0.01) and b == pytest.approx(0.5, abs=0.01)
    # one inverter shifted to VM = 0.8: the lobes become 0.2 and 0.8
    a, b = margins.lobes(g, np.where(g < 0.8, 1.0, 0.0), step)
    assert min(a, b) == pytest.approx(0.2, abs=0.01) and max(a, b) > 0.45
    # the left inverter stuck at 1: the curves cross once (monostable), SNM 0
    assert margins.lobes(g, np.ones_like(g), step) == (0.0, 0.0)


def test_read_snm_below_hold_snm(nom):
    assert 0.3 * VDD < nom.hold < 0.5 * VDD
    assert 0.2 < nom.read < nom.hold - 0.05
    assert nom.read_lobes[0] == pytest.approx(nom.read_lobes[1], abs=1e-3)  # nominal cell is symmetric
    assert not nom.read_upset


def test_pd_weaker_than_pg_collapses_read_snm(nom):
    bad = margins.measure("tt", default().with_(w_pd=0.42, w_pg=0.64, l_pg=0.15), group="bitcell_test_weakpd")[0]
    assert bad.read < 0.5 * nom.read
    assert bad.hold > 0.9 * nom.hold  # hold does not see the pass gate
    assert bad.iread > 3 * nom.iread


def test_read_current_matches_the_hand_analysis(nom):
    assert nom.iread * 1e6 == pytest.approx(sizing.cached().bitcell["icell_uA"]["tt"], rel=0.03)
    assert nom.iread_open == pytest.approx(nom.iread, rel=0.01)


def test_write_needs_the_word_line():
    r = margins.write_wl_off("tt")
    assert r["q_w1"] > 0.95 * VDD and r["q_end"] > 0.95 * VDD
    assert "t_w1" not in r and "vwl_w1" not in r


def test_pull_up_length_decides_writability_at_ff():
    """The hand analysis' first cut (long PG, minimum PU) is not writable at ff; a longer PU is."""
    short = margins.measure("ff", default().with_(l_pu=0.15), group="bitcell_test_wr015")[0]
    long_ = margins.measure("ff", default().with_(l_pu=0.8), group="bitcell_test_wr08")[0]
    assert short.write_margin < 0 and min(short.trips) > 1.98
    assert long_.write_margin > 0.2 and max(long_.trips) < 1.98 - 0.2
    assert long_.iread == pytest.approx(short.iread, rel=0.02)  # PU does not touch the read current


def test_fixed_seed_reproduces_and_draws_are_shared(mc, nom):
    again = margins.measure("tt", n=4, seed=margins.SEED, group="bitcell_test_mc2")
    assert [(s.hold, s.read, s.write_margin, s.iread) for s in mc] == \
           [(s.hold, s.read, s.write_margin, s.iread) for s in again]
    other = margins.measure("tt", n=2, seed=margins.SEED + 1, group="bitcell_test_mc3")
    assert other[0].read != mc[0].read
    assert len({round(s.read, 6) for s in mc}) == len(mc)  # mismatch is on
    # the SNM deck and the write deck of a sample see the same draws: their read currents keep the
    # nominal ratio (independent draws would scatter it by ~1 %)
    k = nom.iread / nom.iread_open
    assert all(abs(s.iread / s.iread_open / k - 1) < 1e-3 for s in mc)


def test_bl_cap_and_record(tmp_path, mc, nom):
    cap = margins.bl_cap("tt")
    assert 0.1e-15 < cap["q1"] < 0.5e-15
    bigger = margins.bl_cap("tt", default().with_(sd=0.56))
    assert bigger["q1"] > cap["q1"] + 0.02e-15  # the PG drain junction is in it
    out = tmp_path / "figures.json"
    margins.record_corner("tt", nom, mc, cap, "pytest", path=out)
    recs = {r["figure"]: r for r in json.loads(out.read_text())["figures"]}
    assert recs["read_snm"]["value"] == pytest.approx(min(s.read for s in mc) * 1e3)
    assert recs["read_snm"]["samples"] == len(mc) and recs["read_snm"]["unit"] == "mV"
    assert recs["hold_snm_sigma"]["value"] > 0
    assert recs["cell_read_current"]["unit"] == "uA" and recs["cell_bl_cap_devices"]["unit"] == "fF"
    assert all(r["block"] == "bitcell" and math.isfinite(r["value"]) for r in recs.values())
