# =============================================================================
# trim.py  tester trim search and offsets on transistors
# =============================================================================
"""Command bench: the tester procedure at 1.8 V and 27 C on this process corner
and sample, then the offset at the corner's supply and temperature with that
trim code and with the trim DAC at its centre codes, all in one session."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from alfric import ideal, session, trim  # noqa: E402

TRIM_VDD = 1.8
TRIM_TEMP = 27
PROBE_INPUT = ideal.VCM + ideal.LSB / 4


def offset(converter, code):
    converter.set_trim(code)
    reading = converter.convert(PROBE_INPUT)
    if reading.code is None or reading.digits is None or reading.residue is None:
        raise session.SpiceError(f"conversion at trim {code:+d} gave no valid code or residue")
    value = ideal.offset_from_conversion(reading.digits, reading.residue, PROBE_INPUT)
    print(f"trim {code:+d}: code {reading.code}, digits {reading.digits}, "
          f"residue {reading.residue * 1e3:.3f} mV, offset {value:+.3f} LSB")
    return value


def main():
    settings = session.environment()
    log = os.path.join(settings["SIGNOFF_DIR"], "ngspice.log")
    converter = session.SpiceConverter(os.getcwd(), settings["SIGNOFF_HEADER"],
                                       settings["SIGNOFF_NETLIST"], TRIM_VDD, log)
    converter.set_conditions(TRIM_VDD, TRIM_TEMP)
    result = trim.trim_search(converter, votes=1)
    code = converter.get_trim()
    print(f"trim code {code:+d} after {result.conversions} conversions")
    if result.limit:
        print(f"trim reached its {result.limit} end: the offset lies outside the trim range")

    converter.set_conditions(float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_TEMP"]))
    trimmed = offset(converter, code)
    untrimmed = (offset(converter, 0) + offset(converter, -1)) / 2
    print(f"offset_trimmed_lsb = {trimmed:.3f}")
    print(f"offset_untrimmed_lsb = {untrimmed:.3f}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (session.SpiceError, trim.TrimAbort, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
