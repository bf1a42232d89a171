# =============================================================================
# mdac_post.py  doubling error from the mdac bench's waveform
# =============================================================================
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from alfric import measure  # noqa: E402

POINTS = 12
FIRST_EDGE = 0.5e-6
BLOCK = 4e-6
EARLY = 2e-9


def main():
    rows = measure.read_columns(os.path.join(os.environ["SIGNOFF_DIR"], "mdac_wave.txt"))
    times = [row[0] for row in rows]
    residue = [row[1] - row[3] for row in rows]
    through_c1, through_c2 = [], []
    for point in range(POINTS):
        start = FIRST_EDGE + point * BLOCK
        flipped = measure.sample(times, residue, start + 2e-6 - EARLY)
        after_a = measure.sample(times, residue, start + 3e-6 - EARLY)
        after_b = measure.sample(times, residue, start + 4e-6 - EARLY)
        through_c1.append((flipped, after_a))
        through_c2.append((after_a, after_b))
    print(f"doubling_error_c1_pct = {measure.doubling_error_pct(through_c1):.5f}")
    print(f"doubling_error_c2_pct = {measure.doubling_error_pct(through_c2):.5f}")


if __name__ == "__main__":
    main()
