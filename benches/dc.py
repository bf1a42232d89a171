# =============================================================================
# dc.py  eight DC inputs on transistors after trim
# =============================================================================
"""Command bench: trim at 1.8 V and 27 C on this process corner, then convert
eight DC inputs at the corner's own supply and temperature, in one session."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from alfric import ideal, measure, session, trim  # noqa: E402

TRIM_VDD = 1.8
TRIM_TEMP = 27

# Input positions in LSB above VRL. Code k spans k + 0.25 to k + 1.25, so
# four inputs sit at code centres and four 0.15 LSB from a transition, on
# either side of it.
POSITIONS = (
    10.75,      # code 10 centre
    45.75,      # code 45 centre
    80.40,      # 0.15 above the 79 to 80 transition
    115.10,     # 0.15 below the 114 to 115 transition
    140.75,     # code 140 centre
    175.40,     # 0.15 above the 174 to 175 transition
    210.10,     # 0.15 below the 209 to 210 transition
    245.75,     # code 245 centre
)


def inputs():
    return [ideal.VRL + position * ideal.LSB for position in POSITIONS]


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
    results = []
    for vin in inputs():
        reading = converter.convert(vin)
        if reading.code is None:
            print(f"input {vin:.5f} V: no valid code (bits {reading.bits})", file=sys.stderr)
            return 1
        results.append((vin, reading.code))
        print(f"input {vin:.5f} V: code {reading.code}, ideal {ideal.ideal_code(vin)}")
    print(f"code_error_lsb = {measure.worst_code_error(results, ideal.ideal_code)}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (session.SpiceError, trim.TrimAbort, measure.MeasureError) as error:
        print(f"dc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
