# =============================================================================
# trim.py  Tester offset trim search
# =============================================================================

from dataclasses import dataclass, field
from typing import Optional, Protocol

from alfric.ideal import LSB, VCM

# -----------------------------------------------------------------------------
# Search settings
# -----------------------------------------------------------------------------

TRIM_MIN     = -16        # signed 5-bit trim code, two's complement
TRIM_MAX     = 15
STEP_LSB     = 0.787      # trim step at the ADC input
TARGET_CODE  = 128
WINDOW_LOW   = 112        # read-back window, inclusive
WINDOW_HIGH  = 143
VOTES_TESTER = 3          # 1 in a noiseless simulation
SPREAD_MAX   = 2          # codes between the conversions of one decision


class TrimAbort(Exception):
    """The search stopped on a bad read-back and restored the trim pins."""


@dataclass(frozen=True)
class Reading:
    """One read-back: the valid strobe and code7..code0 as '0', '1', 'x' or 'z'."""

    valid: bool
    bits: str


class Converter(Protocol):
    """What the search needs of a die or a simulation of one.

    set_trim(c) drives the trim pins with a signed code from -16 to 15,
    get_trim() returns the code on the pins, and convert(vin) runs one whole
    conversion at vin volts and returns its Reading.
    """

    def set_trim(self, code: int) -> None: ...

    def get_trim(self) -> int: ...

    def convert(self, vin: float) -> Reading: ...


@dataclass
class Decision:
    trim: int
    vin: float
    codes: list
    passed: bool


@dataclass
class TrimResult:
    """Outcome of a search. limit is None, 'low' or 'high'.

    With a limit the offset lies outside the trim range, the end code nearest
    to it is set, and the trimmed transition is more than half a step from
    the ideal one. 'high': even trim code 15 reads below TARGET_CODE.
    'low': trim code -16 reads TARGET_CODE or more a whole step lower too.
    """

    trim: int
    limit: Optional[str]
    vtest: float
    votes: int
    decisions: list = field(default_factory=list)

    @property
    def conversions(self):
        return sum(len(decision.codes) for decision in self.decisions)


# -----------------------------------------------------------------------------
# Read-back
# -----------------------------------------------------------------------------

def search_input(step_lsb=STEP_LSB):
    """Test input in volts: the ideal mid-scale transition plus half a step."""
    return VCM + LSB / 4 + step_lsb * LSB / 2


def decode(reading):
    """Code of a read-back, or TrimAbort if it is garbled or off mid-scale."""
    if reading is None:
        raise TrimAbort("no read-back")
    if reading.valid is not True:
        raise TrimAbort(f"read-back without its valid strobe (bits {reading.bits!r})")
    bits = reading.bits
    if not isinstance(bits, str) or len(bits) != 8:
        raise TrimAbort(f"read-back {bits!r} is not 8 bits")
    if any(bit in "xXzZ" for bit in bits):
        raise TrimAbort(f"read-back {bits} has unknown bits")
    if any(bit not in "01" for bit in bits):
        raise TrimAbort(f"read-back {bits!r} holds characters other than 0 and 1")
    code = int(bits, 2)
    if not WINDOW_LOW <= code <= WINDOW_HIGH:
        raise TrimAbort(
            f"read-back code {code} lies outside {WINDOW_LOW} to {WINDOW_HIGH}")
    return code


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

def _decide(converter, trim, vin, votes, decisions):
    converter.set_trim(trim)
    codes = [decode(converter.convert(vin)) for _ in range(votes)]
    if max(codes) - min(codes) > SPREAD_MAX:
        raise TrimAbort(f"read-backs {codes} at trim code {trim} differ by more than "
                        f"{SPREAD_MAX} codes")
    above = sum(code >= TARGET_CODE for code in codes)
    passed = 2 * above > votes
    decisions.append(Decision(trim, vin, codes, passed))
    return passed


def trim_search(converter, votes=VOTES_TESTER, step_lsb=STEP_LSB):
    """Set the lowest trim code whose read-back at the test input is 128 or more.

    Each decision is the majority of votes conversions, which may differ by
    SPREAD_MAX codes at most. On TrimAbort, or on
    any error from the converter, the trim pins are put back as they were.
    """
    if isinstance(votes, bool) or not isinstance(votes, int) or votes < 1 or votes % 2 == 0:
        raise ValueError(f"votes must be a positive odd count, not {votes!r}")

    original = converter.get_trim()
    vin = search_input(step_lsb)
    decisions = []

    try:
        # SAR in offset binary (trim + 16) for the highest code that still
        # reads below target. The first trial is 16, the centre code 0.
        highest_below = 0
        for bit in range(4, -1, -1):
            trial = highest_below | (1 << bit)
            if not _decide(converter, trial + TRIM_MIN, vin, votes, decisions):
                highest_below = trial

        # Offset binary 0 is never tried by the SAR, so it takes a sixth
        # decision when every trial passed. If -16 passes too, a seventh one
        # a step lower stands in for a code -17, which tells whether -16
        # holds the transition within half a step.
        limit = None
        if highest_below == 31:
            trim = TRIM_MAX
            limit = "high"
        else:
            trim = highest_below + 1 + TRIM_MIN
            if highest_below == 0 and _decide(converter, TRIM_MIN, vin, votes, decisions):
                trim = TRIM_MIN
                if _decide(converter, TRIM_MIN, vin - step_lsb * LSB, votes, decisions):
                    limit = "low"

        converter.set_trim(trim)

    except BaseException:
        converter.set_trim(original)
        raise

    return TrimResult(trim, limit, vin, votes, decisions)
