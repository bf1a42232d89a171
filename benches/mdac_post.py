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
MARGIN     = 0.005         # residue to region threshold
NEIGHBOUR  = 0.01          # largest input step between compared histories

# Frames of the deck in order: trim code label, vin - Vcm, the forced sub-DAC
# level of each amplify phase (A, B, A, B) and the frame's use. In a history
# frame the last transfer only measures the memory of the previous level.
FRAMES = (
    ("centre", -0.370, (-1, -1, 0, 0), "fit"),
    ("centre", -0.380, (-1, -1, 0, 0), "fit"),
    ("centre", +0.369, (+1, +1, 0),    "history"),
    ("centre", -0.440, (-1, -1),       "fit"),
    ("centre", +0.450, (+1, +1),       "fit"),
    ("centre", -0.230, (-1, 0),        "history"),
    ("centre", +0.270, (+1, 0),        "history"),
    ("p15",    -0.422, (-1, -1, 0, 0), "fit"),
    ("p15",    -0.402, (-1, -1, 0, 0), "fit"),
    ("p15",    -0.340, (-1, -1),       "fit"),
    ("p15",    +0.400, (+1, +1),       "fit"),
    ("p15",    +0.320, (+1, +1),       "fit"),
    ("m16",    +0.400, (+1, +1, 0, 0), "fit"),
    ("m16",    +0.420, (+1, +1, 0, 0), "fit"),
    ("m16",    -0.340, (-1, -1),       "fit"),
    ("m16",    +0.320, (+1, +1),       "fit"),
    ("m16",    -0.450, (-1, -1),       "fit"),
)
CODES      = ("centre", "p15", "m16")
CAPACITORS = ("c1", "c2")


class Transfer:
    def __init__(self, code, index, previous, level, before, after, probe):
        self.code = code
        self.capacitor = "c1" if index % 2 == 0 else "c2"
        self.index = index
        self.previous = previous
        self.level = level
        self.before = before
        self.after = after
        self.probe = probe

    @property
    def history(self):
        """Position in the frame and the previous sub-DAC level."""
        return self.index, self.previous

    @property
    def offset(self):
        """Departure from an exact doubling, in volts."""
        return self.after - (2 * self.before - 0.5 * self.level)

    def name(self):
        return f"{self.capacitor} at code {self.code}"


def transfers(times, residue):
    """Every amplify phase of the deck as a Transfer."""
    found = []
    start = FIRST_EDGE
    for code, vin, levels, use in FRAMES:
        start += 2 * SHORT
        before = measure.sample(times, residue, start - EARLY)
        if abs(before - vin) > 0.02:
            raise measure.MeasureError(f"frame at {start:g} s flips to {before:+.4f} V, "
                                       f"not {vin:+.3f} V")
        for index, level in enumerate(levels):
            start += AMPLIFY
            after = measure.sample(times, residue, start - EARLY)
            previous = levels[index - 1] if index else None
            probe = use == "history" and index == len(levels) - 1
            found.append(Transfer(code, index, previous, level, before, after, probe))
            before = after
    return found


def check_ranges(points):
    for point in points:
        if measure.region(point.before) != point.level:
            raise measure.MeasureError(f"{point.name()}: residue {point.before:+.4f} V "
                                       f"lies outside region {point.level:+d}")
        distance = abs(abs(point.before) - measure.THRESHOLD)
        if distance < MARGIN:
            raise measure.MeasureError(f"{point.name()}: residue {point.before:+.4f} V "
                                       f"lies {1e3 * distance:.1f} mV from a threshold")
        if abs(point.after) > 0.5:
            raise measure.MeasureError(f"{point.name()}: residue {point.after:+.4f} V "
                                       f"lies beyond the reference")


def doubling_errors(points):
    """Figure of every code and capacitor, from the fitted transfers."""
    figures = {}
    for capacitor in CAPACITORS:
        for code in CODES:
            chosen = [point for point in points
                      if (point.code, point.capacitor) == (code, capacitor) and not point.probe]
            # The op-amp's offset and the memory of the previous level move
            # a carried transfer, so a region is fitted from one history.
            for level in (-1, 0, 1):
                histories = {point.history for point in chosen if point.level == level}
                if len(histories) != 1:
                    raise measure.MeasureError(f"{capacitor} at code {code}: region {level:+d} "
                                               f"mixes histories {sorted(histories, key=str)}")
            pairs = [(point.before, point.after) for point in chosen]
            figures[capacitor, code] = measure.doubling_error_pct(pairs)
    return figures


def history_offsets(points):
    """Largest change of offset with the previous level, per capacitor, in volts."""
    worst = {}
    for probe in (point for point in points if point.probe):
        rivals = [point for point in points
                  if (point.code, point.capacitor, point.index, point.level)
                  == (probe.code, probe.capacitor, probe.index, probe.level)
                  and point.previous != probe.previous]
        if not rivals:
            raise measure.MeasureError(f"{probe.name()}: no transfer to compare the history with")
        rival = min(rivals, key=lambda point: abs(point.before - probe.before))
        if abs(rival.before - probe.before) > NEIGHBOUR:
            raise measure.MeasureError(f"{probe.name()}: history inputs {probe.before:+.4f} V "
                                       f"and {rival.before:+.4f} V lie too far apart")
        change = abs(probe.offset - rival.offset)
        worst[probe.capacitor] = max(worst.get(probe.capacitor, 0.0), change)
    return worst


def main():
    rows = measure.read_columns(os.path.join(os.environ["SIGNOFF_DIR"], "mdac_wave.txt"))
    times = [row[0] for row in rows]
    residue = [row[1] - row[3] for row in rows]
    points = transfers(times, residue)
    check_ranges(points)

    figures = doubling_errors(points)
    for (capacitor, code), figure in figures.items():
        print(f"doubling_error_{capacitor}_{code}_pct = {figure:.5f}")
    for capacitor in CAPACITORS:
        worst = max(figure for (name, _), figure in figures.items() if name == capacitor)
        print(f"doubling_error_{capacitor}_pct = {worst:.5f}")

    for capacitor, change in sorted(history_offsets(points).items()):
        print(f"history_offset_{capacitor}_uv = {1e6 * change:.2f}")


if __name__ == "__main__":
    main()
