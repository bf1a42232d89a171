# =============================================================================
# offset.py  Mid-scale transition and trim factor from conversions
# =============================================================================
"""Offsets of the mid-scale transition (code 127 to 128) from a few conversions.

One conversion's digits and last residue give the op-amp's part of the offset
to a hundredth of an LSB. The last decision's comparator offset also moves
the transition, by its value over 128, which that reading cannot see, so the
transition is bracketed by conversions either side of it.
"""

from dataclasses import dataclass, field

from alfric.ideal import LSB, VCM

TRANSITION = VCM + LSB / 4      # ideal 127 to 128 transition, V
MID_CODE = 128
# A comparator offset of 125 mV, the end of the RSD redundancy, moves the
# transition by 125 mV / 128 = 0.25 LSB.
COMPARATOR_WINDOW = 0.25        # LSB either side of the op-amp reading
OPAMP_TO_INPUT = 63 / 128       # op-amp offset referred to the input
LEAST_SHIFT = 5e-3              # V between auto-zero levels for a factor


class OffsetError(ValueError):
    """The conversions cannot give the figure."""


@dataclass
class Probe:
    vin: float
    code: int
    opamp_offset: float         # LSB, from the digits and the last residue


@dataclass
class Transition:
    """Bracket of the transition in volts and the probes that set it."""

    low: float
    high: float
    probes: list = field(default_factory=list)

    @property
    def vin(self):
        return (self.low + self.high) / 2

    @property
    def offset(self):
        """Input-referred offset in LSB, positive when the converter reads high."""
        return (TRANSITION - self.vin) / LSB

    @property
    def uncertainty(self):
        return (self.high - self.low) / 2 / LSB


def _number(value, name):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)):
        raise OffsetError(f"{name} is missing or not a number: {value!r}")
    if value != value or value in (float("inf"), float("-inf")):
        raise OffsetError(f"{name} is not finite: {value!r}")
    return float(value)


# -----------------------------------------------------------------------------
# Transition by bisection
# -----------------------------------------------------------------------------

def locate_transition(probe, start, conversions=3):
    """Bracket the transition at the present trim code.

    probe(vin) converts once and returns (code, opamp_offset_lsb). The first
    conversion is at start, and its op-amp reading centres a window of
    COMPARATOR_WINDOW either side. The later ones bisect what remains of it;
    the last one goes to the window's edge instead when every earlier code lay
    on one side, so that both sides are always seen. A transition outside the
    window is an error.
    """
    if isinstance(conversions, bool) or not isinstance(conversions, int) or conversions < 2:
        raise OffsetError(f"at least two conversions are needed, not {conversions!r}")
    probes = []

    def convert(vin):
        code, reading = probe(vin)
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 255:
            raise OffsetError(f"conversion at {vin:.6f} V gave no code ({code!r})")
        probes.append(Probe(vin, code, _number(reading, "op-amp offset reading")))
        return code >= MID_CODE

    start = _number(start, "start")
    above = convert(start)
    centre = TRANSITION - probes[0].opamp_offset * LSB
    low = centre - COMPARATOR_WINDOW * LSB
    high = centre + COMPARATOR_WINDOW * LSB
    seen = {above}
    low, high = _narrow(low, high, start, above)

    for index in range(1, conversions):
        last = index == conversions - 1
        if last and len(seen) == 1:
            vin = low if above else high
        else:
            vin = (low + high) / 2
        above = convert(vin)
        seen.add(above)
        low, high = _narrow(low, high, vin, above)

    if len(seen) < 2:
        side = "128 or more" if True in seen else "below 128"
        raise OffsetError(f"every conversion read {side}: the transition lies more than "
                          f"{COMPARATOR_WINDOW} LSB from the op-amp reading")
    return Transition(low, high, probes)


def _narrow(low, high, vin, above):
    """The bracket after one conversion; the transition is at or below vin when above."""
    if above:
        high = min(high, vin)
    else:
        low = max(low, vin)
    if low > high:
        raise OffsetError(f"the code at {vin:.6f} V contradicts the window "
                          f"{low:.6f} to {high:.6f} V around the op-amp reading")
    return low, high


# -----------------------------------------------------------------------------
# Trim factor
# -----------------------------------------------------------------------------

def trim_factor(first, second):
    """Input-referred shift over op-amp shift between two trim codes.

    Each argument is (input offset in LSB, auto-zero level in V), from one
    conversion: the digits and last residue give the first, vout against vcm
    at the end of the sampling cycle the second. The ideal value is 63/128.
    """
    offset_a = _number(first[0], "first offset")
    level_a = _number(first[1], "first auto-zero level")
    offset_b = _number(second[0], "second offset")
    level_b = _number(second[1], "second auto-zero level")
    shift = level_a - level_b
    if abs(shift) < LEAST_SHIFT:
        raise OffsetError(f"auto-zero levels {level_a:.6f} and {level_b:.6f} V are too close "
                          "to give a factor")
    return (offset_a - offset_b) * LSB / shift
