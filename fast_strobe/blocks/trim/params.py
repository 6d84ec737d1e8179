"""Trim-bank parameters. One unit = one PMOS varactor: source and drain on a drain node Di, gate on an
active-low enable, body on VDD. Enabled (gate at VSS) while Di sits near VDD the channel is inverted and
Di sees the gate capacitance Cox·W·L; disabled (gate at VDD) the channel is off and Di sees only the
overlap and junctions, which are present in both states and on both sides (symmetric). Bit i is
2**i units (m = mult = 2**i), so the binary weights are made of identical devices."""
from __future__ import annotations

from dataclasses import dataclass, replace


@dataclass(frozen=True)
class TrimParams:
    """Sizes in um."""
    bits: int = 4
    w_u: float = 0.42
    l_u: float = 0.15
    model: str = "sky130_fd_pr__pfet_01v8"
    # planted-fault option: bit `fault_dead_bit` drawn with no unit (a missing capacitor), -1 = none
    fault_dead_bit: int = -1

    @property
    def codes(self) -> range:
        """Signed trim codes: c > 0 puts c units on Di+ (sign 0), c < 0 puts |c| on Di- (sign 1)."""
        n = 2 ** self.bits - 1
        return range(-n, n + 1)

    def with_fault(self, **kw) -> "TrimParams":
        return replace(self, **kw)


def default() -> TrimParams:
    return TrimParams()


def enables(code: int, bits: int = 4) -> tuple[list[int], list[int]]:
    """Active-low enable levels (0/1) of the Di+ and Di- banks for a signed code, as rtl/trim_reg.v
    decodes them (en_p_n = ~(mag & ~sign), en_n_n = ~(mag & sign)), bit 0 first."""
    mag, sign = abs(code), int(code < 0)
    if mag >= 2 ** bits:
        raise ValueError(f"trim code {code} outside ±{2 ** bits - 1}")
    on = [(mag >> i) & 1 for i in range(bits)]
    p = [1 - (b & (1 - sign)) for b in on]
    n = [1 - (b & sign) for b in on]
    return p, n
