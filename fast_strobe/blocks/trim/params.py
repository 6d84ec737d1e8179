"""Trim-bank parameters. One varactor = one NMOS with its gate on a drain node Di, source and drain on an
active-low enable, body on VSS. Enabled (source/drain at VSS) the channel is inverted for the whole of
Di's fall (Vgs = Di, from VDD down to the latch trip, well above Vtn) and Di sees the gate capacitance
Cox·W·L; disabled (source/drain at VDD, Vgs = Di - VDD <= 0) only the overlaps, present in both states.
The junctions sit on the enables (static), not on Di.

Why NMOS (session 4): the PMOS varactor first drawn here (source/drain on Di, gate on the enable, Vsg = Di)
runs out of inversion as Di falls towards |Vtp| at ss/-40 C: its capacitance per code was 1.5x lower at ss
than at ff on the extracted cell, on top of the sense amp's own 1.5x (its sensitivity to an ideal
capacitor on Di). The NMOS one keeps Vgs - Vtn larger: 1.13x (reports/trim-iteration.md).

The smallest varactor the rules allow (0.42 x 0.15 um, ~0.5 fF) moves the offset by more than the 1 mV
step. A unit is therefore a differential pair of varactors on one enable: a long one on the node the sign
selects and a short one (l_u) on the other node. The differential capacitance is Cox·W·(L_long − l_u)
(overlaps cancel); the common part, Cox·W·l_u per unit on both nodes, slows both and compresses the
transfer. Bit i is therefore ONE pair whose long device is l_u + dl·2**i: the differential capacitance
Cox·W·dl·2**i is binary by construction (the same W and the same short-channel edges on both devices
cancel), and the common part grows by one short device per bit instead of one per unit."""
from __future__ import annotations

from dataclasses import dataclass, replace


@dataclass(frozen=True)
class TrimParams:
    """Sizes in um."""
    bits: int = 4
    w_u: float = 0.42
    l_u: float = 0.15       # the short varactor
    # long varactor of bit i: l_u + 0.045 * 2**i. Measured per um of length difference (tt, schematic,
    # codes 1/2/4/8): 18.9 / 19.4 / 19.4 / 19.3 mV, binary to within 3 %, so no per-bit correction. 0.045 um
    # puts the ss LSB (the smallest) above range/15 (reports/trim-iteration.md).
    l_long: tuple = (0.195, 0.24, 0.33, 0.51)
    model: str = "sky130_fd_pr__nfet_01v8"
    # planted-fault option: bit `fault_dead_bit` drawn with no unit (a missing capacitor), -1 = none
    fault_dead_bit: int = -1

    def l_big(self, bit: int) -> float:
        return self.l_long[bit]

    @property
    def codes(self) -> range:
        """Signed trim codes: c > 0 puts c units on Di+ (sign 0), c < 0 puts |c| on Di- (sign 1)."""
        n = 2 ** self.bits - 1
        return range(-n, n + 1)

    def with_fault(self, **kw) -> "TrimParams":
        return replace(self, **kw)


def default() -> TrimParams:
    return TrimParams()


def ports(bits: int = 4) -> list[str]:
    return (["VSS", "DIP", "DIN"] + [f"ENP_N{i}" for i in range(bits)] + [f"ENN_N{i}" for i in range(bits)]
            + [f"ENP{i}" for i in range(bits)] + [f"ENN{i}" for i in range(bits)])


def levels(code: int, bits: int = 4) -> dict[str, int]:
    """Logic level (0/1) of every enable port for a signed code, as rtl/trim_reg.v drives them."""
    p, n = enables(code, bits)
    out = {}
    for i in range(bits):
        out[f"ENP_N{i}"], out[f"ENN_N{i}"] = p[i], n[i]
        out[f"ENP{i}"], out[f"ENN{i}"] = 1 - p[i], 1 - n[i]
    return out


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
