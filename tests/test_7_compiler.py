"""Level 7: the compiler's front door. Every bad input is rejected with a clear message and a non-zero
exit, before anything is written; DIR is left as it was."""
import json
import os
import subprocess
import sys

import pytest

from fast_strobe import compiler


def run(*args, env=None):
    return subprocess.run([sys.executable, "-m", "fast_strobe", "build", *args], capture_output=True, text=True,
                          env={**os.environ, **(env or {})})


@pytest.mark.parametrize("rows,cols,what", [
    ("0", "8", "--rows 0 unsupported"), ("-16", "8", "--rows -16 unsupported"), ("16", "0", "--cols 0 unsupported"),
    ("16", "-3", "--cols -3 unsupported"), ("16.5", "8", "--rows must be an integer"), ("16", "eight", "--cols must be an integer"),
    ("20", "8", "--rows 20 unsupported"), ("512", "8", "--rows 512 unsupported"), ("16", "129", "--cols 129 unsupported"),
    ("1e2", "8", "--rows must be an integer"),
])
def test_bad_sizes_are_rejected_and_nothing_is_written(tmp_path, rows, cols, what):
    out = tmp_path / "macro"
    r = run("--rows", rows, "--cols", cols, "--out", str(out))
    assert r.returncode == 2 and what in r.stderr, r.stderr
    assert "Traceback" not in r.stderr
    assert not out.exists() and list(tmp_path.iterdir()) == []


def test_unwritable_out_is_rejected(tmp_path):
    ro = tmp_path / "ro"
    ro.mkdir()
    ro.chmod(0o500)
    try:
        # root writes through permission bits: there, a directory of a pseudo file system stands in
        target = ro / "macro" if os.geteuid() != 0 else "/proc/fs-strobe-macro"
        r = run("--rows", "16", "--cols", "2", "--out", str(target))
        assert r.returncode == 2 and "not writable" in r.stderr, r.stderr
        assert list(ro.iterdir()) == []
    finally:
        ro.chmod(0o700)


def test_out_that_is_a_file_is_rejected(tmp_path):
    f = tmp_path / "file"
    f.write_text("keep me")
    r = run("--rows", "16", "--cols", "2", "--out", str(f))
    assert r.returncode == 2 and "not a directory" in r.stderr
    assert f.read_text() == "keep me"


def test_corrupted_cache_is_rejected(tmp_path, monkeypatch):
    monkeypatch.setattr(compiler, "cache_dir", lambda: tmp_path / "cache")
    compiler.cache_store("lib_tt", "k1", {"a": 1})
    assert compiler.cache_load("lib_tt", "k1") == {"a": 1}
    assert compiler.cache_load("lib_tt", "other key") is None
    p = tmp_path / "cache" / "lib_tt.json"
    x = json.loads(p.read_text())
    x["data"]["a"] = 2                       # edited behind the checksum's back
    p.write_text(json.dumps(x))
    with pytest.raises(compiler.BuildError, match="corrupted cache"):
        compiler.cache_load("lib_tt", "k1")
    p.write_text("{ not json")
    with pytest.raises(compiler.BuildError, match="corrupted cache"):
        compiler.cache_load("lib_tt", "k1")


def test_corrupted_sizing_cache_is_rejected_by_the_command(tmp_path):
    from fast_strobe import pdk
    p = pdk.BUILD / "sizing.json"
    keep = p.read_bytes() if p.exists() else None
    try:
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text('{"key": "x", "design": ')
        out = tmp_path / "macro"
        r = run("--rows", "16", "--cols", "2", "--out", str(out))
        assert r.returncode == 2 and "corrupted cache" in r.stderr, r.stderr
        assert not out.exists()
    finally:
        if keep is None:
            p.unlink(missing_ok=True)
        else:
            p.write_bytes(keep)


def test_a_failing_stage_leaves_out_as_it_was(tmp_path, monkeypatch):
    """A stage that fails mid-way (here the sign-off) leaves no partial output: DIR keeps its old content."""
    from fast_strobe import macro
    out = tmp_path / "macro"
    out.mkdir()
    (out / "old.txt").write_text("previous build")

    def half_build(rows, cols, stage, cell, corners, jobs):
        (stage / f"{cell}.gds").write_text("partial")
        return {"clean": False, "failures": ["macro: DRC magic 3 / klayout 1, LVS PASS"]}

    monkeypatch.setattr(macro, "build", half_build)
    with pytest.raises(compiler.BuildError, match="sign-off failed") as e:
        compiler.build(16, 2, out)
    assert e.value.status == 1
    assert sorted(p.name for p in out.iterdir()) == ["old.txt"]
    assert [p.name for p in tmp_path.iterdir()] == ["macro"]          # no staging directory left behind


@pytest.mark.slow
def test_build_16x2_writes_every_view_and_consumers_read_them(tmp_path):
    """The whole compiler at a small size: every view written, the macro clean, OpenROAD reads the LEF,
    OpenSTA reads each Liberty and reports the SAE -> Q path, Icarus compiles the Verilog."""
    import shutil
    from fast_strobe.views import lef, liberty
    out = tmp_path / "m"
    r = run("--rows", "16", "--cols", "2", "--out", str(out))
    assert r.returncode == 0, r.stderr[-2000:]
    cell = "fs_periphery_r16_c2"
    names = {p.name for p in out.iterdir()}
    for f in (f"{cell}.spice", f"{cell}.gds", f"{cell}.lef", f"{cell}.v", "datasheet.md", "layout.png",
              *(f"{cell}_{c}.lib" for c in ("tt", "ss", "ff"))):
        assert f in names, f
    s = json.loads((out / "summary.json").read_text())
    assert s["clean"] and s["macro"]["lvs"] == "PASS" and (s["macro"]["drc_magic"], s["macro"]["drc_klayout"]) == (0, 0)
    log = lef.check_openroad([out / f"{cell}.lef"], tmp_path / "or")
    assert f"MASTER {cell}" in log
    for c in ("tt", "ss", "ff"):
        rep = liberty.check_sta(out / f"{cell}_{c}.lib", cell, 2, tmp_path / f"sta_{c}")
        assert "u_mac/Q[0]" in rep or "u_mac/Q" in rep
    if shutil.which("iverilog"):
        p = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "v.vvp"), str(out / f"{cell}.v")],
                           capture_output=True, text=True)
        assert p.returncode == 0, p.stderr
    md = (out / "datasheet.md").read_text()
    assert "| vos_sigma |" in md and "1.94 mV" in md
