# =============================================================================
# test_offset.py  Mid-scale transition bisection and trim factor
# =============================================================================

import pytest

from alfric.ideal import LSB, ideal_code
from alfric.offset import (COMPARATOR_WINDOW, OPAMP_TO_INPUT, TRANSITION, OffsetError,
                           locate_transition, trim_factor)


# -----------------------------------------------------------------------------
# Converter model
# -----------------------------------------------------------------------------

class Model:
    """Reads high by opamp_lsb; the last comparator moves the transition by comparator_lsb."""

    def __init__(self, opamp_lsb, comparator_lsb):
        self.opamp_lsb = opamp_lsb
        self.comparator_lsb = comparator_lsb
        self.conversions = 0

    @property
    def transition(self):
        return TRANSITION - (self.opamp_lsb + self.comparator_lsb) * LSB

    def probe(self, vin):
        self.conversions += 1
        shift = (self.opamp_lsb + self.comparator_lsb) * LSB
        return ideal_code(vin + shift), self.opamp_lsb


# -----------------------------------------------------------------------------
# Bisection
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("comparator", [-0.24, -0.12, -0.01, 0.0, 0.03, 0.11, 0.24])
@pytest.mark.parametrize("start_error", [-0.3, 0.0, 0.2])
def test_bracket_holds_transition(comparator, start_error):
    model = Model(opamp_lsb=1.37, comparator_lsb=comparator)
    start = TRANSITION - (model.opamp_lsb + start_error) * LSB
    found = locate_transition(model.probe, start)
    assert model.conversions == 3
    assert found.low <= model.transition <= found.high
    assert found.uncertainty <= COMPARATOR_WINDOW / 2 + 1e-12
    assert abs(found.offset - (model.opamp_lsb + comparator)) <= found.uncertainty + 1e-9


@pytest.mark.parametrize("opamp", [1.0, -1.0])
def test_offset_sign_follows_reading_high(opamp):
    model = Model(opamp_lsb=opamp, comparator_lsb=0.0)
    found = locate_transition(model.probe, TRANSITION - opamp * LSB)
    assert found.offset == pytest.approx(opamp, abs=0.07)


@pytest.mark.parametrize("comparator", [0.3, -0.3, 1.0])
def test_transition_outside_window_fails(comparator):
    model = Model(opamp_lsb=0.5, comparator_lsb=comparator)
    with pytest.raises(OffsetError):
        locate_transition(model.probe, TRANSITION - 0.5 * LSB)


@pytest.mark.parametrize("answer", [(None, 0.1), (128, None), ("128", 0.1), (True, 0.1),
                                    (300, 0.1), (128, float("nan"))])
def test_garbled_conversion_fails(answer):
    with pytest.raises(OffsetError):
        locate_transition(lambda vin: answer, TRANSITION)


def test_too_few_conversions_refused():
    with pytest.raises(OffsetError):
        locate_transition(Model(0.0, 0.0).probe, TRANSITION, conversions=1)


# -----------------------------------------------------------------------------
# Trim factor
# -----------------------------------------------------------------------------

def pair(code, factor=OPAMP_TO_INPUT, die=0.004, step=6.25e-3):
    """(input offset in LSB, auto-zero level in V) of a die at one trim code."""
    level = die + (2 * code + 1) * step / 2
    return level * factor / LSB, level


@pytest.mark.parametrize("codes", [(0, 8), (8, 0), (0, -8), (-8, 0)])
def test_factor_in_either_order(codes):
    first, second = (pair(code) for code in codes)
    assert trim_factor(first, second) == pytest.approx(OPAMP_TO_INPUT, rel=1e-9)


def test_factor_of_two_is_seen():
    assert trim_factor(pair(0, factor=0.5 * 2), pair(8, factor=0.5 * 2)) == pytest.approx(1.0)


def test_close_levels_refused():
    with pytest.raises(OffsetError):
        trim_factor(pair(0), pair(0))


@pytest.mark.parametrize("broken", [(None, 0.01), (1.0, None), ("1", 0.01), (1.0, float("inf"))])
def test_missing_value_refused(broken):
    with pytest.raises(OffsetError):
        trim_factor(broken, pair(8))
