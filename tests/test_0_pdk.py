"""Level 0: the PDK layer (corners, model include files, numbers read from the kit)."""
import pytest

from fast_strobe import pdk


def test_acceptance_corners():
    assert [(c.name, c.process, c.temp, c.vdd) for c in pdk.ACCEPTANCE] == [
        ("tt", "tt", 27.0, 1.8), ("ss", "ss", -40.0, 1.62), ("ff", "ff", 125.0, 1.98)]


def test_signoff_table_spans_processes_temperatures_and_supplies():
    s = pdk.SIGNOFF
    assert {c.process for c in s} == {"tt", "ss", "ff", "sf", "fs"}
    assert {c.temp for c in s} == {-40.0, 27.0, 125.0}
    assert {c.vdd for c in s} == {1.62, 1.8, 1.98}
    assert len({c.name for c in s}) == len(s) == 25
    with pytest.raises(KeyError):
        pdk.corner("xx")


@pytest.mark.parametrize("mm", [False, True])
def test_model_file_refers_to_kit_and_copies_nothing(mm):
    p = pdk.model_lib("ss", mm)
    text = p.read_text()
    assert p.is_relative_to(pdk.BUILD)
    assert f".param MC_MM_SWITCH={int(mm)}" in text
    assert str(pdk.continuous_dir() / "parameters_fet_ss.spice") in text
    assert len(text) < 2000  # only includes and switches


def test_spiceinit_one_thread(tmp_path):
    t = pdk.write_spiceinit(tmp_path).read_text()
    assert "set num_threads=1" in t and "set ngbehavior=hsa" in t


def test_mismatch_law_from_kit():
    n = pdk.mismatch("sky130_fd_pr__nfet_01v8")
    assert n.a_v_um == pytest.approx(3.356e-3)
    # values measured by Monte Carlo on this machine (toolchain notes): 0.42/0.15 ~60 mV, 2/1 ~3.0 mV
    assert 0.045 < n.sigma_vth(0.42, 0.15) < 0.065
    assert 0.0025 < n.sigma_vth(2, 1) < 0.0033
    p = pdk.mismatch("sky130_fd_pr__pfet_01v8")
    assert p.sigma_vth(1, 1) == pytest.approx(5.856e-3)


def test_rules_and_mim_from_kit():
    assert pdk.drc_rule("poly.2") == 0.21
    assert pdk.drc_rule("capm.1") == 1.0
    with pytest.raises(KeyError):
        pdk.drc_rule("no.such.rule")
    assert pdk.cap_mim() == (2e-15, 0.15)
