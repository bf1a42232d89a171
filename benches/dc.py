# =============================================================================
# dc.py  eight DC inputs on transistors after trim
# =============================================================================
"""Command bench: trim at 1.8 V and 27 C on this process corner, then convert
eight DC inputs at the corner's own supply and temperature, in one session."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from alfric import ideal, session, trim  # noqa: E402

TRIM_VDD = 1.8
TRIM_TEMP = 27

# centres of codes 10, 45, 80, 115, 140, 175, 210 and 245
CODES = (10, 45, 80, 115, 140, 175, 210, 245)


def inputs():
    return [ideal.VRL + (code + 0.75) * ideal.LSB for code in CODES]


def main():
    settings = session.environment()
    root = os.getcwd()
    log = os.path.join(settings["SIGNOFF_DIR"], "ngspice.log")
    converter = session.SpiceConverter(root, settings["SIGNOFF_HEADER"],
                                       settings["SIGNOFF_NETLIST"], TRIM_VDD, log)
    converter.set_conditions(TRIM_VDD, TRIM_TEMP)
    result = trim.trim_search(converter, votes=1)
    if result.limit:
        print(f"trim reached its {result.limit} end: the offset lies outside the trim range")
    code = converter.get_trim()
    print(f"trim code {code:+d} after {result.conversions} conversions")

    converter.set_conditions(float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_TEMP"]))
    converter.set_trim(code)
    worst = 0
    for vin in inputs():
        reading = converter.convert(vin)
        if reading.code is None:
            print(f"input {vin:.5f} V: no valid code (bits {reading.bits})", file=sys.stderr)
            return 1
        error = reading.code - ideal.ideal_code(vin)
        worst = max(worst, abs(error))
        print(f"input {vin:.5f} V: code {reading.code}, ideal {ideal.ideal_code(vin)}")
    print(f"code_error_lsb = {worst}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (session.SpiceError, trim.TrimAbort) as error:
        print(f"dc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
