# =============================================================================
# reset_check.py  reset and over-range on transistors at tt
# =============================================================================
"""Usage: python3 tools/reset_check.py [WORK_FOLDER]

One transient of the whole converter at tt, 1.8 V and 27 C, every block as
its schematic, with rst_n and the input stepped by PWL sources."""

import math
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from alfric import ideal, measure, session  # noqa: E402

LEAVES = ("opamp", "trimdac", "bias", "ladder", "subdac", "comparator", "clockgen")
KIT = "sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

VDD = 1.8
US = 1e-6
PERIOD = 1 * US
EDGE = 1e-9
TRIM = 0

# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

# Rising clock edges fall at 0.5 us plus whole periods. After rst_n rises the
# sequencer waits two rising edges, so a release at 3.7 us puts the first
# sampling cycle at 5.5 us and its strobe at 15.0 us.
FIRST_EDGE = 0.5 * US
RELEASE = 3.7 * US
CUT_AFTER = 5.3 * US          # into cycle 5 of the cut conversion
CUT_WIDTH = 1.5 * US
STEP_AFTER_STROBE = 0.1 * US
STROBE_SLACK = 50e-9

INPUT_A = ideal.VRL + 100.75 * ideal.LSB     # code 100 centre
INPUT_B = ideal.VRL + 40.75 * ideal.LSB      # code 40 centre
INPUT_C = ideal.VRL + 215.75 * ideal.LSB     # code 215 centre

# Each over-range conversion is followed by a conversion of an input that
# was converted cleanly just before, so the two can be compared.
PLAN = (
    ("reference",       INPUT_A),
    ("cut",             1.2),
    ("restart",         INPUT_A),
    ("clean_low",       INPUT_B),
    ("above_vrh",       1.5),
    ("after_above_vrh", INPUT_B),
    ("clean_high",      INPUT_C),
    ("below_vrl",       0.1),
    ("after_below_vrl", INPUT_C),
)

# Same input converted twice, largest change of the offset read from digits
# and last residue. 0.05 LSB is 0.2 mV, the size of the input-referred noise.
SAME_INPUT_LSB = 0.05
UNTRIMMED_LSB = 8


def first_sample(release):
    """Start of the first sampling cycle after rst_n rises."""
    edges = math.ceil((release - FIRST_EDGE) / PERIOD)
    return FIRST_EDGE + (edges + 1) * PERIOD


def schedule():
    """Conversions with their strobes, rst_n steps, input steps and stop time."""
    conversions = {}
    reset_steps = [(0.0, 0.0), (RELEASE, VDD)]
    input_steps = [(0.0, PLAN[0][1])]
    sample = first_sample(RELEASE)
    for index, (name, vin) in enumerate(PLAN):
        if name == "cut":
            cut = sample + CUT_AFTER
            conversions[name] = (vin, None, (cut, cut + CUT_WIDTH))
            reset_steps += [(cut, 0.0), (cut + CUT_WIDTH, VDD)]
            sample = first_sample(cut + CUT_WIDTH)
            step = cut + CUT_WIDTH + 2 * STEP_AFTER_STROBE
        else:
            strobe = sample + 9.5 * PERIOD
            conversions[name] = (vin, strobe, None)
            sample += 10 * PERIOD
            step = strobe + STEP_AFTER_STROBE
        if index + 1 < len(PLAN):
            input_steps.append((step, PLAN[index + 1][1]))
    stop = max(strobe for _, strobe, _ in conversions.values() if strobe) + 0.4 * US
    return conversions, reset_steps, input_steps, stop


def pwl(steps, edge=EDGE):
    points = [f"0 {steps[0][1]:.6g}"]
    level = steps[0][1]
    for when, value in steps[1:]:
        points.append(f"{when:.9g} {level:.6g} {when + edge:.9g} {value:.6g}")
        level = value
    return "[ " + " ".join(points) + " ]"


# -----------------------------------------------------------------------------
# Waveform reading
# -----------------------------------------------------------------------------

