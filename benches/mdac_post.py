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
FLIP       = 0.02          # flipped input to vin - Vcm
MARGIN     = 0.005         # input to the edge of its level's range
LIMIT      = 0.52          # largest residue
REACH      = 0.48          # outermost residue of an outer region
COVER      = 0.8           # share of a region's width
POINTS     = 3

# Frames of the deck in order: trim code, vin - Vcm, the forced sub-DAC level
# of each amplify phase (A, B, A, ...) and the phases whose transfer is not
# fitted. A spare transfer only carries the residue on to the next one.
FRAMES = (
    ("centre", -0.4925, (-1, -1, -1, -1),  (2,)),
    ("centre", -0.3250, (-1, -1, +1, +0),  (2,)),
    ("centre", -0.1275, (-1, +1, +0),      (1,)),
    ("centre", +0.1875, (+1, +0),          ()),
    ("centre", +0.3100, (+1, +0),          ()),
    ("centre", +0.3450, (+1, +1, +0),      ()),
    ("centre", +0.4050, (+1, +1, +0),      ()),
    ("centre", +0.4975, (+1, +1),          ()),
    ("p15",    -0.4925, (-1, -1, -1, -1),  (2,)),
    ("p15",    -0.3775, (-1, -1),          ()),
    ("p15",    -0.1600, (-1, +1, +0, +0),  (1,)),
    ("p15",    +0.0600, (+0, +0),          (0,)),
    ("p15",    +0.1500, (+1,),             ()),
    ("p15",    +0.3225, (+1, +1, +0, +0),  ()),
    ("p15",    +0.3800, (+1, +1, +0),      ()),
    ("p15",    +0.4750, (+1, +1),          ()),
    ("p15",    +0.4850, (+1,),             ()),
    ("m16",    -0.4975, (-1,),             ()),
    ("m16",    -0.4750, (-1, -1),          ()),
    ("m16",    -0.3800, (-1, -1, +0),      ()),
    ("m16",    -0.3200, (-1, -1, +0),      ()),
    ("m16",    -0.2950, (-1, +0),          ()),
    ("m16",    -0.1900, (-1, +0),          ()),
    ("m16",    +0.1525, (+1, -1, +0),      (1,)),
    ("m16",    +0.3350, (+1, +1, -1, +0),  (2,)),
    ("m16",    +0.4925, (+1, +1, +1, +1),  (2,)),
)

CODES      = ("centre", "p15", "m16")
CAPACITORS = ("c1", "c2")
WIDTH      = {-1: 0.375, 0: 0.25, 1: 0.375}

# Inputs a sub-DAC level may take. A comparator offset of up to 125 mV leaves
# a residue this far beyond its region, and the converter corrects it, so a
# transfer that the offset of one mismatch sample pushes past a threshold is
# still a point of its level's line.
RANGE = {-1: (-LIMIT, 0.0), 0: (-0.25, 0.25), 1: (0.0, LIMIT)}


class Transfer:
    def __init__(self, code, index, previous, level, fitted, before, after):
        self.code = code
        self.capacitor = "c1" if index % 2 == 0 else "c2"
        self.index = index
        self.previous = previous
        self.level = level
        self.fitted = fitted
        self.before = before
        self.after = after

    @property
    def history(self):
        """Kind of transfer and the previous sub-DAC level."""
        return ("first", None) if self.index == 0 else ("carried", self.previous)

    def name(self):
        return f"{self.capacitor} at code {self.code}, level {self.level:+d}"


def transfers(times, residue, frames=None):
    """Every amplify phase of the deck as a Transfer."""
    found = []
    start = FIRST_EDGE
    for code, vin, levels, spare in frames or FRAMES:
        start += 2 * SHORT
        before = measure.sample(times, residue, start - EARLY)
        if abs(before - vin) > FLIP:
            raise measure.MeasureError(f"frame at {start:g} s flips to {before:+.4f} V, "
                                       f"not {vin:+.3f} V")
        for index, level in enumerate(levels):
            start += AMPLIFY
            after = measure.sample(times, residue, start - EARLY)
            previous = levels[index - 1] if index else None
            found.append(Transfer(code, index, previous, level, index not in spare,
                                  before, after))
            before = after
    return found


def check_ranges(points):
    for point in points:
        low, high = RANGE[point.level]
        if not low + MARGIN <= point.before <= high - MARGIN * (point.level == 0):
            raise measure.MeasureError(f"{point.name()}: input {point.before:+.4f} V lies "
                                       f"outside its level's range")
        if abs(point.after) > LIMIT:
            raise measure.MeasureError(f"{point.name()}: residue {point.after:+.4f} V "
                                       f"lies beyond the reference")


def check_region(chosen, name, level):
    """One history, enough points, the width covered and the outer end reached."""
    histories = {point.history for point in chosen}
    if len(histories) > 1:
        raise measure.MeasureError(f"{name}: region {level:+d} mixes histories "
                                   f"{sorted(histories, key=str)}")
    if len(chosen) < POINTS:
        raise measure.MeasureError(f"{name}: region {level:+d} has {len(chosen)} points, "
                                   f"{POINTS} are needed")
    inputs = [point.before for point in chosen]
    span = max(inputs) - min(inputs)
    if span < COVER * WIDTH[level]:
        raise measure.MeasureError(f"{name}: region {level:+d} spans {1e3 * span:.0f} mV "
                                   f"of {1e3 * COVER * WIDTH[level]:.0f} mV")
    # Where the offset keeps the output of an outer region off the
    # reference, its input must reach the reference instead.
    if level and not any(level * point.before >= REACH or level * point.after >= REACH
                         for point in chosen):
        raise measure.MeasureError(f"{name}: region {level:+d} reaches no residue "
                                   f"beyond {level * REACH:+.2f} V")


def doubling_errors(points):
    """|G/2 - 1| in percent of every capacitor, code and level."""
    figures = {}
    for capacitor in CAPACITORS:
        for code in CODES:
            for level in (-1, 0, 1):
                chosen = [point for point in points if point.fitted
                          and (point.capacitor, point.code, point.level)
                          == (capacitor, code, level)]
                check_region(chosen, f"{capacitor} at code {code}", level)
                pairs = [(point.before, point.after) for point in chosen]
                figures[capacitor, code, level] = 100 * abs(measure.slope(pairs) / 2 - 1)
    return figures


def worst(figures, capacitor):
    """Largest figure of one capacitor and where it lies."""
    return max((figure, code, level) for (name, code, level), figure in figures.items()
               if name == capacitor)


def main():
    rows = measure.read_columns(os.path.join(os.environ["SIGNOFF_DIR"], "mdac_wave.txt"))
    times = [row[0] for row in rows]
    residue = [row[1] - row[3] for row in rows]
    points = transfers(times, residue)
    check_ranges(points)

    figures = doubling_errors(points)
    names = {-1: "low", 0: "mid", 1: "high"}
    for (capacitor, code, level), figure in sorted(figures.items()):
        print(f"doubling_error_{capacitor}_{code}_{names[level]}_pct = {figure:.5f}")
    for capacitor in CAPACITORS:
        print(f"doubling_error_{capacitor}_pct = {worst(figures, capacitor)[0]:.5f}")


if __name__ == "__main__":
    main()
