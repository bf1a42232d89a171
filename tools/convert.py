# =============================================================================
# convert.py  one DC conversion on transistors at tt
# =============================================================================
"""Usage: python3 tools/convert.py [VIN] [TRIM]

Converts one input twice at tt, 1.8 V and 27 C with the schematic of every
block and prints the code next to the ideal one. The first conversion carries
the reset and the operating point; the CPU time of the second is the cost of
one 10 us conversion."""

import os
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from alfric import ideal, session  # noqa: E402

LEAVES = ("opamp", "trimdac", "bias", "ladder", "subdac", "comparator", "clockgen")
KIT = "sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def tt_converter(folder):
    """A converter session at tt, 1.8 V and 27 C on the schematic of every block."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not os.path.isfile(os.path.join(pdk, KIT)):
        raise session.SpiceError("PDK_ROOT does not hold sky130A")
    header = os.path.join(folder, "header.spice")
    netlist = os.path.join(folder, "cells.spice")
    with open(header, "w", encoding="utf-8") as handle:
        handle.write(f".lib {os.path.join(pdk, KIT)} tt\n.temp 27\n")
    with open(netlist, "w", encoding="utf-8") as handle:
        handle.write(f".include {os.path.join(pdk, CELLS)}\n")
        for leaf in LEAVES:
            handle.write(f".include {os.path.join(ROOT, 'cells', leaf + '.sp')}\n")
    return session.SpiceConverter(ROOT, header, netlist, 1.8, os.path.join(folder, "ngspice.log"))


def main(argv):
    vin = float(argv[1]) if len(argv) > 1 else 0.9
    trim_code = int(argv[2]) if len(argv) > 2 else 0
    folder = tempfile.mkdtemp(prefix="alfric_convert_")
    try:
        converter = tt_converter(folder)
    except session.SpiceError as error:
        print(error, file=sys.stderr)
        return 2
    converter.set_trim(trim_code)
    for label in ("after reset", "next"):
        start = time.process_time()
        reading = converter.convert(vin)
        seconds = time.process_time() - start
        if reading.code is None or reading.residue is None:
            print(f"no valid code (bits {reading.bits}); log in {folder}", file=sys.stderr)
            return 1
        print(f"{label:12s} vin {vin:.5f} V  trim {trim_code:+d}  code {reading.code}  "
              f"ideal {ideal.ideal_code(vin)}  digits {reading.digits}  "
              f"residue {reading.residue * 1e3:+.2f} mV  cpu {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
