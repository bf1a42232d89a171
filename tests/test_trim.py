# =============================================================================
# test_trim.py  Tester trim search on a converter model
# =============================================================================

import numpy as np
import pytest

from alfric.ideal import LSB, VCM, ideal_code
from alfric.trim import (STEP_LSB, TRIM_MAX, TRIM_MIN, Reading, TrimAbort,
                         decode, search_input, trim_search)


# -----------------------------------------------------------------------------
# Converter models
# -----------------------------------------------------------------------------

class ModelConverter:
    """Ideal converter with an input offset and a trim DAC of (2c + 1) step/2."""

    def __init__(self, offset_lsb, step_lsb=STEP_LSB, trim=0):
        self.offset_lsb = offset_lsb
        self.step_lsb = step_lsb
        self.trim = trim
        self.conversions = 0

    def set_trim(self, code):
        assert isinstance(code, int) and TRIM_MIN <= code <= TRIM_MAX, code
        self.trim = code

    def get_trim(self):
        return self.trim

    def residual_lsb(self, trim=None):
        trim = self.trim if trim is None else trim
        return self.offset_lsb + (2 * trim + 1) * self.step_lsb / 2

    def code(self, vin):
        return ideal_code(vin + self.residual_lsb() * LSB)

    def convert(self, vin):
        self.conversions += 1
        return Reading(True, format(self.code(vin), "08b"))


class GarbledConverter(ModelConverter):
    """Replaces one conversion's read-back."""

    def __init__(self, offset_lsb, garble_at, reading, trim=0):
        super().__init__(offset_lsb, trim=trim)
        self.garble_at = garble_at
        self.reading = reading

    def convert(self, vin):
        good = super().convert(vin)
        return self.reading if self.conversions == self.garble_at else good


class NoisyConverter(ModelConverter):
    """Reads one code off in the second of every three conversions."""

    def __init__(self, offset_lsb, error):
        super().__init__(offset_lsb)
        self.error = error

    def convert(self, vin):
        self.conversions += 1
        code = self.code(vin)
        if self.conversions % 3 == 2:
            code += self.error
        return Reading(True, format(code, "08b"))


def best_trim(converter):
    """Lowest code whose residual is at least -step/2, by brute force."""
    for trim in range(TRIM_MIN, TRIM_MAX + 1):
        if converter.residual_lsb(trim) >= -converter.step_lsb / 2:
            return trim
    return None


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

def test_search_input():
    assert search_input() == pytest.approx(VCM + 0.25 * LSB + 0.3935 * LSB, abs=1e-12)
    assert (search_input() - VCM) * 1e3 == pytest.approx(2.514, abs=0.001)


@pytest.mark.parametrize("offset", np.arange(-12.0, 12.0001, 0.1))
def test_offsets_across_trim_range(offset):
    converter = ModelConverter(offset + 0.0123)
    result = trim_search(converter, votes=1)
    residual = converter.residual_lsb()
    assert result.limit is None
    assert converter.get_trim() == result.trim == best_trim(converter)
    assert -STEP_LSB / 2 <= residual < STEP_LSB / 2
    assert len(result.decisions) in (5, 6, 7)
    assert result.decisions[0].trim == 0


@pytest.mark.parametrize("offset, trim", [(11.5, -15), (12.0, -16), (12.19, -16), (-12.0, 15), (-12.19, 15)])
def test_offsets_near_ends(offset, trim):
    converter = ModelConverter(offset)
    result = trim_search(converter, votes=1)
    assert result.limit is None
    assert result.trim == trim
    assert abs(converter.residual_lsb()) <= STEP_LSB / 2


def test_polarity_higher_code_reads_higher():
    converter = ModelConverter(0.0)
    vin = search_input()
    codes = []
    for trim in (-16, 0, 15):
        converter.set_trim(trim)
        codes.append(decode(converter.convert(vin)))
    assert codes == sorted(codes) and codes[0] < codes[-1]
    assert codes == [116, 128, 140]


def test_offset_exactly_between_trim_levels():
    # Offset -3 steps puts trim codes 2 and 3 at residuals of -step/2 and
    # +step/2, one of them exactly on the ideal transition.
    converter = ModelConverter(-3 * STEP_LSB)
    result = trim_search(converter, votes=1)
    assert result.trim in (2, 3)
    assert abs(converter.residual_lsb()) == pytest.approx(STEP_LSB / 2, abs=1e-9)

    # A hundredth of an LSB either side settles the tie
    assert trim_search(ModelConverter(-3 * STEP_LSB + 0.01), votes=1).trim == 2
    assert trim_search(ModelConverter(-3 * STEP_LSB - 0.01), votes=1).trim == 3


