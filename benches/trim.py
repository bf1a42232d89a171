# =============================================================================
# trim.py  tester trim search and trimmed offset on transistors
# =============================================================================
"""Command bench: the tester procedure at 1.8 V and 27 C on this process corner
and sample, then at the corner's supply and temperature one conversion at the
centre code and three that bracket the trimmed mid-scale transition, all in one
session and so on one mismatch sample."""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from alfric import ideal, offset, session, trim  # noqa: E402

TRIM_VDD = 1.8
TRIM_TEMP = 27


class Recorder:
    """The converter seen by the search, keeping every reading with its trim code."""

    def __init__(self, converter):
        self.converter = converter
        self.readings = []

    def set_trim(self, code):
        self.converter.set_trim(code)

    def get_trim(self):
        return self.converter.get_trim()

    def convert(self, vin):
        reading = self.converter.convert(vin)
        self.readings.append((self.converter.get_trim(), vin, reading))
        print(f"search trim {self.converter.get_trim():+d} at {vin:.6f} V: code {reading.code} "
              f"(bits {reading.bits})")
        return reading


def opamp_offset(reading, vin):
    """Offset in LSB from the digits and last residue of one conversion."""
    if reading.code is None or reading.digits is None or reading.residue is None:
        raise session.SpiceError(f"conversion at {vin:.6f} V gave no valid code, digits or "
                                 f"residue (bits {reading.bits})")
    return ideal.offset_from_conversion(reading.digits, reading.residue, vin)


def main():
    settings = session.environment()
    vdd = float(settings["SIGNOFF_VDD"])
    temp = float(settings["SIGNOFF_TEMP"])
    log = os.path.join(settings["SIGNOFF_DIR"], "ngspice.log")
    converter = session.SpiceConverter(os.getcwd(), settings["SIGNOFF_HEADER"],
                                       settings["SIGNOFF_NETLIST"], TRIM_VDD, log)

    # tester search at 1.8 V and 27 C
    converter.set_conditions(TRIM_VDD, TRIM_TEMP)
    recorder = Recorder(converter)
    result = trim.trim_search(recorder, votes=1)
    code = converter.get_trim()
    print(f"trim code {code:+d} after {result.conversions} conversions")
    if result.limit:
        print(f"trim reached its {result.limit} end: the offset lies outside the trim range")

    # factor from the first two trials, codes 0 and +-8
    (code_a, vin_a, first), (code_b, vin_b, second) = recorder.readings[:2]
    offset_a = opamp_offset(first, vin_a)
    offset_b = opamp_offset(second, vin_b)
    factor = offset.trim_factor((offset_a, first.autozero), (offset_b, second.autozero))
    step = (offset_a - offset_b) / (code_a - code_b)
    print(f"trim {code_a:+d}: offset {offset_a:+.3f} LSB, auto-zero {first.autozero * 1e3:+.3f} mV")
    print(f"trim {code_b:+d}: offset {offset_b:+.3f} LSB, auto-zero {second.autozero * 1e3:+.3f} mV")

    # centre code at the corner; at 1.8 V and 27 C the first trial is that conversion
    conversions = result.conversions
    same = math.isclose(vdd, TRIM_VDD, abs_tol=1e-6) and math.isclose(temp, TRIM_TEMP, abs_tol=1e-6)
    if same:
        centre = offset_a
    else:
        converter.set_conditions(vdd, temp)
        converter.set_trim(0)
        reading = converter.convert(offset.TRANSITION)
        conversions += 1
        centre = opamp_offset(reading, offset.TRANSITION)
        print(f"corner trim +0 at {offset.TRANSITION:.6f} V: code {reading.code}, "
              f"offset {centre:+.3f} LSB")
    untrimmed = centre - step / 2

    # trimmed transition at the corner
    converter.set_trim(code)

    def probe(vin):
        reading = converter.convert(vin)
        value = opamp_offset(reading, vin)
        print(f"corner trim {code:+d} at {vin:.6f} V: code {reading.code}, digits {reading.digits}, "
              f"residue {reading.residue * 1e3:+.3f} mV, op-amp offset {value:+.3f} LSB")
        return reading.code, value

    predicted = centre + code * step
    found = offset.locate_transition(probe, offset.TRANSITION - predicted * ideal.LSB)
    conversions += len(found.probes)
    print(f"transition between {found.low:.6f} and {found.high:.6f} V "
          f"(+-{found.uncertainty:.3f} LSB) after {conversions} conversions")

    print(f"offset_trimmed_lsb = {found.offset:.3f}")
    print(f"offset_untrimmed_lsb = {untrimmed:.3f}")
    print(f"factor = {factor:.4f}")
    print(f"step_lsb = {step:.4f}")
    print(f"trim_code = {code}")
    print(f"conversions = {conversions}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (session.SpiceError, trim.TrimAbort, offset.OffsetError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
