# =============================================================================
# settle_post.py  settling time from the settle bench's waveform
# =============================================================================
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from alfric import measure  # noqa: E402

AMPLIFY_STARTS = (2.5e-6, 6.5e-6)
WINDOW = 1e-6
EARLY = 2e-9
TOLERANCE = 1e-4


def main():
    rows = measure.read_columns(os.path.join(os.environ["SIGNOFF_DIR"], "settle_wave.txt"))
    times = [row[0] for row in rows]
    residue = [row[1] - row[3] for row in rows]
    worst = 0.0
    for start in AMPLIFY_STARTS:
        end = start + WINDOW - EARLY
        step = measure.sample(times, residue, end) - measure.sample(times, residue, start)
        if abs(step) < 0.4:
            raise measure.MeasureError(f"the step at {start:g} s is {step:.3f} V, not about 0.5 V")
        worst = max(worst, measure.settle_time(times, residue, start, end, TOLERANCE))
    print(f"settle_ns = {worst * 1e9:.1f}")


if __name__ == "__main__":
    main()
