# =============================================================================
# test_measure.py  Doubling error and settling read-out
# =============================================================================

import math

import pytest

from alfric.measure import (MeasureError, doubling_error_pct, read_columns,
                            sample, settle_time)

NS = 1e-9


def write(folder, text):
    path = folder / "wave.txt"
    path.write_text(text, encoding="utf-8")
    return str(path)


# -----------------------------------------------------------------------------
# wrdata files
# -----------------------------------------------------------------------------

def test_columns_read_back(tmp_path):
    path = write(tmp_path, " 0.000000e+00  8.0e-01  0.0  8.0e-01\n"
                           "\n"
                           " 1.000000e-09 -2.5e-01  1e-9 7.99e-01\n")
    assert read_columns(path) == [[0.0, 0.8, 0.0, 0.8], [1e-9, -0.25, 1e-9, 0.799]]


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        read_columns(str(tmp_path / "absent.txt"))


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "time v(vout)\n0 0.8\n",
    "0 0.8\n1e-9 0.8e\n",
    "0 0.8\n1e-9\n",
    "0 0.8 0 0.8\n1e-9 0.8 1e-9\n",
    "0 nan\n",
    "0 0.8\n1e-9 inf\n",
], ids=["empty", "blank", "header", "truncated", "short row", "ragged", "nan", "inf"])
def test_garbled_file_raises(tmp_path, text):
    with pytest.raises(MeasureError):
        read_columns(write(tmp_path, text))


# -----------------------------------------------------------------------------
# Interpolation
# -----------------------------------------------------------------------------

def test_sample_on_rising_and_falling_segments():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 10.0, 30.0, 60.0]
    assert sample(times, values, 0.25) == pytest.approx(2.5, abs=1e-12)
    assert sample(times, values, 1.5) == pytest.approx(20.0, abs=1e-12)
    assert sample(times, values, 2.25) == pytest.approx(37.5, abs=1e-12)
    falling = [60.0, 30.0, 10.0, 0.0]
    assert sample(times, falling, 0.25) == pytest.approx(52.5, abs=1e-12)
    assert sample(times, falling, 2.75) == pytest.approx(2.5, abs=1e-12)


def test_sample_at_record_ends_and_points():
    times = [0.0, 1.0, 2.0]
    values = [4.0, -3.0, 7.0]
    assert sample(times, values, 0.0) == 4.0
    assert sample(times, values, 1.0) == -3.0
    assert sample(times, values, 2.0) == 7.0


def test_sample_on_repeated_time_point():
    # ngspice repeats a time point at a breakpoint
    times = [0.0, 1.0, 1.0, 2.0]
    values = [0.0, 1.0, 5.0, 6.0]
    assert sample(times, values, 0.5) == pytest.approx(0.5)
    assert sample(times, values, 1.5) == pytest.approx(5.5)


@pytest.mark.parametrize("times, values, when", [
    ([0.0, 1.0], [0.0, 1.0], -1e-12),
    ([0.0, 1.0], [0.0, 1.0], 1.0 + 1e-12),
    ([0.0, 1.0], [0.0, 1.0], math.nan),
    ([], [], 0.0),
    ([0.0, 1.0], [0.0], 0.5),
], ids=["before", "after", "nan", "empty", "mismatched"])
def test_sample_refuses(times, values, when):
    with pytest.raises(MeasureError):
        sample(times, values, when)


# -----------------------------------------------------------------------------
# Doubling error
# -----------------------------------------------------------------------------

REGION_INPUTS = {
    -1: [-0.5, -0.4, -0.3, -0.2],
    0:  [-0.1, -0.03, 0.04, 0.1],
    1:  [0.2, 0.3, 0.4, 0.5],
}


def transfers(errors, offset=0.0):
    """(before, after) pairs with gain 2 (1 + error) in each sub-DAC region."""
    pairs = []
    for region, inputs in REGION_INPUTS.items():
        gain = 2 * (1 + errors[region])
        pairs += [(before, gain * before - region * 0.5 + offset) for before in inputs]
    return pairs


def test_ideal_doubling_reads_zero():
    assert doubling_error_pct(transfers({-1: 0.0, 0: 0.0, 1: 0.0})) == pytest.approx(0, abs=1e-9)


def test_known_doubling_error():
    # 2 (1 - 0.0005) is 0.05 %, the figure must not read 0.1 % or 0.025 %
    figure = doubling_error_pct(transfers({-1: -5e-4, 0: -5e-4, 1: -5e-4}))
    assert figure == pytest.approx(0.05, rel=1e-6)


def test_offset_does_not_count():
    errors = {-1: 3e-4, 0: 3e-4, 1: 3e-4}
    assert doubling_error_pct(transfers(errors, offset=5e-3)) == pytest.approx(0.03, rel=1e-6)


@pytest.mark.parametrize("worst_region", [-1, 0, 1])
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_region_wins(worst_region, sign):
    others = [region for region in (-1, 0, 1) if region != worst_region]
    errors = {worst_region: sign * 6e-4, others[0]: 2e-4, others[1]: -1e-4}
    pairs = transfers(errors)
    assert doubling_error_pct(pairs) == pytest.approx(0.06, rel=1e-6)
    assert doubling_error_pct(pairs[::-1]) == pytest.approx(0.06, rel=1e-6)