class Waves:
    def __init__(self, run):
        self.time = run.vector("time")
        self.run = run
        self.cache = {}

    def __call__(self, name):
        if name not in self.cache:
            self.cache[name] = self.run.vector(name)
        return self.cache[name]

    def at(self, name, when):
        return measure.sample(self.time, self(name), when)

    def rises(self, name, level=VDD / 2):
        values = self(name)
        return [self.time[index] for index in range(1, len(self.time))
                if values[index - 1] < level <= values[index]]

    def worst_in(self, name, start, end, high):
        """Lowest value of a high signal, or highest of a low one, inside a window."""
        values = [value for when, value in zip(self.time, self(name)) if start <= when <= end]
        if not values:
            raise measure.MeasureError(f"no samples of {name} in the window")
        return min(values) if high else max(values)

    def code_bits(self, when):
        bits = ""
        for bit in range(7, -1, -1):
            value = self.at(f"code{bit}", when)
            bits += "1" if value > 0.8 * VDD else "0" if value < 0.2 * VDD else "x"
        return bits

    def conversion(self, strobe):
        """Code at the pins, digits D0 to D7 and the residue after D6, by the strobe."""
        bits = self.code_bits(strobe + PERIOD / 4)
        code = int(bits, 2) if "x" not in bits else None
        cycle_one = strobe - PERIOD / 2 - 8 * PERIOD
        digits = []
        for index in range(8):
            when = cycle_one + (index + 1.5) * PERIOD
            plus = self.at("xadc.hi", when) > VDD / 2
            minus = self.at("xadc.lo", when) > VDD / 2
            digits.append(1 if plus and not minus else -1 if minus and not plus else 0)
        end = cycle_one + 8 * PERIOD - 2e-9
        residue = self.at("xadc.vout", end) - self.at("vcm", end)
        return code, bits, digits, residue


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

class Report:
    def __init__(self):
        self.failed = 0

    def line(self, name, passed, text):
        if not passed:
            self.failed += 1
        print(f"{'PASS' if passed else 'FAIL'} {name}: {text}")


def check_held(report, name, waves, start, end):
    """Sampling phase held, code cleared and valid low over a window."""
    levels = {
        "xadc.sel_s": waves.worst_in("xadc.sel_s", start, end, high=True),
        "xadc.sel_f": waves.worst_in("xadc.sel_f", start, end, high=False),
        "xadc.sel_a": waves.worst_in("xadc.sel_a", start, end, high=False),
        "xadc.sel_b": waves.worst_in("xadc.sel_b", start, end, high=False),
        "valid":      waves.worst_in("valid", start, end, high=False),
    }
    code_high = max(waves.worst_in(f"code{bit}", start, end, high=False) for bit in range(8))
    strobes = [when for when in waves.rises("valid") if start <= when <= end]
    passed = (levels["xadc.sel_s"] > 0.8 * VDD
              and all(levels[name] < 0.2 * VDD for name in levels if name != "xadc.sel_s")
              and code_high < 0.2 * VDD and not strobes)
    report.line(name, passed,
                f"{start / US:.2f} to {end / US:.2f} us, sel_s low point "
                f"{levels['xadc.sel_s']:.3f} V, highest of sel_f/a/b "
                f"{max(levels['xadc.sel_f'], levels['xadc.sel_a'], levels['xadc.sel_b']):.3f} V, "
                f"valid {levels['valid']:.3f} V, code pins {code_high:.3f} V, "
                f"{len(strobes)} strobes")


def offset_of(digits, residue, vin):
    try:
        return ideal.offset_from_conversion(digits, residue, vin)
    except ValueError:
        return None


SYMBOLS = {1: "+", 0: "0", -1: "-"}


def describe(vin, code, bits, digits, residue, offset):
    text = (f"vin {vin:.5f} V, code {code if code is not None else bits}, "
            f"ideal {ideal.ideal_code(vin)}, digits {''.join(SYMBOLS[digit] for digit in digits)}")
    if offset is not None:
        text += f", residue {residue * 1e3:+.2f} mV, offset {offset:+.3f} LSB"
    return text


