"""Level 1: the simulation harness (runner, parallel Monte Carlo, error reporting)."""
import numpy as np
import pytest

from fast_strobe import pdk, sim

N = 40


def _mc(case, seed, group):
    return sim.run_mc(case("inverter_mc.sp.j2"), N, seed, group,
                      ctx=dict(models=sim.models("tt", mismatch=True)), expect=("vm",))


def _curves(results):
    return [r.waves("v(out)")["v(out)"] for r in results]


def test_mc_40_samples_parallel_repeat_bit_exact(case):
    a, b = _mc(case, 11, "t_mc_a"), _mc(case, 11, "t_mc_b")
    assert len(a) == N == len(b)
    ca, cb = _curves(a), _curves(b)
    for x, y in zip(ca, cb):
        assert x.tobytes() == y.tobytes()  # bit-exact, every point of every sample
    vm = np.array([r["vm"] for r in a])
    assert np.array_equal(vm, [r["vm"] for r in b])
    # the samples differ from each other: mismatch is really drawn per sample
    assert len(set(vm.round(6))) > N // 2
    assert 5e-3 < vm.std() < 0.1  # a minimum inverter's threshold spread, tens of mV


def test_mc_other_seed_differs(case):
    a, c = _mc(case, 11, "t_mc_a2"), _mc(case, 12, "t_mc_c")
    va, vc = np.array([r["vm"] for r in a]), np.array([r["vm"] for r in c])
    assert not np.allclose(va, vc)
    assert sum(x.tobytes() != y.tobytes() for x, y in zip(_curves(a), _curves(c))) >= N - 1


def test_mc_seeds_distinct():
    seeds = {sim.mc_seed(b, i) for b in range(5) for i in range(200)}
    assert len(seeds) == 1000


def test_run_many_keeps_order(case):
    assert sim.jobs() >= 1
    r = sim.run_many([(f"d{i}", case("syntax_error.sp").replace("R2 out 0", "R2 out 0 1k")) for i in range(4)],
                     "t_par", expect=())
    assert [x.workdir.name for x in r] == ["d0", "d1", "d2", "d3"]


def test_syntax_error_names_deck(case):
    with pytest.raises(sim.SimulationError, match=r"deck 'bad_syntax'.*not a valid"):
        sim.run(case("syntax_error.sp"), "bad_syntax")


def test_missing_model_names_deck(case):
    deck = sim.render_string(case("missing_model.sp.j2"), models=sim.models("tt"))
    with pytest.raises(sim.SimulationError, match=r"deck 'no_model'.*unknown subckt"):
        sim.run(deck, "no_model")


def test_non_convergence_names_deck(case):
    with pytest.raises(sim.SimulationError, match=r"deck 'nonconv'.*[Tt]imestep too small"):
        sim.run(case("no_convergence.sp"), "nonconv")


def test_failed_measurement_is_error(case):
    with pytest.raises(sim.SimulationError, match=r"deck 'meas'.*measurement\(s\) failed: t50"):
        sim.run(case("missing_measure.sp"), "meas")


def test_expected_measurement_missing_is_error(case):
    deck = case("syntax_error.sp").replace("R2 out 0", "R2 out 0 1k")
    with pytest.raises(sim.SimulationError, match=r"missing measurement\(s\): vx"):
        sim.run(deck, "nomeas", expect=("vx",))


def test_mc_failure_names_sample(case):
    bad = case("inverter_mc.sp.j2").replace("meas dc vm when v(out)=v(in)", "meas dc vm when v(out)=5")
    with pytest.raises(sim.SimulationError, match=r"deck 's0\d\d'"):
        sim.run_mc(bad, 3, 1, "t_mc_bad", ctx=dict(models=sim.models("tt", True)), expect=("vm",))


def test_raw_reader_matches_ngspice_print(case):
    r = sim.run(case("syntax_error.sp").replace("R2 out 0", "R2 out 0 1k").replace("print v(out)", "print v(out)\nwrite out.raw"),
                "raw_ok")
    v = r.waves("v(out)")["v(out)"]
    assert v.shape == (1,) and abs(v[0] - 0.9) < 1e-9


def test_raw_reader_agrees_with_spicelib(case):
    from spicelib import RawRead
    r = _mc(case, 3, "t_mc_spicelib")[0]
    ours = r.waves("v(out)", "v(v-sweep)")
    theirs = RawRead(str(r.raw), verbose=False)
    assert np.array_equal(ours["v(out)"], theirs.get_wave("v(out)"))
    assert np.array_equal(ours["v(v-sweep)"], theirs.get_wave("v(v-sweep)"))