def test_region_follows_residue_before_transfer():
    # Inputs just inside the thresholds belong to region 0; a split made on
    # the residue after the transfer would mix the regions.
    inputs = [-0.124, -0.06, 0.06, 0.124]
    pairs = [(before, 2 * before) for before in inputs]
    pairs += [(before, 2 * before - 0.5) for before in (0.126, 0.3, 0.49)]
    pairs += [(before, 2 * before + 0.5) for before in (-0.126, -0.3, -0.49)]
    assert doubling_error_pct(pairs) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("pairs", [
    [],
    transfers({-1: 0.0, 0: 0.0, 1: 0.0})[:-3],
    [(before, 2 * before) for before in (-0.3, -0.3, 0.0, 0.05, 0.3, 0.4)],
    transfers({-1: 0.0, 0: 0.0, 1: 0.0}) + [(0.2, math.nan)],
    transfers({-1: 0.0, 0: 0.0, 1: 0.0}) + [(math.inf, 0.3)],
], ids=["empty", "one region short", "one input twice", "nan", "inf"])
def test_doubling_error_refuses(pairs):
    with pytest.raises(MeasureError):
        doubling_error_pct(pairs)


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def exponential_step(start, height, tau, stop, spacing=0.5 * NS):
    count = int(round(stop / spacing))
    times = [index * spacing for index in range(count + 1)]
    values = [0.0 if time < start else height * (1 - math.exp(-(time - start) / tau))
              for time in times]
    return times, values


@pytest.mark.parametrize("height", [0.5, -0.5])
def test_exponential_step(height):
    # 0.5 V settling to 0.1 mV with tau 50 ns takes tau ln(5000)
    tau = 50 * NS
    times, values = exponential_step(2000 * NS, height, tau, 3200 * NS)
    settle = settle_time(times, values, 2000 * NS, 3000 * NS, 1e-4)
    expected = -tau * math.log(1e-4 / abs(height) + math.exp(-1000 * NS / tau))
    assert settle == pytest.approx(expected, abs=0.05 * NS)


def test_activity_before_start_is_ignored():
    times, values = exponential_step(2000 * NS, 0.5, 50 * NS, 3200 * NS)
    values = [value + (0.3 if 500 * NS < time < 600 * NS else 0.0)
              for time, value in zip(times, values)]
    settle = settle_time(times, values, 2000 * NS, 3000 * NS, 1e-4)
    assert settle == pytest.approx(50 * NS * math.log(5000), abs=0.05 * NS)


def test_crossing_between_samples():
    # Samples 100 ns apart, 0.99 is passed halfway from 200 to 300 ns
    times = [0.0, 100 * NS, 200 * NS, 300 * NS]
    rising = [0.0, 0.8, 0.98, 1.0]
    assert settle_time(times, rising, 0.0, 300 * NS, 0.01) == pytest.approx(250 * NS, rel=1e-9)
    falling = [2.0 - value for value in rising]
    assert settle_time(times, falling, 0.0, 300 * NS, 0.01) == pytest.approx(250 * NS, rel=1e-9)


def test_crossing_past_last_sample_in_window():
    # The last sample out of the band is the last one inside the window, and
    # the band is entered on the segment that runs past end.
    times = [0.0, 100 * NS, 200 * NS, 300 * NS, 400 * NS, 1000 * NS]
    values = [0.5, 0.3, 0.1, 0.01, 0.003, 0.0]
    assert settle_time(times, values, 0.0, 700 * NS, 1e-3) == pytest.approx(500 * NS, rel=1e-9)


def glitch_record(glitches, length=1000):
    """Flat record at 0 V with triangles (centre, peak) 20 ns wide, on 1 ns."""
    times = [index * NS for index in range(length + 1)]
    values = [0.0] * len(times)
    for centre, peak in glitches:
        for index, time in enumerate(times):
            distance = abs(time - centre)
            if distance < 10 * NS:
                values[index] += peak * (1 - distance / (10 * NS))
    return times, values


@pytest.mark.parametrize("early, late", [(2e-3, 5e-4), (5e-4, 2e-3), (-2e-3, 5e-4), (5e-4, -2e-3)])
def test_latest_exit_wins(early, late):
    # The band is 0.1 mV, so a triangle of peak h is left at centre + 10 ns (1 - 0.1 mV / h)
    times, values = glitch_record([(300 * NS, early), (600 * NS, late)])
    settle = settle_time(times, values, 100 * NS, 950 * NS, 1e-4)
    expected = 600 * NS + 10 * NS * (1 - 1e-4 / abs(late)) - 100 * NS
    assert settle == pytest.approx(expected, abs=1e-12)


def test_settled_from_start_reads_zero():
    times, values = glitch_record([(50 * NS, 5e-5)])
    assert settle_time(times, values, 0.0, 900 * NS, 1e-4) == 0.0


@pytest.mark.parametrize("start, end, tolerance", [
    (500 * NS, 500 * NS, 1e-4),
    (600 * NS, 500 * NS, 1e-4),
    (0.0, 1100 * NS, 1e-4),
    (0.0, 900 * NS, 0.0),
    (0.0, 900 * NS, -1e-4),
    (0.0, 900 * NS, math.nan),
    (math.nan, 900 * NS, 1e-4),
    (100.2 * NS, 100.7 * NS, 1e-4),
], ids=["empty", "reversed", "past record", "zero band", "negative band", "nan band",
        "nan start", "no sample"])
def test_settle_time_refuses(start, end, tolerance):
    times, values = glitch_record([(300 * NS, 1e-3)])
    with pytest.raises(MeasureError):
        settle_time(times, values, start, end, tolerance)
