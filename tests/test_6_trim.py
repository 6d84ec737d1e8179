"""Level 6: the offset trim bank: enable decoding (as rtl/trim_reg.v), the rendered bank, its layout
sign-off and the sign of the trim on the sense amp's offset."""
import re

import pytest

from fast_strobe.blocks.trim import layout, netlist
from fast_strobe.blocks.trim.params import TrimParams, enables


def test_enables_follow_the_register_decode():
    assert enables(0) == ([1, 1, 1, 1], [1, 1, 1, 1])
    assert enables(5) == ([0, 1, 0, 1], [1, 1, 1, 1])     # sign 0: magnitude on Di+, active low
    assert enables(-12) == ([1, 1, 1, 1], [1, 1, 0, 0])
    with pytest.raises(ValueError):
        enables(16)


def test_bank_is_binary_weighted_varactors():
    text = netlist.subckt(TrimParams())
    units = {(m.group(1), int(m.group(2))): int(m.group(3))
             for m in re.finditer(r"^XT([PN])(\d) DI\1 EN\1_N\2 DI\1 VDD \S+ .* m=(\d+) mult=\3$", text, re.M)}
    assert units == {(s, i): 2 ** i for s in "PN" for i in range(4)}
    dead = netlist.subckt(TrimParams(fault_dead_bit=0))
    assert "XTP0" not in dead and "XTP1" in dead


def test_layout_is_clean_and_the_bridge_is_caught(tmp_path):
    s = layout.build(tmp_path / "ok", cap=False)
    assert (s["drc_magic"], s["drc_klayout"], s["lvs"]) == (0, 0, "PASS"), s
    f = layout.build(tmp_path / "short", short_rows=True, cap=False)
    assert f["lvs"] != "PASS"


def test_trim_moves_the_offset_the_documented_way():
    """Code +c puts capacitance on Di+, which slows Di+ and moves Vos up; -c moves it down."""
    from fast_strobe.blocks.trim import bench
    t = bench.transfer("tt", codes=(-4, 0, 4), group="test_trim_sign")
    assert t.at(4) - t.at(0) > 0.5e-3 and t.at(-4) - t.at(0) < -0.5e-3