def test_offset_beyond_high_end():
    converter = ModelConverter(-13.0)
    result = trim_search(converter, votes=1)
    assert (result.trim, result.limit) == (TRIM_MAX, "high")
    assert converter.get_trim() == TRIM_MAX
    assert [decision.trim for decision in result.decisions] == [0, 8, 12, 14, 15]


def test_offset_beyond_low_end():
    converter = ModelConverter(13.0)
    result = trim_search(converter, votes=1)
    assert (result.trim, result.limit) == (TRIM_MIN, "low")
    assert converter.get_trim() == TRIM_MIN
    assert [decision.trim for decision in result.decisions] == [0, -8, -12, -14, -15, -16, -16]
    assert result.decisions[-1].vin == pytest.approx(search_input() - STEP_LSB * LSB)


def test_low_end_within_half_step():
    converter = ModelConverter(12.4)
    result = trim_search(converter, votes=1)
    assert (result.trim, result.limit) == (TRIM_MIN, None)
    assert len(result.decisions) == 7


# Transition offsets as the offset_trimmed row counts them: a transition
# 12.4 LSB low reads high, which is the model's offset of +12.4 LSB.
@pytest.mark.parametrize("transition_lsb, limit", [(-12.0, None), (-12.4, None), (-12.7, "low")])
def test_transition_offsets_at_low_end(transition_lsb, limit):
    converter = ModelConverter(-transition_lsb)
    result = trim_search(converter, votes=1)
    assert (result.trim, result.limit) == (TRIM_MIN, limit)
    assert converter.get_trim() == TRIM_MIN
    assert [decision.trim for decision in result.decisions][:6] == [0, -8, -12, -14, -15, -16]
    if limit is None:
        assert abs(converter.residual_lsb()) <= STEP_LSB / 2
    else:
        assert converter.residual_lsb() > STEP_LSB / 2


def test_majority_outvotes_one_conversion_a_code_off():
    for offset in (-7.3, 0.2, 5.55):
        clean = trim_search(ModelConverter(offset), votes=1)
        for error in (-1, 1):
            converter = NoisyConverter(offset, error)
            result = trim_search(converter, votes=3)
            assert result.trim == clean.trim
            assert result.conversions == 3 * len(result.decisions)


@pytest.mark.parametrize("error", [-3, 3, -5, 7])
def test_disagreeing_read_backs_abort_with_pins_unchanged(error):
    converter = NoisyConverter(0.2, error)
    converter.trim = 4
    with pytest.raises(TrimAbort, match="differ by more than 2 codes"):
        trim_search(converter, votes=3)
    assert converter.get_trim() == 4
    assert converter.conversions == 3


@pytest.mark.parametrize("error", [-2, 2])
def test_spread_of_two_codes_is_accepted(error):
    clean = trim_search(ModelConverter(0.2), votes=1)
    result = trim_search(NoisyConverter(0.2, error), votes=3)
    assert result.trim == clean.trim


def test_votes_must_be_odd():
    for votes in (0, 2, -1, 1.0, True):
        with pytest.raises(ValueError):
            trim_search(ModelConverter(0.0), votes=votes)


# -----------------------------------------------------------------------------
# Aborts
# -----------------------------------------------------------------------------

GARBLED = {
    "missing valid": Reading(False, "10000000"),
    "unknown bit": Reading(True, "1000x000"),
    "high impedance": Reading(True, "z0000000"),
    "short": Reading(True, "1000000"),
    "code 144": Reading(True, format(144, "08b")),
    "code 111": Reading(True, format(111, "08b")),
    "code 255": Reading(True, "11111111"),
    "none": None,
}


@pytest.mark.parametrize("name", GARBLED)
@pytest.mark.parametrize("garble_at", [1, 3, 8])
def test_garbled_read_back_aborts_with_pins_unchanged(name, garble_at):
    converter = GarbledConverter(2.0, garble_at, GARBLED[name], trim=-5)
    with pytest.raises(TrimAbort):
        trim_search(converter, votes=3)
    assert converter.get_trim() == -5
    assert converter.conversions == garble_at


def test_converter_error_restores_pins():
    class FailingConverter(ModelConverter):
        def convert(self, vin):
            if self.conversions == 4:
                raise RuntimeError("tester lost contact")
            return super().convert(vin)

    converter = FailingConverter(0.0, trim=7)
    with pytest.raises(RuntimeError):
        trim_search(converter, votes=1)
    assert converter.get_trim() == 7


def test_window_edges_accepted():
    assert decode(Reading(True, format(112, "08b"))) == 112
    assert decode(Reading(True, format(143, "08b"))) == 143
    with pytest.raises(TrimAbort):
        decode(Reading(True, format(111, "08b")))
    with pytest.raises(TrimAbort):
        decode(Reading(True, format(144, "08b")))


def test_bit_order_is_msb_first():
    # 128 + 3 = 10000011; read LSB first it would be 193 and abort
    assert decode(Reading(True, "10000011")) == 131
