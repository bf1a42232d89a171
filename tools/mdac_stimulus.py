# =============================================================================
# mdac_stimulus.py  sources of the mdac deck from its frames
# =============================================================================
"""Print the PWL sources of benches/mdac.sp for the frames of mdac_post.py.

Usage: python3 tools/mdac_stimulus.py > build/mdac_sources.sp
"""
import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import mdac_post  # noqa: E402

HIGH  = "{vdd}"
CODES = {"centre": 0, "p15": 15, "m16": -16}
VCM   = 0.8
EDGE  = 0.001              # us
RAMP  = 0.002              # select ramp, us
LEVEL = 0.010              # forced level after the edge, us


def stamp(time):
    text = f"{time:.3f}".rstrip("0").rstrip(".")
    return text + "u"


def source(name, nodes, points, width=84):
    words = [f"{stamp(time)} {value}" for time, value in points]
    lines, line = [], f"{name:5s} {nodes} pwl("
    for index, word in enumerate(words):
        piece = word if index == 0 else " " + word
        if len(line) + len(piece) > width:
            lines.append(line)
            line = "+ " + word
        else:
            line += piece
    lines.append(line + ")")
    return "\n".join(lines)


def phases(frames):
    """(start, length, select, level) of every phase, in us."""
    found = []
    start = mdac_post.FIRST_EDGE * 1e6
    short, amplify = mdac_post.SHORT * 1e6, mdac_post.AMPLIFY * 1e6
    for _, _, levels, _ in frames:
        found.append((start, short, "s", None))
        found.append((start + short, short, "f", None))
        start += 2 * short
        for index, level in enumerate(levels):
            found.append((start, amplify, "ab"[index % 2], level))
            start += amplify
    return found, start


def main():
    frames = mdac_post.FRAMES
    plan, end = phases(frames)

    clock = [(0, "0")]
    for start, length, _, _ in plan:
        middle = start + length / 2
        clock += [(start, "0"), (start + EDGE, HIGH), (middle, HIGH), (middle + EDGE, "0")]

    selects = {}
    for name in "sfab":
        points = [(0, "0")]
        for start, length, select, _ in plan:
            if select == name:
                points += [(start, "0"), (start + RAMP, HIGH),
                           (start + length, HIGH), (start + length + RAMP, "0")]
        selects[name] = [point for point in points if point[0] < end]

    # Each input is set on the edge that starts the last phase before its S.
    starts = [start for start, _, select, _ in plan if select == "s"]
    value = VCM + frames[0][1]
    vin = [(0, f"{value:.4f}")]
    for start, (_, level_in, _, _) in zip(starts[1:], frames[1:]):
        change = start - mdac_post.AMPLIFY * 1e6
        vin += [(change, f"{value:.4f}"), (change + EDGE, f"{VCM + level_in:.4f}")]
        value = VCM + level_in

    def bits(code):
        return (HIGH if CODES[code] < 0 else "0", HIGH if CODES[code] == 15 else "0")

    sign, low = bits(frames[0][0])
    trim_sign, trim_low = [(0, sign)], [(0, low)]
    for start, (code, _, _, _) in zip(starts[1:], frames[1:]):
        new_sign, new_low = bits(code)
        if new_sign != sign:
            trim_sign += [(start, sign), (start + EDGE, new_sign)]
            sign = new_sign
        if new_low != low:
            trim_low += [(start, low), (start + EDGE, new_low)]
            low = new_low

    high, low_level = [(0, "0")], [(0, "0")]
    state_high = state_low = "0"
    for start, _, _, level in plan:
        if level is None:
            continue
        new_high = HIGH if level == 1 else "0"
        new_low = HIGH if level == -1 else "0"
        if new_high != state_high:
            high += [(start + LEVEL, state_high), (start + LEVEL + EDGE, new_high)]
            state_high = new_high
        if new_low != state_low:
            low_level += [(start + LEVEL, state_low), (start + LEVEL + EDGE, new_low)]
            state_low = new_low

    print(source("Vin", "ins  0", vin))
    print(source("Vt4", "ts4  0", trim_sign))
    print(source("Vt30", "ts30 0", trim_low))
    print(source("Vclk", "clks 0", clock))
    for name, node in (("s", "sss"), ("f", "ssf"), ("a", "ssa"), ("b", "ssb")):
        print(source("Vsel" + name, node + "  0", selects[name]))
    print(source("Vhi", "hs   0", high))
    print(source("Vlo", "ls   0", low_level))
    print(f"* tran 2n {stamp(end)} 0 100n")


if __name__ == "__main__":
    main()