def main(argv):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not os.path.isfile(os.path.join(pdk, KIT)):
        print("FAIL setup: PDK_ROOT does not hold sky130A", file=sys.stderr)
        return 2
    library = os.path.join(ROOT, "build", "cosim", "alfric_cosim.so")
    if not os.path.isfile(library):
        print(f"FAIL setup: {library} is missing, run make cosim", file=sys.stderr)
        return 2

    folder = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "reset_check")
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    netlist = os.path.join(folder, "cells.spice")
    log = os.path.join(folder, "ngspice.log")
    if os.path.exists(log):
        os.remove(log)
    with open(header, "w", encoding="utf-8") as handle:
        handle.write(f".lib {os.path.join(pdk, KIT)} tt\n.temp 27\n")
    with open(netlist, "w", encoding="utf-8") as handle:
        handle.write(f".include {os.path.join(pdk, CELLS)}\n")
        for leaf in LEAVES:
            handle.write(f".include {os.path.join(ROOT, 'cells', leaf + '.sp')}\n")

    # Deck and stimulus
    lines = session.testbench(ROOT, header, netlist, VDD, session.OPTIONS)
    lines.insert(-1, ".save v(xadc.sel_s) v(xadc.sel_a) v(xadc.sel_b) v(rst_n) v(vin)")
    run = session.Session(lines, log)
    for bit in range(5):
        level = VDD if ((TRIM + 32) >> bit) & 1 else 0.0
        run.command(f"alter vt{bit} dc={level}")
    conversions, reset_steps, input_steps, stop = schedule()
    run.command(f"alter @vrst[pwl] = {pwl(reset_steps)}")
    run.command(f"alter @vin[pwl] = {pwl(input_steps)}")

    start = time.process_time()
    run.command(f"tran 10n {stop:g} 0 {session.MAX_STEP:g}")
    seconds = time.process_time() - start
    waves = Waves(run)
    report = Report()
    print(f"tt, {VDD} V, 27 C, schematic, trim {TRIM:+d}, {stop / US:.1f} us simulated "
          f"in {seconds:.0f} s of CPU")

    # Reset held from power-up
    first_edge = waves.rises("clk")[0]
    check_held(report, "power_up_reset", waves, first_edge + 50e-9, RELEASE)
    early = waves.at("xadc.sel_s", first_edge - 10e-9)
    print(f"note: sel_s is {early:.2f} V just before the first clock edge at "
          f"{first_edge / US:.2f} us")

    # Strobe instants
    wanted = [strobe for _, strobe, _ in conversions.values() if strobe]
    strobes = waves.rises("valid")
    matched = (len(strobes) == len(wanted)
               and all(abs(seen - when) < STROBE_SLACK for seen, when in zip(strobes, wanted)))
    report.line("strobes", matched,
                "valid rises at " + ", ".join(f"{when / US:.3f}" for when in strobes)
                + " us, wanted " + ", ".join(f"{when / US:.1f}" for when in wanted))
    if not matched:
        print(f"{report.failed} checks failed, conversions not read")
        return 1

    readings = {}
    for name, (vin, strobe, _) in conversions.items():
        if strobe:
            code, bits, digits, residue = waves.conversion(strobe)
            readings[name] = (vin, code, bits, digits, residue, offset_of(digits, residue, vin))

    # Clean conversions
    for name in ("reference", "clean_low", "clean_high"):
        vin, code, bits, digits, residue, offset = readings[name]
        report.line(name,
                    code is not None and offset is not None
                    and code == ideal.rsd_code(digits)
                    and abs(code - ideal.ideal_code(vin)) <= UNTRIMMED_LSB,
                    describe(vin, code, bits, digits, residue, offset))

    # Reset in mid-conversion
    cut, release = conversions["cut"][2]
    check_held(report, "mid_conversion_reset", waves, cut + 50e-9, release)

    # Over-range
    for name, wanted_code in (("above_vrh", 255), ("below_vrl", 0)):
        vin, code, bits, digits, residue, _ = readings[name]
        report.line(name, code == wanted_code, describe(vin, code, bits, digits, residue, None)
                    + f", wanted {wanted_code}")

    # Conversions after the reset and the over-range
    for name, clean in (("restart", "reference"), ("after_above_vrh", "clean_low"),
                        ("after_below_vrl", "clean_high")):
        vin, code, bits, digits, residue, offset = readings[name]
        clean_code, clean_offset = readings[clean][1], readings[clean][5]
        passed = (code is not None and offset is not None and clean_offset is not None
                  and code == clean_code and abs(offset - clean_offset) <= SAME_INPUT_LSB)
        text = describe(vin, code, bits, digits, residue, offset)
        if clean_offset is not None:
            text += f", {clean} code {clean_code} offset {clean_offset:+.3f} LSB"
        report.line(name, passed, text)

    print(f"{report.failed} checks failed")
    return 1 if report.failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (session.SpiceError, measure.MeasureError) as error:
        print(f"FAIL run: {error}", file=sys.stderr)
        sys.exit(1)
