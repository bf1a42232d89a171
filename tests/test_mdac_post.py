# =============================================================================
# test_mdac_post.py  Doubling error and history read-out of the mdac bench
# =============================================================================

import importlib.util
import os

import pytest

from alfric.measure import MeasureError

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("mdac_post",
                                              os.path.join(HERE, "..", "benches", "mdac_post.py"))
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

CODE_OFFSET = {"centre": 0.003, "p15": 0.098, "m16": -0.098}


def waveform(gain=2.0, memory=0.0, frames=post.FRAMES):
    """Residue at every read-out instant of the plan, from a model MDAC.

    Each carried transfer adds its code's offset, plus memory times the
    previous sub-DAC level.
    """
    times, values = [0.0], [0.0]
    start = post.FIRST_EDGE
    for code, vin, levels, _ in frames:
        start += 2 * post.SHORT
        residue = vin
        times += [start - 2 * post.EARLY, start - post.EARLY / 2]
        values += [residue, residue]
        for index, level in enumerate(levels):
            start += post.AMPLIFY
            residue = gain * residue - 0.5 * level
            if index:
                residue += CODE_OFFSET[code] + memory * levels[index - 1]
            times += [start - 2 * post.EARLY, start - post.EARLY / 2]
            values += [residue, residue]
    return times, values


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_exact_doubling_reads_zero():
    points = post.transfers(*waveform())
    post.check_ranges(points)
    assert all(figure == pytest.approx(0, abs=1e-9)
               for figure in post.doubling_errors(points).values())
    assert post.history_offsets(points) == {"c1": pytest.approx(0, abs=1e-12),
                                            "c2": pytest.approx(0, abs=1e-12)}


def test_gain_error_reads_in_every_code():
    points = post.transfers(*waveform(gain=2.002))
    for figure in post.doubling_errors(points).values():
        assert figure == pytest.approx(0.1, rel=1e-6)


def test_memory_reads_as_history_not_as_slope():
    points = post.transfers(*waveform(memory=200e-6))
    for figure in post.doubling_errors(points).values():
        assert figure == pytest.approx(0, abs=1e-9)
    assert post.history_offsets(points) == {"c1": pytest.approx(400e-6, rel=1e-6),
                                            "c2": pytest.approx(400e-6, rel=1e-6)}


# -----------------------------------------------------------------------------
# Guards
# -----------------------------------------------------------------------------

def test_mixed_histories_are_refused(monkeypatch):
    # the carried region 0 pair at code centre, one after B at +1
    frames = tuple(("centre", +0.380, (+1, +1, 0, 0), "fit") if index == 1 else frame
                   for index, frame in enumerate(post.FRAMES))
    monkeypatch.setattr(post, "FRAMES", frames)
    points = post.transfers(*waveform(frames=frames))
    with pytest.raises(MeasureError, match="mixes histories"):
        post.doubling_errors(points)


def test_residue_near_a_threshold_is_refused(monkeypatch):
    frames = (("centre", -0.1275, (-1,), "fit"),)
    monkeypatch.setattr(post, "FRAMES", frames)
    with pytest.raises(MeasureError, match="from a threshold"):
        post.check_ranges(post.transfers(*waveform(frames=frames)))


def test_flipped_frame_is_refused():
    times, values = waveform()
    values = [-value for value in values]
    with pytest.raises(MeasureError, match="flips"):
        post.transfers(times, values)
