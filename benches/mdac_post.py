# =============================================================================
# mdac_post.py  doubling error of C1 and C2 from the mdac waveform
# =============================================================================
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from alfric import measure  # noqa: E402

FIRST_EDGE = 0.5e-6
SHORT      = 0.5e-6        # S and F
AMPLIFY    = 1e-6
EARLY      = 2e-9

# Frames of the deck in order: trim code label, vin - Vcm and the forced
# sub-DAC level of each amplify phase (A, B, A, B).
FRAMES = (
    ("centre", -0.400, (-1, -1, 0, -1)),
    ("centre", +0.375, (+1, +1, 0, 0)),
    ("centre", -0.305, (-1, 0)),
    ("centre", +0.450, (+1, +1)),
    ("p15",    -0.375, (-1, -1, 0, +1)),
    ("p15",    -0.170, (-1, +1, 0, 0)),
    ("p15",    +0.175, (+1, -1)),
    ("p15",    +0.290, (+1, 0)),
    ("m16",    +0.170, (+1, -1, 0, 0)),
    ("m16",    +0.375, (+1, +1, 0, -1)),
    ("m16",    -0.305, (-1, 0)),
    ("m16",    -0.180, (-1, +1)),
)
CODES = ("centre", "p15", "m16")


def transfers(times, residue):
    """(code, capacitor, offset kind, level, before, after) of every amplify phase."""
    found = []
    start = FIRST_EDGE
    for code, vin, levels in FRAMES:
        start += 2 * SHORT
        before = measure.sample(times, residue, start - EARLY)
        if abs(before - vin) > 0.02:
            raise measure.MeasureError(f"frame at {start:g} s flips to {before:+.4f} V, "
                                       f"not {vin:+.3f} V")
        for index, level in enumerate(levels):
            start += AMPLIFY
            after = measure.sample(times, residue, start - EARLY)
            capacitor = "c1" if index % 2 == 0 else "c2"
            # The first transfer of a frame is free of the op-amp's offset,
            # every later one carries it, so the two kinds are never fitted together.
            kind = "free" if index == 0 else "carried"
            found.append((code, capacitor, kind, level, before, after))
            before = after
    return found


def main():
    rows = measure.read_columns(os.path.join(os.environ["SIGNOFF_DIR"], "mdac_wave.txt"))
    times = [row[0] for row in rows]
    residue = [row[1] - row[3] for row in rows]
    points = transfers(times, residue)

    for code, capacitor, kind, level, before, after in points:
        if measure.region(before) != level:
            raise measure.MeasureError(f"{capacitor} at code {code}: residue {before:+.4f} V "
                                       f"lies outside region {level:+d}")
        if abs(after) > 0.5:
            raise measure.MeasureError(f"{capacitor} at code {code}: residue {after:+.4f} V "
                                       f"lies beyond the reference")

    worst = {"c1": 0.0, "c2": 0.0}
    for capacitor in ("c1", "c2"):
        for code in CODES:
            chosen = [point for point in points if point[:2] == (code, capacitor)]
            for level in (-1, 0, 1):
                kinds = {point[2] for point in chosen if point[3] == level}
                if len(kinds) != 1:
                    raise measure.MeasureError(f"{capacitor} at code {code}: region {level:+d} "
                                               f"mixes transfers with and without offset")
            pairs = [(before, after) for *_, before, after in chosen]
            figure = measure.doubling_error_pct(pairs)
            print(f"doubling_error_{capacitor}_{code}_pct = {figure:.5f}")
            worst[capacitor] = max(worst[capacitor], figure)
    for capacitor, figure in worst.items():
        print(f"doubling_error_{capacitor}_pct = {figure:.5f}")


if __name__ == "__main__":
    main()
