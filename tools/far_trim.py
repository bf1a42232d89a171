# =============================================================================
# far_trim.py  trim search on transistors for a far die offset
# =============================================================================
"""Usage: python3 tools/far_trim.py OFFSET_LSB FOLDER

Runs the tester search at tt, 1.8 V and 27 C with every conversion's input
moved by OFFSET_LSB, so that the converter stands for a die that reads that
much high, then brackets the trimmed mid-scale transition with three more
conversions. Passes when the search ends inside the trim range with the
transition within half of the largest allowed step (0.4 LSB)."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))
from alfric import ideal, offset, session, trim  # noqa: E402
from convert import tt_converter  # noqa: E402

HALF_STEP = 0.4


class MovedDie:
    """The converter with its input moved by a fixed offset."""

    def __init__(self, converter, offset_lsb):
        self.converter = converter
        self.shift = offset_lsb * ideal.LSB

    def set_trim(self, code):
        self.converter.set_trim(code)

    def get_trim(self):
        return self.converter.get_trim()

    def convert(self, vin):
        reading = self.converter.convert(vin + self.shift)
        print(f"trim {self.get_trim():+3d} at {vin:.6f} V (converted at {vin + self.shift:.6f} V): "
              f"code {reading.code}, digits {reading.digits}", flush=True)
        return reading


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    offset_lsb = float(argv[1])
    folder = argv[2]
    os.makedirs(folder, exist_ok=True)
    die = MovedDie(tt_converter(folder), offset_lsb)

    result = trim.trim_search(die, votes=1)
    code = die.get_trim()
    print(f"die offset {offset_lsb:+.1f} LSB: trim code {code:+d} after {result.conversions} "
          f"conversions, limit {result.limit}")

    def probe(vin):
        reading = die.convert(vin)
        if reading.code is None or reading.digits is None or reading.residue is None:
            raise session.SpiceError(f"conversion at {vin:.6f} V gave no valid code")
        moved = vin + die.shift
        return reading.code, ideal.offset_from_conversion(reading.digits, reading.residue, moved) \
            + offset_lsb

    found = offset.locate_transition(probe, offset.TRANSITION)
    inside = result.limit is None and abs(found.offset) <= HALF_STEP
    print(f"trimmed transition {found.offset:+.3f} LSB (+-{found.uncertainty:.3f}) from the ideal "
          f"for the moved die: {'PASS' if inside else 'FAIL'}")
    return 0 if inside else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (session.SpiceError, trim.TrimAbort, offset.OffsetError, ValueError) as error:
        print(f"far-offset search failed: {error}", file=sys.stderr)
        sys.exit(1)
