# =============================================================================
# test_mdac_post.py  Doubling error read-out of the mdac bench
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

    gain is a number or a function of (capacitor, code, level). Each carried
    transfer adds its code's offset, plus memory times the previous level.
    """
    slope = gain if callable(gain) else (lambda capacitor, code, level: gain)
    times, values = [0.0], [0.0]
    start = post.FIRST_EDGE
    for code, vin, levels, _ in frames:
        start += 2 * post.SHORT
        residue = vin
        times += [start - 2 * post.EARLY, start - post.EARLY / 2]
        values += [residue, residue]
        for index, level in enumerate(levels):
            start += post.AMPLIFY
            capacitor = "c1" if index % 2 == 0 else "c2"
            residue = slope(capacitor, code, level) * residue - 0.5 * level
            if index:
                residue += CODE_OFFSET[code] + memory * levels[index - 1]
            times += [start - 2 * post.EARLY, start - post.EARLY / 2]
            values += [residue, residue]
    return times, values


def figures(**model):
    points = post.transfers(*waveform(**model))
    post.check_ranges(points)
    return post.doubling_errors(points)


def transfer(before, level=1, index=1, previous=1, code="centre"):
    return post.Transfer(code, index, previous, level, True, before, 2 * before - 0.5 * level)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_plan_covers_every_region():
    found = figures()
    assert sorted(found) == sorted((capacitor, code, level) for capacitor in post.CAPACITORS
                                   for code in post.CODES for level in (-1, 0, 1))


def test_exact_doubling_reads_zero():
    assert all(figure == pytest.approx(0, abs=1e-9) for figure in figures().values())


@pytest.mark.parametrize("gain", [2.002, 1.998])
def test_gain_error_reads_in_every_region(gain):
    for figure in figures(gain=gain).values():
        assert figure == pytest.approx(0.1, rel=1e-6)


def test_memory_reads_as_offset_not_as_slope():
    for figure in figures(memory=200e-6).values():
        assert figure == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(("p15", 1), ("m16", -1)),
                                           (("m16", -1), ("p15", 1))])
def test_worst_region_is_picked_in_either_order(first, second):
    def gain(capacitor, code, level):
        if capacitor != "c1":
            return 2.0
        return {first: 2.0008, second: 2.0016}.get((code, level), 2.0)

    found = figures(gain=gain)
    assert post.worst(found, "c1") == (pytest.approx(0.08, rel=1e-6),) + second
    assert post.worst(found, "c2")[0] == pytest.approx(0, abs=1e-9)


def test_capacitors_are_told_apart():
    found = figures(gain=lambda capacitor, code, level: 2.001 if capacitor == "c2" else 2.0)
    assert post.worst(found, "c1")[0] == pytest.approx(0, abs=1e-9)
    assert post.worst(found, "c2")[0] == pytest.approx(0.05, rel=1e-6)


# -----------------------------------------------------------------------------
# Guards
# -----------------------------------------------------------------------------

def test_mixed_histories_are_refused():
    chosen = [transfer(0.15), transfer(0.30, previous=0), transfer(0.49)]
    with pytest.raises(MeasureError, match="mixes histories"):
        post.check_region(chosen, "c2", 1)


def test_mixed_kinds_are_refused():
    chosen = [transfer(0.15, index=0, previous=None), transfer(0.30), transfer(0.49)]
    with pytest.raises(MeasureError, match="mixes histories"):
        post.check_region(chosen, "c1", 1)


def test_too_few_points_are_refused():
    with pytest.raises(MeasureError, match="has 2 points"):
        post.check_region([transfer(0.15), transfer(0.49)], "c2", 1)


def test_narrow_span_is_refused():
    chosen = [transfer(0.20), transfer(0.35), transfer(0.49)]
    with pytest.raises(MeasureError, match="spans 290 mV of 300 mV"):
        post.check_region(chosen, "c2", 1)


def test_region_short_of_the_reference_is_refused():
    chosen = [transfer(-0.46, level=-1, previous=-1), transfer(-0.3, level=-1, previous=-1),
              transfer(-0.14, level=-1, previous=-1)]
    for point in chosen:
        point.after += 0.1
    with pytest.raises(MeasureError, match="reaches no residue beyond -0.48"):
        post.check_region(chosen, "c2", -1)


def test_spare_transfer_is_left_out(monkeypatch):
    frames = tuple((code, vin, levels, spare + (1,)) if (code, vin) == post.FRAMES[-1][:2]
                   else (code, vin, levels, spare) for code, vin, levels, spare in post.FRAMES)
    points = post.transfers(*waveform(frames=frames), frames=frames)
    with pytest.raises(MeasureError, match="region"):
        post.doubling_errors(points)


def test_residue_beyond_the_reference_is_refused():
    frames = (("p15", 0.495, (1, 1), ()),)
    with pytest.raises(MeasureError, match="beyond the reference"):
        post.check_ranges(post.transfers(*waveform(frames=frames), frames=frames))


def test_input_outside_its_level_is_refused():
    frames = (("centre", -0.02, (1,), ()),)
    with pytest.raises(MeasureError, match="outside its level's range"):
        post.check_ranges(post.transfers(*waveform(frames=frames), frames=frames))


def test_flipped_frame_is_refused():
    times, values = waveform()
    values = [-value for value in values]
    with pytest.raises(MeasureError, match="flips"):
        post.transfers(times, values)


def test_short_record_is_refused():
    times, values = waveform()
    with pytest.raises(MeasureError, match="outside the record"):
        post.transfers(times[: len(times) // 2], values[: len(values) // 2])


# -----------------------------------------------------------------------------
# Input file
# -----------------------------------------------------------------------------

def write_wave(folder, lines):
    (folder / "mdac_wave.txt").write_text("".join(line + "\n" for line in lines))


def test_main_prints_both_figures(tmp_path, monkeypatch, capsys):
    times, values = waveform(gain=2.002)
    write_wave(tmp_path, [f"{time:.12e} {value + 0.8:.12e} {time:.12e} 0.8"
                          for time, value in zip(times, values)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["doubling_error_c1_pct"]) == pytest.approx(0.1, rel=1e-4)
    assert float(printed["doubling_error_c2_pct"]) == pytest.approx(0.1, rel=1e-4)


def test_main_fails_without_a_waveform(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        post.main()


def test_main_fails_on_a_garbled_waveform(tmp_path, monkeypatch):
    write_wave(tmp_path, ["0 0.8 0 0.8", "1e-6 nan 1e-6 0.8"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="non-finite"):
        post.main()
