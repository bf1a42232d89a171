# =============================================================================
# settle_post.py  settling times from the settle bench's waveform
# =============================================================================
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from alfric import measure  # noqa: E402

PHASE = 1e-6
EARLY = 2e-9
TOLERANCE = 1e-4

# Amplify phases of the deck: A steps to +0.5 V, B holds +0.5 V under the
# kick of C1, A steps to -0.5 V, at each trim code.
FRAMES = (
    ("centre", 1.5e-6, 2.5e-6, 4.5e-6),
    ("p15", 6.5e-6, 7.5e-6, 9.5e-6),
    ("m16", 11.5e-6, 12.5e-6, 14.5e-6),
)


def settle_ns(times, residue, start):
    return 1e9 * measure.settle_time(times, residue, start, start + PHASE - EARLY, TOLERANCE)


def level(times, residue, start, expected, what, tolerance):
    value = measure.sample(times, residue, start + PHASE - EARLY)
    if abs(value - expected) > tolerance:
        raise measure.MeasureError(f"{what} at {start:g} s ends at {value:+.3f} V, "
                                   f"not {expected:+.1f} V")
    return value


def main():
    rows = measure.read_columns(os.path.join(os.environ["SIGNOFF_DIR"], "settle_wave.txt"))
    times = [row[0] for row in rows]
    residue = [row[1] - row[3] for row in rows]
    worst_step = worst_kick = 0.0
    for code, rising, held, falling in FRAMES:
        level(times, residue, rising, 0.5, "the rising step", 0.1)
        level(times, residue, falling, -0.5, "the falling step", 0.1)
        # C2 was not auto-zeroed, so the held residue carries the op-amp's
        # offset with the trim shift, up to about 0.15 V at an end code.
        level(times, residue, held, 0.5, "the held residue", 0.25)
        step = max(settle_ns(times, residue, rising), settle_ns(times, residue, falling))
        kick = settle_ns(times, residue, held)
        print(f"step_{code}_ns = {step:.1f}")
        print(f"kick_{code}_ns = {kick:.1f}")
        worst_step = max(worst_step, step)
        worst_kick = max(worst_kick, kick)
    print(f"step_ns = {worst_step:.1f}")
    print(f"kick_ns = {worst_kick:.1f}")
    print(f"settle_ns = {max(worst_step, worst_kick):.1f}")


if __name__ == "__main__":
    main()
