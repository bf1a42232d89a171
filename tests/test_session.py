# =============================================================================
# test_session.py  Converter read-back from waveforms and the dc worst pick
# =============================================================================

import pytest

from alfric import ideal, measure, session
from alfric.session import CLOCK_PERIOD, CONVERSION_TIME, READ_DELAY, read_back

VDD = 1.8
STEP = 1e-9
HALT = 22.3e-6                        # cycle 9 of the second conversion
CYCLE_ONE = 13.5e-6                   # rising edge that starts its flip phase


# -----------------------------------------------------------------------------
# Synthetic waveforms
# -----------------------------------------------------------------------------

def grid(end=HALT):
    return [index * STEP for index in range(int(round(end / STEP)) + 1)]


def steps(time, changes, start=0.0):
    """Piecewise-constant waveform: changes is a list of (instant, value)."""
    values = []
    for now in time:
        value = start
        for when, level in changes:
            if now >= when:
                value = level
        values.append(value)
    return values


class Waves:
    """Waveforms of one conversion with a given code, valid edge and digits."""

    def __init__(self, code=0b10010110, valid_at=HALT - 0.8 * CLOCK_PERIOD,
                 digits=(1, -1, 0, 1, 0, 0, -1, 1), residue=0.123, bit_levels=None,
                 autozero=0.0042):
        self.time = grid()
        clock = [(CYCLE_ONE + (cycle - 12) * CLOCK_PERIOD + shift, level)
                 for cycle in range(20) for shift, level in ((0, VDD), (CLOCK_PERIOD / 2, 0))]
        self.waves = {
            "clk": steps(self.time, clock),
            "valid": steps(self.time, [(valid_at, VDD)] if valid_at else []),
            "xadc.sel_f": steps(self.time, [(CYCLE_ONE + 0.5e-9, VDD),
                                            (CYCLE_ONE + CLOCK_PERIOD + 0.5e-9, 0)]),
            "vcm": steps(self.time, [], 0.8),
        }
        for bit in range(8):
            level = VDD if (code >> bit) & 1 else 0.0
            if bit_levels and bit in bit_levels:
                level = bit_levels[bit]
            self.waves[f"code{bit}"] = steps(self.time, [(valid_at or 0.0, level)])
        high, low = [], []
        for index, digit in enumerate(digits):
            decided = CYCLE_ONE + (index + 1) * CLOCK_PERIOD + 10e-9
            high.append((decided, VDD if digit == 1 else 0.0))
            low.append((decided, VDD if digit == -1 else 0.0))
        self.waves["xadc.hi"] = steps(self.time, high)
        self.waves["xadc.lo"] = steps(self.time, low)
        end_of_eight = CYCLE_ONE + 8 * CLOCK_PERIOD
        self.waves["xadc.vout"] = steps(self.time, [(CYCLE_ONE - 0.5e-6, 0.8 + autozero),
                                                    (CYCLE_ONE + 5e-9, 0.8),
                                                    (end_of_eight - 50e-9, 0.8 + residue),
                                                    (end_of_eight + 5e-9, 0.8)])

    def vector(self, name):
        return self.waves[name]


def read(waves):
    return read_back(waves.time, waves.vector, VDD, HALT)


# -----------------------------------------------------------------------------
# Code and valid window
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("code", [0b10000000, 0b00000001, 0b10010110, 0b01101001])
def test_bits_read_msb_first(code):
    reading = read(Waves(code=code))
    assert reading.valid
    assert reading.bits == format(code, "08b")
    assert reading.code == code


def test_code_changing_with_valid_is_read_after_it():
    reading = read(Waves(code=200, valid_at=HALT - READ_DELAY - 50e-9))
    assert reading.code == 200


@pytest.mark.parametrize("valid_at", [None, HALT - CONVERSION_TIME - 50e-9, HALT + 10e-9])
def test_valid_outside_window_reads_nothing(valid_at):
    waves = Waves(valid_at=valid_at)
    if valid_at and valid_at > HALT:
        waves.time = [when for when in waves.time if when <= HALT]
    reading = read(waves)
    assert not reading.valid
    assert reading.code is None


def test_mid_level_bit_is_unknown():
    reading = read(Waves(code=0, bit_levels={5: VDD / 2}))
    assert reading.bits == "00x00000"
    assert reading.code is None


# -----------------------------------------------------------------------------
# Digits and last residue
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("digits", [(1, -1, 0, 1, 0, 0, -1, 1), (-1, 1, 1, 0, -1, 0, 0, -1)])
def test_digits_in_order(digits):
    assert read(Waves(digits=digits)).digits == list(digits)


@pytest.mark.parametrize("residue", [0.123, -0.402])
def test_last_residue_against_vcm(residue):
    assert read(Waves(residue=residue)).residue == pytest.approx(residue)


@pytest.mark.parametrize("level", [0.0042, -0.0311])
def test_autozero_level_at_end_of_sampling(level):
    reading = read(Waves(autozero=level, residue=0.2))
    assert reading.autozero == pytest.approx(level)
    assert reading.residue == pytest.approx(0.2)


def test_both_comparators_high_reads_zero():
    waves = Waves(digits=(0,) * 8)
    waves.waves["xadc.hi"] = [VDD] * len(waves.time)
    waves.waves["xadc.lo"] = [VDD] * len(waves.time)
    assert read(waves).digits == [0] * 8


def test_no_flip_phase_gives_no_digits():
    waves = Waves()
    waves.waves["xadc.sel_f"] = [0.0] * len(waves.time)
    reading = read(waves)
    assert reading.code == 0b10010110
    assert reading.digits is None and reading.residue is None and reading.autozero is None


# -----------------------------------------------------------------------------
# Worst code error of the dc bench
# -----------------------------------------------------------------------------

def at_code(code):
    """Input at the centre of a code of the ideal algorithm."""
    return ideal.VRL + (code + 0.75) * ideal.LSB


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_is_largest_magnitude_in_either_order(order):
    results = [(at_code(10), 11), (at_code(100), 97), (at_code(200), 200)][::order]
    assert measure.worst_code_error(results, ideal.ideal_code) == 3


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_takes_a_positive_error_too(order):
    results = [(at_code(10), 9), (at_code(100), 102)][::order]
    assert measure.worst_code_error(results, ideal.ideal_code) == 2


def test_exact_codes_read_zero():
    results = [(at_code(code), code) for code in (0, 45, 128, 255)]
    assert measure.worst_code_error(results, ideal.ideal_code) == 0


@pytest.mark.parametrize("results", [[], [(at_code(3), None)], [(at_code(3), 3), (at_code(4), "4")],
                                     [(at_code(3), True)]])
def test_worst_error_refuses_missing_codes(results):
    with pytest.raises(measure.MeasureError):
        measure.worst_code_error(results, ideal.ideal_code)
